Model deck: comparator trip
* Comparator trip and the controller's static power.
* Clock tree, comparator and the interleaver's gates as in the regulator,
* with no unit: each PH carries its 15 fF of wire and 21 fF for the unit's
* PH pin (the driver's NAND, spice/gdrv.sp). Short by design: a coarse and a
* fine ramp for the trip, then 9 comparisons above it with RUN high (no
* TRIG), for the VDDC power that does not scale with firings, the same
* below it (a TRIG each) and alternating about it, for the VDDC energy of
* a decision that differs from the one before (BELOW, the shift's history
* latches and its switch toggle; a run of equal decisions leaves them be),
* then the trip in a run of "below"s that follows two "above"s
* (spice/cmp.sp, "threshold shift"), whose shift differs by corner.

.include spice/clktree.sp
.include spice/cmp.sp
.include build/routed/interleaver.sp

* INN - 0.8 V: vpre until tpre, vst by tpre + 1 ns, then vst to ven between
* tr0 and tr0 + tramp; RUN rises at trun (1 s: never, in the trip ramps)
.param vst=-40m ven=40m tr0=9n tramp=64n vpre=-40m tpre=1n trun=1

* ---- VDDC as in the benches: {vdd} behind 1 ohm onto 1 nF
Vdd vddr 0 {vdd}
Rdd vddr vddc 1
Cdd vddc 0 1n

* ---- clock as in benches/rig.sp; EN high; RUN from a source with the
* ---- start-up latch's 60 fF of wire
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
Ven en 0 {vdd}
Vrun runs 0 PWL(0 0 {trun} 0 {trun+0.1n} {vdd})
Rrun runs run 1k
Cw_run run 0 60f

* ---- inputs: VREF as in the rig, INN from a source onto 456 pF; valt
* ---- adds a square wave of +-valt that changes 1 ns before each CK edge
* ---- (0: none), + at the first edge, so that the decisions alternate
.param valt=0
Vref refs 0 0.8
Rref refs inp 500
Cref inp 0 2p
Vinn inns inalt PWL(0 {0.8+vpre} {tpre} {0.8+vpre} {tpre+1n} {0.8+vst} {tr0} {0.8+vst}
+ {tr0+tramp} {0.8+ven})
* (a smooth square wave: no breakpoints, so that with valt 0 the runs
* above take the time steps they take without it)
Balt inalt 0 V=valt*tanh(20*sin(2*3.14159265*(time-0.2e-9)/4e-9))
Rinn inns inn 1
Cinn inn 0 456p

* ---- the blocks, wired as in spice/dogtrot.sp with its wire estimates
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
* the trip shift's history latch starts clear (AA low: no two "above"s
* yet), so that a ramp rising through a run of "below"s meets the plain
* trip in every run and sample: its state at the operating point is
* otherwise either (spice/cmp.sp, "threshold shift")
.ic v(xc.aa)=0
Xil vddc 0 trig run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 interleaver
Cw_trig trig 0 6f
* the floorplan's 26 fF of wire and 21 fF of the unit's PH pin on each PH
* (docs/design.md, "Interleaver flow"); 6 fF of route on TRIG
Cw_ph0 ph0 0 47f
Cw_ph1 ph1 0 47f
Cw_ph2 ph2 0 47f
Cw_ph3 ph3 0 47f
Cw_ph4 ph4 0 47f
Cw_ph5 ph5 0 47f
Cw_ph6 ph6 0 47f
Cw_ph7 ph7 0 47f

.csparam vh={vdd/2}
.csparam vsup={vdd}
.option klu

.control
set num_threads=1
let tper = 2e-9
save v(ck) v(below) v(inn) i(vdd)

* ---- 1. coarse trip: INN from 40 mV below to 40 mV above over 32
* ---- comparisons (2.5 mV each), RUN low; stops at its first "above"
* ---- after 10 ns (a stop on nodes, as in benches/cmp_block.sp)
let vin10 = 0.8 - 40m + 80m*(10n - 9n)/64n
stop when v(inn) > $&vin10 when v(below) < $&vh
tran 50p 75n 0 200p
delete all
let tfl = -1
meas tran tfl when v(below)=$&vh fall=1 from=10n
if tfl < 0
  echo "cmp: no flip in the coarse ramp"
  quit 1
end
meas tran tck0 when v(ck)=$&vh rise=1 from=10n
let kf = floor((tfl - tck0)/tper)
let tckf = tck0 + kf*tper
let dd = v(inn) - 0.8
meas tran vc find dd at=$&tckf
let trip_coarse_mv = vc*1000
echo "trip_coarse_mv = $&trip_coarse_mv"

