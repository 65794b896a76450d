* dogtrot reg bench body: light load, then four load steps 0.2 -> 2 mA at
* the phases that the including deck's kodd selects, then (kodd = 0) the
* 2 mA steady state. Included by benches/reg.sp (kodd = 0) and
* benches/reg_b.sp (kodd = 1), which set the parameters first.
.include benches/rig.sp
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

save v(vout) v(vin) i(vilb) i(vils)
save v(xdut.xu0.g1) v(xdut.xu1.g1) v(xdut.xu2.g1) v(xdut.xu3.g1) v(xdut.xu4.g1) v(xdut.xu5.g1) v(xdut.xu6.g1) v(xdut.xu7.g1)
save v(xdut.xu0.g4) v(xdut.xu1.g4) v(xdut.xu2.g4) v(xdut.xu3.g4) v(xdut.xu4.g4) v(xdut.xu5.g4) v(xdut.xu6.g4) v(xdut.xu7.g4)

* 2. light load, from the release of four units to phase A. Firings less
*    than two CK cycles apart are one event (at ss and sf, 1.71 V, light-load
*    firings come in pairs 1.7 ns apart). A gap between events in which VOUT
*    rises above VREF (0.80 V) is a light-load period: the event before it
*    lifted VOUT past the trip, the event that ends it fired from the trip.
*    The release and the firings that lift VOUT from it come first. The
*    pre-step mean is over the longest light-load period that follows
*    another and ends with a whole event (one that ends 2 CK cycles before
*    the run does); the steps come after that event's last firing. At tt
*    that is at 64 ns, one period before the run's last firing at 96 ns
let tlight = 120n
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
if nfire < 3
  echo "reg: fewer than three firings at light load"
  quit 1
end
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
let jg = -1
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
    if (ll > 0.5) & (llprev > 0.5) & (tf[m] < $tlight_s - 4n) & ((gb - ga) > gbest)
      let jg = k
      let gbest = gb - ga
      let mbest = m
    end
    let llprev = ll
  end
  let k = k + 1
end
if jg < 0
  echo "reg: no settled light-load period"
  quit 1
end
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

* 3. eight step phases over one CK period after that event's last firing,
*    0.05 + k x 0.25 ns, k = 0 to 7: this deck takes k = 2j + kodd, j = 0 to
*    3 (bench reg the even k, bench reg_b the odd k), so that each bench
*    spreads its four steps over the whole period. Each step is its own run
*    from the start; with kodd = 0 the last run goes on into the 2 mA
*    steady state. Each tran makes a new plot, so what must outlive a run is
*    kept in control variables (set), not vectors (let).
set tlast_s = "$&tlast"
set tprev_s = "$&tprev"
set tgap_s = "$&tgap"
set ffw_s = "0"
set usw_s = "0"
set k_s = "$kodd_s"
repeat 4
  let ts = $tlast_s + 0.05n + $k_s * 0.25n
  let tpost = ts + 40n
  let tend = tpost
  if $k_s eq 6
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
  meas tran vpre avg v(vout) from=$tprev_s to=$tgap_s
  meas tran vlow min v(vout) from=$ts_s to=$tpost_s
  let ffk = (tfire - $ts_s - 50p) * 1e9
  let usk = (vpre - vlow) * 1e3
  let dk = ($ts_s - $tlast_s) * 1e9
  echo "step$k_s delay_ns = $&dk"
  echo "step$k_s first_fire_ns = $&ffk"
  echo "step$k_s undershoot_mv = $&usk"
  let ffw = $ffw_s
  let usw = $usw_s
  if ffk > ffw
    set ffw_s = "$&ffk"
  end
  if usk > usw
    set usw_s = "$&usk"
  end
  let kn = $k_s + 2
  set k_s = "$&kn"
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
