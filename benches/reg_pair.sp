dogtrot reg_pair: load step 0.2 -> 2 mA 1.6 and 2.6 ns after the second TRIG of a light-load pair (two firings one comparison apart), whole regulator
.param ten = 0.5n
.param ibase = 0.2m
.param istep = 1.8m
.param tstep = 1
* VOUT and every flying cap at the start, all units in phase B: as bench reg
.param vrel = {1.4716 - 0.414*vdd}
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp

.control
set num_threads=1
* 1. size the load segments at this corner from their replicas (DR-7)
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
let ls_new = lsized(v(p_ls), v(p_is), v(rs_m), -i(vrs))
alterparam lb = $&lb_new
alterparam ls = $&ls_new
reset
op
let iload = (-i(vrb) - i(vrs))
let iload_ma = iload * 1e3
let load_error_pct = abs(iload / (v(p_ib) + v(p_is)) - 1) * 100
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

save v(vout) v(vin) v(xdut.trig) v(xdut.ck)
save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
save v(xdut.xu0.g1) v(xdut.xu1.g1) v(xdut.xu2.g1) v(xdut.xu3.g1) v(xdut.xu4.g1) v(xdut.xu5.g1) v(xdut.xu6.g1) v(xdut.xu7.g1)
save v(xdut.xu0.g4) v(xdut.xu1.g4) v(xdut.xu2.g4) v(xdut.xu3.g4) v(xdut.xu4.g4) v(xdut.xu5.g4) v(xdut.xu6.g4) v(xdut.xu7.g4)

* 2. light load (0.2 mA) from the release, time step at most 25 ps (at
*    200 ps a comparison near the trip can decide wrong). TRIG rises less
*    than 3 ns apart are one event; the first event is the ring's first
*    turn (the burst from vrel). A pair is an event of exactly two TRIGs,
*    the third event or later, whose last TRIG lies 4 ns or more before the
*    end of the data (so that it is whole). The run stops every 100 ns to
*    look; it ends at the first pair, or at 1000 ns (at 0.2 mA and 1.89 V
*    an event every 52 to 54 ns, about 17 light-load events), whichever
*    comes first. With no pair in 1000 ns the steps follow the lone trip (an
*    event of one TRIG, the third event or later) whose TRIG came latest
*    after its CK edge in the first 500 ns: the trip nearest a tie, the
*    nearest to a pair (the bound keeps each step run within about 530 ns).
let vh = 0.5 * v(vin)
set vh_s = "$&vh"
let tmax = 1000n
set tmax_s = "$&tmax"
set tpoll_s = "100n"
set found_s = "0"
set done_s = "0"
stop when time > $tpoll_s
tran 20p $tmax_s 0 25p
repeat 11
  let ntime = length(time)
  let tnow = time[ntime-1]
  set tnow_s = "$&tnow"
  if tnow > ($tmax_s - 1p)
    set done_s = "1"
  end
  * the TRIG rises so far
  let trd = v(xdut.trig) gt $vh_s
  let trup = (trd[1,ntime-1] - trd[0,ntime-2]) gt 0.5
  let ntr = nint(mean(trup) * (ntime - 1))
  let npair = 0
  let nev = 0
  if ntr > 1.5
    let ttr = vector(ntr)
    let k = 0
    while k < ntr
      let kk = k + 1
      meas tran tk when v(xdut.trig)=$vh_s rise=$&kk
      let ttr[k] = tk
      let k = k + 1
    end
    * events: first TRIG index, TRIG count; pairs among the whole events
    let evfirst = vector(ntr)
    let evn = vector(ntr)
    let evfirst[0] = 0
    let evn[0] = 1
    let nev = 1
    let k = 1
    while k < ntr
      if ttr[k] - ttr[k-1] < 3n
        let evn[nev-1] = evn[nev-1] + 1
      else
        let evfirst[nev] = k
        let evn[nev] = 1
        let nev = nev + 1
      end
      let k = k + 1
    end
    let e = 2
    let ipair = -1
    while e < nev
      let i2 = evfirst[e] + evn[e] - 1
      if (evn[e] > 1.5) & (evn[e] < 2.5) & (ttr[i2] < tnow - 4n)
        let npair = npair + 1
        if ipair < 0
          let ipair = i2
        end
      end
      let e = e + 1
    end
  end
  if npair > 0.5
    set found_s = "1"
    break
  end
  if $done_s eq 1
    break
  end
  let tp = $tpoll_s + 100n
  set tpoll_s = "$&tp"
  delete all
  if tp < $tmax_s - 1p
    stop when time > $tpoll_s
  end
  resume
end
delete all
let light_run_ns = tnow * 1e9
let light_events = nev - 1
echo "light_run_ns = $&light_run_ns"
echo "light_events = $&light_events"
echo "pairs_found = $&npair"
if nev < 3.5
  echo "reg_pair: fewer than three events after the ring's first turn"
  quit 1
end
if $found_s eq 1
  let iref = ipair
  let pair_gap_ns = (ttr[ipair] - ttr[ipair-1]) * 1e9
  echo "pair_gap_ns = $&pair_gap_ns"
  echo "stepped_after_pair = 1"
