Model deck: comparator to firing
* Comparator to firing, and the controller's power a firing.
* Clock tree, comparator, the interleaver's gates and eight units on their
* PH pins (the extracted unit), wired as in spice/dogtrot.sp; VOUT held at
* 0.80 V. INN sits vod below the comparator's trip (vtrip, from the run of
* model/deck_cmp.sp at the same corner), so that every comparison sends a
* TRIG and each stage toggles at every eighth. RUN rises at 6 ns and the
* first toggle comes on the fourth TRIG (11.6 ns at tt). In the ring's
* first turn after reset only the even units fire (into phase A); the odd
* units' stages toggle with no PH edge. 64 ns hold the second turn and the
* third whole (the second's TRIGs from 27.6 ns at tt, each unit's toggle the
* even into B and the odd into A; the third's the even into A and the odd
* into B), so that model/params.py times every stage into each phase: the
* routed interleaver's stages differ by up to 0.3 ns from TRIG to the
* firing. The waveforms go to fire.txt, where model/params.py times CK to
* TRIG, TRIG to PH and TRIG to the firing, takes the clock tree's delay
* from CLK to CK, and takes the VDDC power with a firing every CK period.

.include spice/clktree.sp
.include spice/cmp.sp
.include spice/unit.sp
.include build/routed/interleaver.sp

* vtrip: INN - 0.8 V at the trip (set by model/params.py); vod: 4 mV, half
* of the 8.8 mV that 2 mA takes from 456 pF in one CK period
.param vtrip = 0
.param vod = 4m

* ---- supplies as in the benches: VDDC and VIN from {vdd} behind 1 ohm
* ---- onto 1 nF; VOUT held at 0.80 V through 0.2 ohm on 200 pF
Vdd vddr 0 {vdd}
Rdd vddr vddc 1
Cdd vddc 0 1n
Vvin vinr 0 {vdd}
Rvin vinr vin 1
Cvin vin 0 1n
Vvo vor 0 0.8
Rvo vor vout 0.2
Cvo vout 0 200p

* ---- clock as in benches/rig.sp; EN high; RUN at 6 ns with its 60 fF
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
Ven en 0 {vdd}
Vrun runs 0 PWL(0 0 6n 0 6.1n {vdd})
Rrun runs run 1k
Cw_run run 0 60f

* ---- inputs: VREF as in the rig, INN held below the trip onto 456 pF
Vref refs 0 0.8
Rref refs inp 500
Cref inp 0 2p
Vinn inns 0 {0.8 + vtrip - vod}
Rinn inns inn 1
Cinn inn 0 456p

* ---- the blocks
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
* AA low at the start (no two "above"s yet, as after the regulator's first
* "above"): every comparison then decides vod under the plain trip, not
* under the trip less its shift, which the operating point may otherwise
* hold (spice/cmp.sp, "threshold shift")
.ic v(xc.aa)=0
Xil vddc 0 trig run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 interleaver
Cw_trig trig 0 6f
Xu0 vin vout 0 ph0 run unit
Xu1 vin vout 0 ph1 run unit
Xu2 vin vout 0 ph2 run unit
Xu3 vin vout 0 ph3 run unit
Xu4 vin vout 0 ph4 run unit
Xu5 vin vout 0 ph5 run unit
Xu6 vin vout 0 ph6 run unit
Xu7 vin vout 0 ph7 run unit
Cw_ph0 ph0 0 26f
Cw_ph1 ph1 0 26f
Cw_ph2 ph2 0 26f
Cw_ph3 ph3 0 26f
Cw_ph4 ph4 0 26f
Cw_ph5 ph5 0 26f
Cw_ph6 ph6 0 26f
Cw_ph7 ph7 0 26f

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck) v(trig) v(vin) v(vddc) i(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xu0.g1) v(xu1.g1) v(xu2.g1) v(xu3.g1) v(xu4.g1) v(xu5.g1) v(xu6.g1) v(xu7.g1)
+ v(xu0.g4) v(xu1.g4) v(xu2.g4) v(xu3.g4) v(xu4.g4) v(xu5.g4) v(xu6.g4) v(xu7.g4)
tran 20p 64n 0 100p
wrdata fire.txt v(ck) v(trig) v(vin) v(vddc) i(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xu0.g1) v(xu1.g1) v(xu2.g1) v(xu3.g1) v(xu4.g1) v(xu5.g1) v(xu6.g1) v(xu7.g1)
+ v(xu0.g4) v(xu1.g4) v(xu2.g4) v(xu3.g4) v(xu4.g4) v(xu5.g4) v(xu6.g4) v(xu7.g4)
.endc
.end
