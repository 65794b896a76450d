dogtrot tie: PH toggles per TRIG at the comparator's trip

.include spice/clktree.sp
.include spice/cmp.sp
.include spice/gdrv.sp
.include build/routed/interleaver.sp

* INN - 0.8 V: vpre to tpre, vst by tpre + 1 ns, then vst to ven between
* tr0 and tr0 + tramp
.param vst=-40m ven=40m tr0=9n tramp=128n vpre=-40m tpre=1n

* ---- supplies: VDDC (clock tree, comparator, interleaver) and VIN from
* ---- {vdd} behind 1 ohm onto 1 nF; the drivers' VOUT held at 0.80 V
Vdd vddr 0 {vdd}
Rdd vddr vddc 1
Cdd vddc 0 1n
Vvin vinr 0 {vdd}
Rvin vinr vin 1
Cvin vin 0 1n
Vvo vor 0 0.8
Rvo vor vout 0.2
Cvo vout 0 200p

* ---- clock, enable, RUN (the start-up latch's output and its 60 fF wire):
* ---- RUN low resets the interleaver, then rises at 6 ns
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
Ven en 0 {vdd}
Vrun runs 0 PWL(0 0 6n 0 6.1n {vdd})
Rrun runs run 1k
Cw_run run 0 60f

* ---- inputs
Vref refs 0 0.8
Rref refs inp 500
Cref inp 0 2p
Vinn inns 0 PWL(0 {0.8+vpre} {tpre} {0.8+vpre} {tpre+1n} {0.8+vst} {tr0} {0.8+vst}
+ {tr0+tramp} {0.8+ven})
Rinn inns inn 1
Cinn inn 0 456p

* ---- the blocks
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
* AA low at the start, as after the regulator's first "above": the ramps
* rise through runs of "below"s to the plain trip, which the shift after
* two "above"s would otherwise lower at an operating point holding AA high
* (spice/cmp.sp, "threshold shift")
.ic v(xc.aa)=0
Xil vddc 0 trig run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 interleaver
Cw_trig trig 0 6f
* ---- each PH: one driver's input and its wire (as in spice/dogtrot.sp)
Xd0 vin vout 0 ph0 run g10 g20 g30 g40 gdrv
Xd1 vin vout 0 ph1 run g11 g21 g31 g41 gdrv
Xd2 vin vout 0 ph2 run g12 g22 g32 g42 gdrv
Xd3 vin vout 0 ph3 run g13 g23 g33 g43 gdrv
Xd4 vin vout 0 ph4 run g14 g24 g34 g44 gdrv
Xd5 vin vout 0 ph5 run g15 g25 g35 g45 gdrv
Xd6 vin vout 0 ph6 run g16 g26 g36 g46 gdrv
Xd7 vin vout 0 ph7 run g17 g27 g37 g47 gdrv
Cw_ph0 ph0 0 26f
Cw_ph1 ph1 0 26f
Cw_ph2 ph2 0 26f
Cw_ph3 ph3 0 26f
Cw_ph4 ph4 0 26f
Cw_ph5 ph5 0 26f
Cw_ph6 ph6 0 26f
Cw_ph7 ph7 0 26f

.csparam vh={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}
.option klu

.control
set num_threads=1
save v(ck) v(trig) v(below) v(inn)
let tper = 2e-9

* ================= runs 1 to 3: the trip, INN ramped past it at 1.25 mV,
* ================= 31 uV and 1 uV a comparison (the last after two "below").
* Run 1 stops at its first "above" after 10 ns (BELOW falling with INN past
* its 10 ns value: a condition on nodes, so that no time breakpoint enters
* the run and its steps are those of the whole run), the only edge it
* measures; should BELOW be low already at 10 ns, the ramp runs whole. Runs
* 2 and 3 start at the trip with no settled "below" (BELOW is often low at
* 10 ns), and run whole
let vin10 = 0.8 - 40m + 80m/128
stop when v(inn) > $&vin10 when v(below) < $&vh
tran 20p 140n 0 100p
delete all
let tfl = -1
meas tran tfl when v(below)=$&vh fall=1 from=10n > /dev/null
let nt = length(time)
if (tfl < 0) & (time[nt-1] < 140n - 1p)
  tran 20p 140n 0 100p
  meas tran tfl when v(below)=$&vh fall=1 from=10n > /dev/null
end
if tfl < 0
  echo "tie: no flip in the coarse ramp"
  quit 1
end
meas tran tck0 when v(ck)=$&vh rise=1 from=10n > /dev/null
let kf = floor((tfl - tck0)/tper)
let tckf = tck0 + kf*tper
let dd = v(inn) - 0.8
meas tran vc find dd at=$&tckf > /dev/null
let vs = vc - 1.5e-3
let ve = vc + 0.5e-3
alterparam vpre = $&vs
alterparam vst = $&vs
alterparam ven = $&ve
reset
tran 20p 140n 0 100p
let tff = -1
meas tran tff when v(below)=$&vh fall=1 from=10n > /dev/null
if tff < 0
  echo "tie: no flip in the fine ramp"
  quit 1
end
meas tran tck1 when v(ck)=$&vh rise=1 from=10n > /dev/null
let kf1 = floor((tff - tck1)/tper)
let tckf1 = tck1 + kf1*tper
let dd = v(inn) - 0.8
meas tran vt1 find dd at=$&tckf1 > /dev/null
set vt1_s = "$&vt1"
* 1 uV a comparison over +-40 uV, after two comparisons 1 mV below
let vb = $vt1_s - 1e-3
let vs = $vt1_s - 40e-6
let ve = $vt1_s + 40e-6
alterparam vpre = $&vb
alterparam tpre = 4n
alterparam vst = $&vs
alterparam ven = $&ve
alterparam tr0 = 9n
alterparam tramp = 160n
reset
tran 20p 175n 0 100p
let tfu = -1
meas tran tfu when v(below)=$&vh fall=1 from=10n > /dev/null
if tfu < 0
  echo "tie: no flip in the 1 uV ramp"
  quit 1
end
meas tran tck2 when v(ck)=$&vh rise=1 from=10n > /dev/null
let kf2 = floor((tfu - tck2)/tper)
let tckf2 = tck2 + kf2*tper
let dd = v(inn) - 0.8
meas tran vtrip find dd at=$&tckf2 > /dev/null
let trip_mv = vtrip*1000
echo "trip_mv = $&trip_mv"
set vtrip_s = "$&vtrip"

* ================= run 4: the tie: 1 mV below to 28 ns (TRIGs release the
* ================= interleaver's reset), settled at trip - 10 uV by 34 ns,
* ================= then to trip + 10 uV over 300 comparisons.
* From reset every unit rests in phase B, and an odd unit's PH stays low
* through its stage's first toggle (it moves from the second on), so a TRIG
* moves exactly one PH only once each stage has toggled: RUN at 6 ns, two
* synchroniser edges, then eight toggles take the TRIGs to about 26 ns, a
* TRIG every CK while 1 mV below. The 300 comparisons counted start after
* that (34 ns), all of them, as before.
let vb = $vtrip_s - 1e-3
let vs = $vtrip_s - 10e-6
let ve = $vtrip_s + 10e-6
alterparam vpre = $&vb
alterparam tpre = 28n
alterparam vst = $&vs
alterparam ven = $&ve
alterparam tr0 = 34n
alterparam tramp = 600n
save v(ck) v(trig) v(inn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
reset
tran 20p 638n 0 100p
* comparison k: from 0.2 ns after its CK rising edge to 0.2 ns after the next
meas tran tcka when v(ck)=$&vh rise=1 from=34n > /dev/null
let t0 = tcka + 0.2e-9
let ncmp = 300
let n = length(time)
let tm = time[1,n-1]
let kk = floor((tm - t0)/tper)
let inw = (tm ge t0) * (kk lt ncmp)
* TRIG rising at 50%, and each PH's edges at 10, 50 and 90%
let d = v(trig) gt vh
let trise = ((d[1,n-1] - d[0,n-2]) gt 0.5) * inw
let s = v(ph0) gt vh
let e0 = abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph1) gt vh
let e1 = abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph2) gt vh
let e2 = abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph3) gt vh
let e3 = abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph4) gt vh
let e4 = abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph5) gt vh
let e5 = abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph6) gt vh
let e6 = abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph7) gt vh
let e7 = abs(s[1,n-1] - s[0,n-2]) * inw
let e50 = e0 + e1 + e2 + e3 + e4 + e5 + e6 + e7
let elo = 0*e50
let ehi = 0*e50
let s = v(ph0) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph1) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph2) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph3) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph4) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph5) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph6) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph7) gt vlo
let elo = elo + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph0) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph1) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph2) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph3) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph4) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph5) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph6) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let s = v(ph7) gt vhi
let ehi = ehi + abs(s[1,n-1] - s[0,n-2]) * inw
let m = n - 1
let ntrig = 0
let nbad = 0
let nord = 0
let nrunt = 0
let last = -1
let k = 0
while k < ncmp
  let w = kk eq k
  let nt = mean(trise * w) * m
  let np = mean(e50 * w) * m
  let nl = mean(elo * w) * m
  let nh = mean(ehi * w) * m
  let ntrig = ntrig + nt
  if (nt > 1.5) | (abs(np - nt) > 0.5)
    let nbad = nbad + 1
  end
  if (abs(nl - np) > 0.5) | (abs(nh - np) > 0.5)
    let nrunt = nrunt + 1
  end
  if np > 0.5
    let c = vector(8)
    let c[0] = mean(e0 * w)
    let c[1] = mean(e1 * w)
    let c[2] = mean(e2 * w)
    let c[3] = mean(e3 * w)
    let c[4] = mean(e4 * w)
    let c[5] = mean(e5 * w)
    let c[6] = mean(e6 * w)
    let c[7] = mean(e7 * w)
    let j = 0
    let who = -1
    while j < 8
      if c[j] > 0
        let who = j
      end
      let j = j + 1
    end
    if last > -0.5
      let want = last + 1
      if want > 7.5
        let want = 0
      end
      if abs(who - want) > 0.5
        let nord = nord + 1
      end
    end
    let last = who
  end
  let k = k + 1
