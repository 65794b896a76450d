dogtrot enfall: EN falls at 2 mA
.param ten = 0.5n
.param ibase = 2m
.param istep = 0
.param tstep = 1
.param vrel = 0.79
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp
.csparam vsup={vdd}

.control
set num_threads=1
* 1. size the load segment at this corner from its replica (DR-7)
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
alterparam lb = $&lb_new
reset
op
let iload = -i(vrb)
let iload_ma = iload * 1e3
let load_error_pct = abs(iload / v(p_ib) - 1) * 100
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

* 2. EN high from 0.5 ns, falling at 101, 102.1, 103.2 and 104.3 ns (the
*    rig's pulse, its width shortened): four phases over a firing period.
*    RUN falls and the four phase-A units go to phase B at once. Worst run:
*    its peak, its mean VOUT over the 20 ns before, its EN (50%) to peak
save v(vout) v(en)
save v(xdut.xu0.cb) v(xdut.xu1.cb) v(xdut.xu2.cb) v(xdut.xu3.cb) v(xdut.xu4.cb) v(xdut.xu5.cb) v(xdut.xu6.cb) v(xdut.xu7.cb)
set pk_s = "0"
set kick_s = "0"
set pre_s = "0"
set tpk_s = "0"
set cb_s = "1"
foreach dt 0 1.1e-9 2.2e-9 3.3e-9
  let pw = 100.4e-9 + $dt
  alter @ven[pulse] = [ 0 $&vsup 0.5e-9 1e-10 1e-10 $&pw 1 ]
  tran 20p 145n 0 200p
  let half = vsup / 2
  meas tran tenf when v(en)=$&half fall=1
  let tpre0 = tenf - 20n
  meas tran vpre avg v(vout) from=$&tpre0 to=$&tenf
  meas tran vpk max v(vout) from=$&tenf to=145n
  let atpk = (v(vout) ge vpk - 1e-6) * (time gt tenf)
  let tpk = 1 - vecmax(atpk * (1 - time))
  let cbw = $cb_s
  foreach k 0 1 2 3 4 5 6 7
    meas tran cbk min v(xdut.xu{$k}.cb) from=$&tenf to=145n
    if cbk < cbw
      let cbw = cbk
    end
  end
  set cb_s = "$&cbw"
  let kick = vpk - vpre
  let dtpk = tpk - tenf
  echo "en_fall_at $&tenf vout_pre $&vpre vout_peak $&vpk kick $&kick"
  let pkw = $pk_s
  if vpk > pkw
    set pk_s = "$&vpk"
    set pre_s = "$&vpre"
    set tpk_s = "$&dtpk"
  end
  let kw = $kick_s
  if kick > kw
    set kick_s = "$&kick"
  end
end
let vout_pre_mv = $pre_s * 1e3
let vout_peak_mv = $pk_s * 1e3
let kick_mv = $kick_s * 1e3
let t_peak_ns = $tpk_s * 1e9
let cb_min_mv = $cb_s * 1e3
echo "vout_pre_mv = $&vout_pre_mv"
echo "vout_peak_mv = $&vout_peak_mv"
echo "kick_mv = $&kick_mv"
echo "t_peak_ns = $&t_peak_ns"
echo "cb_min_mv = $&cb_min_mv"
.endc
.end
