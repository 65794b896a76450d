Model deck: steady state at 2 mA
* The whole regulator at 2 mA, steady state.
* The regulator's own benches' set-up (benches/rig.sp, load.sp, ic.sp, as
* benches/reg.sp uses them): the load sized for 2 mA at 0.80 V at the corner,
* every unit in phase B at vrel (the release lifts VOUT by one packet at most), then
* tss of 2 mA. VOUT and the firing indicator (the sum over the eight units
* of phase A or B, 0 in a dead time, as in benches/reg.sp), the count of
* units in phase A (their G1 over VIN), the load current and each supply
* pin's voltage and current go to steady.txt, where model/bench.py takes
* the ripple, the firing rate and the efficiency over whole firing periods
* after tset.
.param ten = 0.5n
.param ibase = 2m
.param istep = 0
.param tstep = 1
.param vrel = 0.79
.param tss = 120n
* the schematic blocks, which signoff gives a deck bench from [library]
.include spice/clktree.sp
.include spice/cmp.sp
.include spice/startup.sp
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp
Vp_ts p_ts 0 {tss}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1. size the load segment at this corner from its replica (DR-7)
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
alterparam lb = $&lb_new
reset
op
let iload = -i(vrb)
let iload_ma = iload * 1e3
let load_error_pct = abs(iload / v(p_ib) - 1) * 100
let tss = v(p_ts)
set tss_s = "$&tss"
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

* 2. 2 mA from the release. The step is capped at 20 ps, as in bench eff:
* at 200 ps ngspice crosses CK's rise and the comparator's decision in a
* few steps, and a near tie in the window can go the wrong way (at tt the
* window's ripple read 18.08 mVpp at 200 ps against 22.20 at 20 ps;
* docs/design-notes.md, 100)
save v(vout) v(vin) v(vddc) i(vilb) i(vavin) i(vavddc)
save v(xdut.xu0.g1) v(xdut.xu1.g1) v(xdut.xu2.g1) v(xdut.xu3.g1) v(xdut.xu4.g1) v(xdut.xu5.g1) v(xdut.xu6.g1) v(xdut.xu7.g1)
save v(xdut.xu0.g4) v(xdut.xu1.g4) v(xdut.xu2.g4) v(xdut.xu3.g4) v(xdut.xu4.g4) v(xdut.xu5.g4) v(xdut.xu6.g4) v(xdut.xu7.g4)
tran 20p $tss_s 0 20p
let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
let f = 8 - sg1 / v(vin) + sg4 / v(vin)
* units in phase A: S1 (a PMOS from VIN) on, its gate G1 low
let na = 8 - sg1 / v(vin)
let iout = i(vilb)
wrdata steady.txt v(vout) f na iout v(vin) i(vavin) v(vddc) i(vavddc)
.endc
.end