end
* delays: CK to TRIG over every TRIG, TRIG to the next PH edge at 50%
let tdmax = 0
let pdmax = 0
let tend = t0 + ncmp*tper
let k = 1
while k <= ntrig
  let tr = -1
  meas tran tr when v(trig)=$&vh rise=$&k from=$&t0 to=$&tend > /dev/null
  let kc = floor((tr - t0)/tper)
  let tdl = tr - (tcka + kc*tper)
  if tdl > tdmax
    let tdmax = tdl
  end
  let after = (tm gt tr) * (e50 gt 0.5)
  let tph = vecmax(after * (1 - tm) ) 
  let pdl = (1 - tph) - tr
  if (tph > 0) & (pdl > pdmax)
    let pdmax = pdl
  end
  let k = k + 1
end
let comparisons = ncmp
let trig_count = ntrig
let bad_toggles = nbad
let order_errors = nord
let ph_runts = nrunt
let trig_delay_max_ns = tdmax*1e9
let ph_delay_max_ns = pdmax*1e9
echo "comparisons = $&comparisons"
echo "trig_count = $&trig_count"
* both outcomes, or the run was not at the tie
let above_count = ncmp - ntrig
let decisions_min = ntrig
if above_count < decisions_min
  let decisions_min = above_count
end
echo "above_count = $&above_count"
echo "decisions_min = $&decisions_min"
echo "bad_toggles = $&bad_toggles"
echo "order_errors = $&order_errors"
echo "ph_runts = $&ph_runts"
echo "trig_delay_max_ns = $&trig_delay_max_ns"
echo "ph_delay_max_ns = $&ph_delay_max_ns"
.endc
.end
