dogtrot start-up from 0 V at 1 mA (whole regulator)
.param ten = 1n
.param ibase = 1m
.param istep = 0
.param tstep = 1
.include benches/rig.sp
.include benches/load.sp
.include benches/ic0.sp
Vp_ten p_ten 0 {ten}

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
let t_en = v(p_ten) + 50p
set ten_s = "$&t_en"
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

save v(vout) v(vin) v(xdut.run)
save v(xdut.xu0.cb) v(xdut.xu1.cb) v(xdut.xu2.cb) v(xdut.xu3.cb) v(xdut.xu4.cb) v(xdut.xu5.cb) v(xdut.xu6.cb) v(xdut.xu7.cb)
* 2. start-up, up to 200 ns after VOUT first passes 0.78 V (the highest VOUT
*    is taken over that window: the start-up's own overshoot and six or more
*    of the 1 mA firing periods after it), or 400 ns if it never does
stop when v(vout) > 0.78
tran 20p 400n 0 200p
let tnow = time[length(time) - 1]
if tnow < 399n
  delete all
  let tq = tnow + 200n
  stop when time = $&tq
  resume
end
meas tran t78 when v(vout)=0.78 rise=1
let half = v(vin) / 2
let runv = v(xdut.run) - half
meas tran trun when runv=0 rise=1
meas tran vrel find v(vout) at=$&trun
meas tran vpk max v(vout)
meas tran cb0 min v(xdut.xu0.cb)
meas tran cb1 min v(xdut.xu1.cb)
meas tran cb2 min v(xdut.xu2.cb)
meas tran cb3 min v(xdut.xu3.cb)
meas tran cb4 min v(xdut.xu4.cb)
meas tran cb5 min v(xdut.xu5.cb)
meas tran cb6 min v(xdut.xu6.cb)
meas tran cb7 min v(xdut.xu7.cb)
let cbs = vector(8)
let cbs[0] = cb0
let cbs[1] = cb1
let cbs[2] = cb2
let cbs[3] = cb3
let cbs[4] = cb4
let cbs[5] = cb5
let cbs[6] = cb6
let cbs[7] = cb7
let startup_ns = (t78 - $ten_s) * 1e9
let vout_release_mv = vrel * 1e3
let vout_peak_mv = vpk * 1e3
let cb_min_mv = vecmin(cbs) * 1e3
echo "startup_ns = $&startup_ns"
echo "vout_release_mv = $&vout_release_mv"
echo "vout_peak_mv = $&vout_peak_mv"
echo "cb_min_mv = $&cb_min_mv"
.endc
.end
