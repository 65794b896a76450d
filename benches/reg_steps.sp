* dogtrot reg bench body: light load, then six load steps 0.2 -> 2 mA at
* the phases that the including deck's kodd selects (four at the packet's
* peak, two just before the next natural trip), then (kodd = 0) the 2 mA
* steady state. Included by benches/reg.sp (kodd = 0) and benches/reg_b.sp
* (kodd = 1), which set the parameters and include benches/rig.sp first.
.include benches/load.sp
.include benches/ic.sp
* which half of the eight step phases this deck takes (read back in .control)
Vp_kodd p_kodd 0 {kodd}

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
let kodd = v(p_kodd)
set kodd_s = "$&kodd"

save v(vout) v(vin) i(vilb) i(vils) v(xdut.trig) v(xdut.ck)
save v(xdut.xu0.g1) v(xdut.xu1.g1) v(xdut.xu2.g1) v(xdut.xu3.g1) v(xdut.xu4.g1) v(xdut.xu5.g1) v(xdut.xu6.g1) v(xdut.xu7.g1)
save v(xdut.xu0.g4) v(xdut.xu1.g4) v(xdut.xu2.g4) v(xdut.xu3.g4) v(xdut.xu4.g4) v(xdut.xu5.g4) v(xdut.xu6.g4) v(xdut.xu7.g4)

* 2. light load, from the release: every unit starts in phase B with VOUT
*    at vrel, below VREF, so that the ring's first turn (eight triggers, four
*    firings: the odd units leave phase B at their stage's second toggle)
*    passes in one burst; a light-load period must start at the fifth
*    firing or later, on a released ring. Firings less than two CK cycles
*    apart are one event (at ss and sf, 1.71 V, light-load firings come in
*    pairs 1.7 ns apart). A gap between events in which VOUT rises above
*    VREF (0.80 V) is a light-load period: the event before it lifted VOUT
*    past the trip, the event that ends it fired from the trip. The
*    pre-step mean is over the longest light-load period that follows
*    another and ends with a whole event (one that ends 2 CK cycles before
*    the run does); the peak steps come after that event's last firing, the
*    trip steps in the CK period before the comparison that fired it.
*    The light run lasts 130 ns; where it holds no such period, it is run
*    again from the start at 260 and then 390 ns, so that the steps come
*    after a settled period at every corner; at most three runs. (On a
*    build with a flop per PH, at ss, 1.89 V, 0 C, a pair of 10.7 pC
*    packets lasted about 107 ns at 0.2 mA and 130 ns held no such period.)
set try_s = "0"
repeat 3
let tr = $try_s + 1
set try_s = "$&tr"
let tlight = 130n * tr
set tlight_s = "$&tlight"
tran 20p $&tlight 0 200p
let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
* eight units, each counting 1 in phase A or B and 0 in its dead time; a
* firing is f rising through 7.5
let f = 8 - sg1 / v(vin) + sg4 / v(vin)
let fd = f gt 7.5
let nfd = length(fd)
let fires = fd[1,nfd-1] - fd[0,nfd-2]
let nfire = nint(mean(fires gt 0.5) * (nfd - 1))
let jg = -1
if nfire < 3
  echo "reg: fewer than three firings at light load in $tlight_s s"
else
let tf = vector(nfire)
let k = 0
while k < nfire
  let kk = k + 1
  meas tran tk when f=7.5 rise=$&kk
  let tf[k] = tk
  let k = k + 1
end
* the gaps between events; for each light-load period after another, the
* last firing of the event that ends it
let gbest = 0
let mbest = -1
let llprev = 0
let k = 1
while k < nfire
  if tf[k] - tf[k-1] > 4n
    let ga = tf[k-1]
    let gb = tf[k]
    meas tran gmax max v(vout) from=$&ga to=$&gb
    let ll = gmax gt 0.8
    let m = k
    let more = 1
    while more > 0.5
      let more = 0
      if m < nfire - 1.5
        if tf[m+1] - tf[m] < 4n
          let m = m + 1
          let more = 1
        end
      end
    end
    if (ll > 0.5) & (llprev > 0.5) & (k > 4.5) & (tf[m] < $tlight_s - 4n) & ((gb - ga) > gbest)
      let jg = k
      let gbest = gb - ga
      let mbest = m
    end
    let llprev = ll
  end
  let k = k + 1