else
  * no pair: the lone trip (events 2 and later) latest after its CK rise
  let ckd = v(xdut.ck) gt $vh_s
  let ckup = (ckd[1,ntime-1] - ckd[0,ntime-2]) gt 0.5
  let ttm = time[1,ntime-1]
  let iref = -1
  let ctbest = 0
  let e = 2
  while e < nev
    if (evn[e] < 1.5) & (ttr[evfirst[e]] < 500n)
      let ik = evfirst[e]
      let ttk = ttr[ik]
      let nck = nint(mean(ckup * (ttm lt ttk)) * (ntime - 1))
      meas tran tck when v(xdut.ck)=$vh_s rise=$&nck
      if (ttk - tck) > ctbest
        let ctbest = ttk - tck
        let iref = ik
      end
    end
    let e = e + 1
  end
  if iref < 0
    echo "reg_pair: no lone trip after the ring's first turn"
    quit 1
  end
  let ck_trig_ns = ctbest * 1e9
  echo "fallback_ck_to_trig_ns = $&ck_trig_ns"
  echo "stepped_after_pair = 0"
end
let tref = ttr[iref]
let tfirst = ttr[iref-1]
let tref_ns = tref * 1e9
echo "step_ref_trig_ns = $&tref_ns"
* the CK edge of the reference TRIG, and VOUT's highest after it (the
* packets' peak before the step)
let ckd = v(xdut.ck) gt $vh_s
let ckup = (ckd[1,ntime-1] - ckd[0,ntime-2]) gt 0.5
let ttm = time[1,ntime-1]
let nck = nint(mean(ckup * (ttm lt tref)) * (ntime - 1))
meas tran tckref when v(xdut.ck)=$vh_s rise=$&nck
let ref_ck_to_trig_ns = (tref - tckref) * 1e9
echo "ref_ck_to_trig_ns = $&ref_ck_to_trig_ns"
set tref_s = "$&tref"
set tfirst_s = "$&tfirst"
set nref_s = "$&iref"

* 3. two steps, each its own run from the start to 25 ns after its step: the
*    step's 50% point 1.6 and 2.6 ns after the reference TRIG. Each run must
*    hold the same TRIGs up to the reference (within 20 ps: pair_kept);
*    first firing is from the step to the end of the first unit's dead
*    time (the firing indicator of bench reg), with the step to VOUT at
*    0.80 V, to the first TRIG and to the first PH edge beside it.
set ffw_s = "0"
set keptw_s = "1"
set d_s = "1.6n"
repeat 2
  let ts = $tref_s + $d_s - 50p
  let tsm = ts + 50p
  let tend = ts + 25n
  set tsm_s = "$&tsm"
  set ts_s = "$&ts"
  set tend_s = "$&tend"
  alterparam tstep = $ts_s
  reset
  tran 20p $tend_s 0 25p
  let ntime = length(time)
  let ttm = time[1,ntime-1]
  * the same TRIGs up to the reference
  let nrefk = $nref_s + 1
  let trd = v(xdut.trig) gt $vh_s
  let trup = (trd[1,ntime-1] - trd[0,ntime-2]) gt 0.5
  let ntrb = nint(mean(trup * (ttm lt $ts_s)) * (ntime - 1))
  meas tran tra when v(xdut.trig)=$vh_s rise=$&nrefk
  let nrefb = $nref_s
  meas tran trb when v(xdut.trig)=$vh_s rise=$&nrefb
  let kept = (ntrb eq nrefk) * (abs(tra - $tref_s) lt 20p) * (abs(trb - $tfirst_s) lt 20p)
  let keptw = $keptw_s
  if kept < keptw
    set keptw_s = "$&kept"
  end
  let tsm = $tsm_s
  let tpk = tsm + 5n
  meas tran vpeak max v(vout) from=$tref_s to=$&tpk
  meas tran vstep find v(vout) at=$tsm_s
  * first firing
  let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
  let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
  let f = 8 - sg1 / v(vin) + sg4 / v(vin)
  meas tran tfire when f=7.5 rise=1 td=$tsm_s
  * VOUT back at 0.80 V: an indicator 0 before the step, so that it rises
  * once even when VOUT is below 0.80 V at the step
  let after = time gt tsm
  let vlo = (v(vout) lt 0.8) * after
  meas tran tv80 when vlo=0.5 rise=1
  meas tran ttrig when v(xdut.trig)=$vh_s rise=1 td=$tsm_s
  let phw = (v(xdut.ph0) gt $vh_s) + 2 * (v(xdut.ph1) gt $vh_s) + 4 * (v(xdut.ph2) gt $vh_s) + 8 * (v(xdut.ph3) gt $vh_s) + 16 * (v(xdut.ph4) gt $vh_s) + 32 * (v(xdut.ph5) gt $vh_s) + 64 * (v(xdut.ph6) gt $vh_s) + 128 * (v(xdut.ph7) gt $vh_s)
  meas tran phw0 find phw at=$tsm_s
  let phx = (abs(phw - phw0) gt 0.5) * after
  meas tran tph when phx=0.5 rise=1
  let dd = nint(($d_s) * 1e10)
  let ffk = (tfire - tsm) * 1e9
  let v80 = (tv80 - tsm) * 1e9
  let trk = (ttrig - tsm) * 1e9
  let phk = (tph - tsm) * 1e9
  let vsk = vstep * 1e3
  let vpk = vpeak * 1e3
  echo "step$&dd pair_kept = $&kept"
  echo "step$&dd vout_peak_mv = $&vpk"
  echo "step$&dd vout_step_mv = $&vsk"
  echo "step$&dd to_vout_800_ns = $&v80"
  echo "step$&dd to_trig_ns = $&trk"
  echo "step$&dd to_ph_ns = $&phk"
  echo "step$&dd first_fire_ns = $&ffk"
  let ffw = $ffw_s
  if ffk > ffw
    set ffw_s = "$&ffk"
  end
  set d_s = "2.6n"
end
echo "pair_kept = $keptw_s"
echo "first_fire_ns = $ffw_s"
.endc
.end
