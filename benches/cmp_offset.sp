cmp_offset: comparator input offset

.include spice/clktree.sp
.include spice/cmp.sp

* INN - 0.8 V: vpre to tpre, vst by tpre + 1 ns, then vst to ven between tr0
* and tr0 + tramp
.param vpre=-40m tpre=1n vst=-40m ven=40m tr0=9n tramp=128n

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
+ {tr0+tramp} {0.8+ven})
Rinn inns inn 1
Cinn inn 0 456p

* ---- the block
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp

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

* ---- coarse ramp: 64 comparisons over -40..+40 mV; offset_mv is INN - VREF
* (the 0.80 V source) at the CK edge of the fine ramp's first "above"
tran 50p 140n
let tfl = -1
meas tran tfl when v(below)=$&vh fall=1 from=10n > /dev/null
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

* ---- fine ramp: 64 comparisons over -4..+0.5 mV around the coarse flip, at
* 70 uV a comparison, after three comparisons 8 mV below it. Near its trip
* the comparator's decisions alternate over up to 1.5 mV (kickback on VREF's
* pin differs with the last decision), so the ramp starts below that zone
* from a settled "below"
let vs = vc - 4m
let ve = vc + 0.5m
let vp = vc - 8m
alterparam vpre = $&vp
alterparam tpre = 5n
alterparam vst = $&vs
alterparam ven = $&ve
reset
tran 50p 140n
let tff = -1
meas tran tff when v(below)=$&vh fall=1 from=10n > /dev/null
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