end
end
if jg > -0.5
  break
end
echo "reg: no settled light-load period in $tlight_s s"
end
if jg < 0
  echo "reg: no settled light-load period"
  quit 1
end
let light_run_ns = $tlight_s * 1e9
echo "light_run_ns = $&light_run_ns"
let tprev = tf[jg-1]
let tlast = tf[mbest]
let tgap = tf[jg]
meas tran vlight avg v(vout) from=$&tprev to=$&tgap
let vout_light_mv = vlight * 1e3
let light_period_ns = (tgap - tprev) * 1e9
let light_firings = mbest + 1
echo "light_firings = $&light_firings"
echo "light_period_ns = $&light_period_ns"
echo "vout_light_mv = $&vout_light_mv"

* the natural trip that ends the period: the comparison (CK rising) whose
* TRIG fired tgap. Its TRIG is the last before tgap (TRIG to firing is less
* than a CK period), its CK edge the last before that TRIG.
let vh = 0.5 * mean(v(vin))
let trd = v(xdut.trig) gt vh
let ntrd = length(trd)
let ttm = time[1,ntrd-1]
let trup = (trd[1,ntrd-1] - trd[0,ntrd-2]) gt 0.5
let ntrg = nint(mean(trup * (ttm lt tgap)) * (ntrd - 1))
meas tran ttrg when v(xdut.trig)=$&vh rise=$&ntrg
let ckd = v(xdut.ck) gt vh
let ckup = (ckd[1,ntrd-1] - ckd[0,ntrd-2]) gt 0.5
let nck = nint(mean(ckup * (ttm lt ttrg)) * (ntrd - 1))
meas tran tnat when v(xdut.ck)=$&vh rise=$&nck
let trig_fire_ns = (tgap - ttrg) * 1e9
let ck_trig_ns = (ttrg - tnat) * 1e9
echo "trip_ck_to_trig_ns = $&ck_trig_ns"
echo "trip_trig_to_fire_ns = $&trig_fire_ns"
if (trig_fire_ns > 2) | (trig_fire_ns < 0.2) | (ck_trig_ns > 2) | (ck_trig_ns < 0)
  echo "reg: the natural trip's CK edge and TRIG not found"
  quit 1
end

