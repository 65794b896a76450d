cmp_offset: comparator input offset

.include spice/clktree.sp
.include spice/cmp.sp

* INN - 0.8 V: vpre to tpre, vst by tpre + 1 ns and held to tr0, then vmid at
* tmid and ven at tend (two straight segments; CK rises at 1.35 + 2k ns, so
* tr0, tmid and tend 2 ns apart keep the comparisons on one grid)
.param vpre=-40m tpre=1n vst=-40m tr0=9n vmid=-15m tmid=19n ven=40m tend=107n

* ---- supplies: VDDC from vdd behind 1 ohm onto 1 nF; the interleaver's flops
* ---- and the inverter are on their own rail (not part of this block)
Vdd vddr 0 {vdd}
Rdd vddr vddc 1
Cdd vddc 0 1n
Vld vldr 0 {vdd}
Rld vldr vld 1
Cld vld 0 1n

* ---- clock and enable
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
Ven en 0 {vdd}

* ---- inputs
Vref refs 0 0.8
Rref refs inp 500
Cref inp 0 2p
Vinn inns 0 PWL(0 {0.8+vpre} {tpre} {0.8+vpre} {tpre+1n} {0.8+vst} {tr0} {0.8+vst}
+ {tmid} {0.8+vmid} {tend} {0.8+ven})
Rinn inns inn 1
Cinn inn 0 456p

* ---- the block
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
* the trip shift's history latch starts clear (AA low: no two "above"s
* yet), so that a ramp rising through a run of "below"s meets the plain
* trip in every run and sample: its state at the operating point is
* otherwise either (spice/cmp.sp, "threshold shift")
.ic v(xc.aa)=0

* ---- real loads: ten interleaver flop clock pins, one inverter on BELOW
Xff0 trig vld vld 0 0 vld vld q0 sky130_fd_sc_hd__dfrtp_1
Xff1 trig vld vld 0 0 vld vld q1 sky130_fd_sc_hd__dfrtp_1
Xff2 trig vld vld 0 0 vld vld q2 sky130_fd_sc_hd__dfrtp_1
Xff3 trig vld vld 0 0 vld vld q3 sky130_fd_sc_hd__dfrtp_1
Xff4 trig vld vld 0 0 vld vld q4 sky130_fd_sc_hd__dfrtp_1
Xff5 trig vld vld 0 0 vld vld q5 sky130_fd_sc_hd__dfrtp_1
Xff6 trig vld vld 0 0 vld vld q6 sky130_fd_sc_hd__dfrtp_1
Xff7 trig vld vld 0 0 vld vld q7 sky130_fd_sc_hd__dfrtp_1
Xff8 trig vld vld 0 0 vld vld q8 sky130_fd_sc_hd__dfrtp_1
Xff9 trig vld vld 0 0 vld vld q9 sky130_fd_sc_hd__dfrtp_1
Xinv below 0 0 vld vld belowb sky130_fd_sc_hd__inv_1

.csparam vh={vdd/2}

.control
set num_threads=1
save v(ck) v(below) v(inn)
let tper = 2n
* the fine ramp: 141 uV a comparison (4.5 mV over 32; 70 uV gave a sigma of
* 3.43 mV at tt, 141 uV 3.45 mV over the same 30 samples, in 21% less time),
* on the grid that starts 4 mV below the coarse flip
let dfine = 4.5m/32

* ---- coarse ramp: -40 to -15 mV at 5 mV a comparison (offsets beyond 4
* sigma), then 1.25 mV a comparison to +40 mV. Each ramp stops at its first
* "above" after 10 ns (BELOW falling with INN past its 10 ns value: a
* condition on nodes, so that no time breakpoint enters the run and its
* steps are those of the whole ramp), the only edge that it measures: a run
* costs its comparisons up to the trip, not the whole range; should BELOW be
* low already at 10 ns, the ramp runs whole. offset_mv is INN - VREF (the
* 0.80 V source) at the CK edge of the fine ramp's first "above"
let vin10 = 0.8 - 40m + 2.5m
stop when v(inn) > $&vin10 when v(below) < $&vh
tran 50p 107n
delete all
let tfl = -1
meas tran tfl when v(below)=$&vh fall=1 from=10n > /dev/null
let nt = length(time)
if (tfl < 0) & (time[nt-1] < 107n - 1p)
  tran 50p 107n
  meas tran tfl when v(below)=$&vh fall=1 from=10n > /dev/null
end
if tfl < 0
  echo "cmp_offset: no flip in the coarse ramp (offset outside +-40 mV)"
  quit 1
end
* first CK rising edge after the ramp starts, then the edge of the flip's cycle
meas tran tck0 when v(ck)=$&vh rise=1 from=10n > /dev/null
let kf = floor((tfl - tck0)/tper)
let tckf = tck0 + kf*tper
let dd = v(inn) - 0.8
meas tran dvc find dd at=$&tckf > /dev/null
let vc = dvc
* the comparison before the flip was "below", one coarse step lower
let tckp = tckf - tper
meas tran dvp find dd at=$&tckp > /dev/null
let cstep = vc - dvp
let coarse_mv = vc*1000
echo "coarse_mv = $&coarse_mv"

* ---- fine ramp: 141 uV a comparison from 1.35 mV below the coarse
* comparison before the flip, to 0.5 mV above the flip, after three
* comparisons 8 mV below. Near its trip the comparator's decisions alternate
* over up to 1.5 mV (kickback on VREF's pin differs with the last decision),
* so the ramp starts from a settled "below", below the coarse ramp's last
* "below" by more than that ramp's pace moves the trip (30 samples at each
* of tt, ss_cold and ff_hot: the fine ramp's first "above" lay at most
* 1.54 mV below the coarse flip, at ff_hot, the coarse step being 1.25 mV;
* at 1.6 mV below it, two of them flipped at the start). Its points are
* those of a ramp from 4 mV below the flip, entered later
let jf = floor((4m - cstep - 1.35m)/dfine)
let vs = vc - 4m + jf*dfine
let ve = vc + 0.5m
let vp = vc - 8m
let tm = 9n + tper
let vm = vs + dfine
let te = 9n + tper*(ve - vs)/dfine
alterparam vpre = $&vp
alterparam tpre = 5n
alterparam vst = $&vs
alterparam tmid = $&tm
alterparam vmid = $&vm
alterparam tend = $&te
alterparam ven = $&ve
set te_s = "$&te"
reset
let vin10 = 0.8 + vs + dfine/2
stop when v(inn) > $&vin10 when v(below) < $&vh
tran 50p $&te
delete all
let tff = -1
meas tran tff when v(below)=$&vh fall=1 from=10n > /dev/null
let nt = length(time)
if (tff < 0) & (time[nt-1] < $te_s - 1p)
  tran 50p $&te
  meas tran tff when v(below)=$&vh fall=1 from=10n > /dev/null
end
if tff < 0
  echo "cmp_offset: no flip in the fine ramp"
  quit 1
end
meas tran tck1 when v(ck)=$&vh rise=1 from=10n > /dev/null
let kf1 = floor((tff - tck1)/tper)
let tckf1 = tck1 + kf1*tper
if kf1 < 2
  echo "cmp_offset: the fine ramp flipped at its start"
  quit 1
end
let dd = v(inn) - 0.8
meas tran dvf find dd at=$&tckf1 > /dev/null
let offset = dvf*1000
echo "offset_mv = $&offset"
.endc
.end