* ---- 2. fine trip: 3.5 mV over 28 comparisons (0.125 mV each), from
* ---- 0.5 mV below the coarse ramp's last "below" to 0.5 mV above its
* ---- first "above"; stops at its first "above" after 10 ns
let vs = vc - 3e-3
let ve = vc + 0.5e-3
alterparam vpre = $&vs
alterparam vst = $&vs
alterparam ven = $&ve
alterparam tramp = 56n
reset
let vin10 = 0.8 + vs + 3.5m*(10n - 9n)/56n
stop when v(inn) > $&vin10 when v(below) < $&vh
tran 50p 67n 0 200p
delete all
let tff = -1
meas tran tff when v(below)=$&vh fall=1 from=10n
if tff < 0
  echo "cmp: no flip in the fine ramp"
  quit 1
end
meas tran tck1 when v(ck)=$&vh rise=1 from=10n
let kf1 = floor((tff - tck1)/tper)
let tckf1 = tck1 + kf1*tper
let dd = v(inn) - 0.8
meas tran vtrip find dd at=$&tckf1
let trip_mv = vtrip*1000
echo "trip_mv = $&trip_mv"
set vtrip_s = "$&vtrip"

* ---- 3. 4 mV above the trip with RUN high from 6 ns: no TRIG; the VDDC
* ---- power over 8 whole CK periods from 10 ns
let va = $vtrip_s + 4e-3
alterparam vpre = $&va
alterparam vst = $&va
alterparam ven = $&va
alterparam trun = 6n
reset
tran 20p 28n 0 100p
meas tran tc1 when v(ck)=$&vh rise=1 from=10n
let tc2 = tc1 + 8*tper
meas tran idd avg i(vdd) from=$&tc1 to=$&tc2
let p_vddc_static_mw = -idd*vsup*1000
echo "p_vddc_static_mw = $&p_vddc_static_mw"

* ---- 3b. 4 mV below the trip, RUN high: a TRIG at every comparison, each
* ---- toggling a stage; the VDDC power over the same 8 periods
let vb4 = $vtrip_s - 4e-3
alterparam vpre = $&vb4
alterparam vst = $&vb4
alterparam ven = $&vb4
reset
tran 20p 28n 0 100p
meas tran tc1 when v(ck)=$&vh rise=1 from=10n
let tc2 = tc1 + 8*tper
meas tran idd avg i(vdd) from=$&tc1 to=$&tc2
let p_vddc_below_mw = -idd*vsup*1000
echo "p_vddc_below_mw = $&p_vddc_below_mw"

* ---- 3c. 4 mV below and above the trip in turn, RUN high: the VDDC power
* ---- over the same 8 periods, with the count of TRIGs in them (4)
alterparam vpre = $vtrip_s
alterparam vst = $vtrip_s
alterparam ven = $vtrip_s
alterparam valt = 4m
reset
tran 20p 28n 0 100p
meas tran tc1 when v(ck)=$&vh rise=1 from=10n
let tc2 = tc1 + 8*tper
meas tran idd avg i(vdd) from=$&tc1 to=$&tc2
let p_vddc_alternate_mw = -idd*vsup*1000
echo "p_vddc_alternate_mw = $&p_vddc_alternate_mw"
let tg = v(trig)
let tm = time
let ntr = 0
let k = 1
while k < length(tm)
  if (tm[k] > tc1) & (tm[k] < tc2) & (tg[k-1] < vh) & (tg[k] >= vh)
    let ntr = ntr + 1
  end
  let k = k + 1
end
echo "alternate_trigs = $&ntr"
alterparam valt = 0

* ---- 4. the shifted trip: 20 mV above the trip for four comparisons (two
* ---- "above"s or more), 8 mV below it from 10.4 ns (a "below", after
* ---- which the shift holds), then up to 3 mV above it over 44
* ---- comparisons (0.25 mV each) from 11.5 ns, RUN low; the first "above"
* ---- after 12 ns comes at the trip less the shift
let vh0 = $vtrip_s + 20e-3
let vh1 = $vtrip_s - 8e-3
let vh2 = $vtrip_s + 3e-3
alterparam vpre = $&vh0
alterparam tpre = 9.4n
alterparam vst = $&vh1
alterparam ven = $&vh2
alterparam tr0 = 11.5n
alterparam tramp = 88n
alterparam trun = 1
reset
tran 50p 101n 0 200p
let tfh = -1
meas tran tfh when v(below)=$&vh fall=1 from=12n
if tfh < 0
  echo "cmp: no flip in the shifted trip's ramp"
  quit 1
end
meas tran tck2 when v(ck)=$&vh rise=1 from=10n
let kf2 = floor((tfh - tck2)/tper)
let tckf2 = tck2 + kf2*tper
let dd = v(inn) - 0.8
meas tran vhold find dd at=$&tckf2
let hold_shift_mv = ($vtrip_s - vhold)*1000
echo "hold_shift_mv = $&hold_shift_mv"
.endc
.end
