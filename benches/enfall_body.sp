* dogtrot enfall body: EN falls at one load, and rises again 100 ns later
* (benches enfall at 2 mA and enfall_0ma at no load include it after setting
* enload, in mA: 0 or 2)
.param ten = 0.5n
.param ibase = 2m
.param istep = 0
.param tstep = 1
.param vrel = 0.79
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp
.csparam vsup={vdd}
.csparam enload={enload}

.control
set num_threads=1
* At the deck's load, no load (a segment sized for 1 uA at 0.80 V, as in
* startup_load) or 2 mA, and each of four fall points across a firing
* period (EN's falling edge starting at 101, 102.1, 103.2 and 104.3 ns):
* EN high from 0.5 ns, falling, and rising again 100 ns (50% to 50%) after
* it fell; the run ends 200 ns after that. Per run: the highest VOUT from
* EN falling to the end (the fall and the rise again), the mean VOUT over
* the 20 ns before the fall (kick = peak - that), VOUT when EN rises again,
* the time from then to VOUT at 0.78 V (0 when it is there already),
* RUN's lowest while EN is low, CB's lowest. The worst of the four.
save v(vout) v(en) v(xdut.run)
save v(xdut.xu0.cb) v(xdut.xu1.cb) v(xdut.xu2.cb) v(xdut.xu3.cb) v(xdut.xu4.cb) v(xdut.xu5.cb) v(xdut.xu6.cb) v(xdut.xu7.cb)
let half = vsup / 2
set cb_s = "1"
* one pass, at the deck's load
foreach j 1
  if enload > 0
    set nm = "2ma"
    set inom = "2m"
    set lnom = "15.77"
  else
    set nm = "0ma"
    set inom = "1u"
    set lnom = "31.5e3"
  end
  * size the load segment at this corner from its replica (DR-7)
  alterparam ibase = $inom
  alterparam lb = $lnom
  reset
  op
  let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
  alterparam lb = $&lb_new
  reset
  op
  let iload_ma = -i(vrb) * 1e3
  echo "iload_ma_$nm = $&iload_ma"
  set pk_s = "0"
  set kick_s = "0"
  set t78_s = "0"
  set vr_s = "1"
  set rl_s = "9"
  foreach dt 0 1.1e-9 2.2e-9 3.3e-9
    let tf0 = 101e-9 + $dt
    let tf1 = tf0 + 0.1e-9
    let tr0 = tf0 + 100e-9
    let tr1 = tr0 + 0.1e-9
    let tend = tr0 + 200e-9
    set tend_s = "$&tend"
    alter @ven[pwl] = [ 0 0 0.5e-9 0 0.6e-9 $&vsup $&tf0 $&vsup $&tf1 0 $&tr0 0 $&tr1 $&vsup ]
    * (tran makes a new plot: what follows reads tend from tend_s)
    tran 20p $tend_s 0 200p
    let half = vsup / 2
    meas tran tenf when v(en)=$&half fall=1
    meas tran tenr when v(en)=$&half rise=2
    let tpre0 = tenf - 20n
    meas tran vpre avg v(vout) from=$&tpre0 to=$&tenf
    meas tran vpk max v(vout) from=$&tenf to=$tend_s
    meas tran vpkl max v(vout) from=$&tenf to=$&tenr
    meas tran vr find v(vout) at=$&tenr
    meas tran rl min v(xdut.run) from=$&tpre0 to=$&tenr
    let t78 = 0
    if vr < 0.78
      let td78 = tenr
      meas tran t78c when v(vout)=0.78 rise=1 td=$&td78
      let t78 = t78c - tenr
    end
    let cbw = $cb_s
    foreach k 0 1 2 3 4 5 6 7
      meas tran cbk min v(xdut.xu{$k}.cb) from=$&tenf to=$tend_s
      if cbk < cbw
        let cbw = cbk
      end
    end
    set cb_s = "$&cbw"
    let kick = vpkl - vpre
    let t78n = t78 * 1e9
    echo "$nm en_fall_at $&tenf vout_pre $&vpre peak_en_low $&vpkl peak $&vpk vout_at_rise $&vr t78_ns $&t78n run_min $&rl"
    let w = $pk_s
    if vpk > w
      set pk_s = "$&vpk"
    end
    let w = $kick_s
    if kick > w
      set kick_s = "$&kick"
    end
    let w = $t78_s
    if t78 > w
      set t78_s = "$&t78"
    end
    let w = $vr_s
    if vr < w
      set vr_s = "$&vr"
    end
    let w = $rl_s
    if rl < w
      set rl_s = "$&rl"
    end
  end
  let vout_peak_mv = $pk_s * 1e3
  let kick_mv = $kick_s * 1e3
  let t78_ns = $t78_s * 1e9
  let vout_rise_mv = $vr_s * 1e3
  let run_en_low_min_v = $rl_s
  echo "vout_peak_mv_$nm = $&vout_peak_mv"
  echo "kick_mv_$nm = $&kick_mv"
  echo "vout_rise_mv_$nm = $&vout_rise_mv"
  echo "t78_ns_$nm = $&t78_ns"
  echo "run_en_low_min_v_$nm = $&run_en_low_min_v"
end
let cb_min_mv = $cb_s * 1e3
echo "cb_min_mv = $&cb_min_mv"
.endc
.end