* 3. six steps, each its own run from the start. Four at the packet's peak:
*    eight step phases over one CK period after the last firing of the event
*    that ends the light-load period, 0.05 + k x 0.25 ns, k = 0 to 7; this
*    deck takes k = 2i + kodd, i = 0 to 3 (bench reg the even k, bench reg_b
*    the odd k), so that each bench spreads its steps over the whole period:
*    there first firing is latest. Two just before the natural trip that
*    ends the period: four phases over the CK period before that trip's
*    comparison, tnat - 2 + 0.05 + j x 0.5 ns, j = 0 to 3, this deck taking
*    j = 2i + kodd, i = 0 to 1. There VOUT is within one CK period's fall of
*    the trip and falling, and the comparison before saw it above: the
*    firing waits for tnat, so undershoot is largest (j = 0 the latest).
*    Each step's undershoot is taken from the light-load period's mean in
*    the light run (vout_light_mv): a trip step lands inside that period.
*    With kodd = 0 the last run goes on into the 2 mA steady state. Each
*    tran makes a new plot, so what must outlive a run is kept in control
*    variables (set), not vectors (let).
set tlast_s = "$&tlast"
set tnat_s = "$&tnat"
set vpre_s = "$&vlight"
set ffw_s = "0"
set usw_s = "0"
set i_s = "0"
repeat 6
  let i = $i_s
  if i < 3.5
    let kk = 2 * i + $kodd_s
    let ts = $tlast_s + 0.05n + kk * 0.25n
    set name_s = "step"
  else
    let kk = 2 * (i - 4) + $kodd_s
    let ts = $tnat_s - 2n + 0.05n + kk * 0.5n
    set name_s = "trip"
  end
  set kk_s = "$&kk"
  let tpost = ts + 40n
  let tend = tpost
  if (i > 4.5) & ($kodd_s < 0.5)
    let tend = ts + 150n
  end
  set tend_s = "$&tend"
  set ts_s = "$&ts"
  set tpost_s = "$&tpost"
  alterparam tstep = $ts_s
  reset
  tran 20p $tend_s 0 200p
  let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
  let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
  let f = 8 - sg1 / v(vin) + sg4 / v(vin)
  meas tran tfire when f=7.5 rise=1 td=$ts_s
  meas tran vlow min v(vout) from=$ts_s to=$tpost_s
  meas tran tlow min_at v(vout) from=$ts_s to=$tpost_s
  let ffk = (tfire - $ts_s - 50p) * 1e9
  let usk = ($vpre_s - vlow) * 1e3
  let dk = ($ts_s - $tlast_s) * 1e9
  if i > 3.5
    let dk = ($ts_s - $tnat_s) * 1e9
  end
  let tlk = (tlow - $ts_s) * 1e9
  echo "$name_s$kk_s delay_ns = $&dk"
  echo "$name_s$kk_s first_fire_ns = $&ffk"
  echo "$name_s$kk_s undershoot_mv = $&usk"
  echo "$name_s$kk_s low_at_ns = $&tlk"
  let ffw = $ffw_s
  let usw = $usw_s
  if ffk > ffw
    set ffw_s = "$&ffk"
  end
  if usk > usw
    set usw_s = "$&usk"
  end
  let inext = i + 1
  set i_s = "$&inext"
end
echo "first_fire_ns = $ffw_s"
echo "undershoot_mv = $usw_s"
if $kodd_s eq 1
  quit 0
end

* 4. 2 mA steady state (kodd = 0 only): the last 100 ns of the last run
let tw0 = $tend_s - 100n
meas tran vmax max v(vout) from=$&tw0 to=$tend_s
meas tran vmin min v(vout) from=$&tw0 to=$tend_s
meas tran vmean avg v(vout) from=$&tw0 to=$tend_s
meas tran irun avg i(vils) from=$&tw0 to=$tend_s
meas tran irunb avg i(vilb) from=$&tw0 to=$tend_s
let ripple_mvpp = (vmax - vmin) * 1e3
let vout_mean_mv = vmean * 1e3
let iload_run_ma = (irun + irunb) * 1e3
echo "ripple_mvpp = $&ripple_mvpp"
echo "vout_mean_mv = $&vout_mean_mv"
echo "iload_run_ma = $&iload_run_ma"
* firings in the same window: per CK cycle (2 ns) and in MHz; each rise of
* f through 7.5 timed between its two points, so that a point before tw0
* counts no firing
let fd = f gt 7.5
let nfd = length(fd)
let fa = f[0,nfd-2]
let fb = f[1,nfd-1]
let ta = time[0,nfd-2]
let tb = time[1,nfd-1]
let fup = (fd[1,nfd-1] - fd[0,nfd-2]) gt 0.5
let tx = ta + (7.5 - fa) * (tb - ta) * fup / ((fb - fa) * fup + 1 - fup)
let nfire_ss = nint(mean(fup * (tx gt tw0)) * (nfd - 1))
let fire_rate_per_ck = nfire_ss * 2n / ($tend_s - tw0)
let fire_rate_mhz = nfire_ss / ($tend_s - tw0) / 1e6
echo "fire_rate_per_ck = $&fire_rate_per_ck"
echo "fire_rate_mhz = $&fire_rate_mhz"
.endc
.end
