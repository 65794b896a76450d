dogtrot start-up from 0 V at 1 mA (whole regulator)
.param ten = 1n
.param ibase = 1m
.param istep = 0
.param tstep = 1
.include benches/rig.sp
.include benches/load.sp
.ic v(vout)=0
+ v(xdut.xu0.xcell.ct)=0 v(xdut.xu1.xcell.ct)=0 v(xdut.xu2.xcell.ct)=0 v(xdut.xu3.xcell.ct)=0
+ v(xdut.xu4.xcell.ct)=0 v(xdut.xu5.xcell.ct)=0 v(xdut.xu6.xcell.ct)=0 v(xdut.xu7.xcell.ct)=0
+ v(xdut.xu0.xcell.cb)=0 v(xdut.xu1.xcell.cb)=0 v(xdut.xu2.xcell.cb)=0 v(xdut.xu3.xcell.cb)=0
+ v(xdut.xu4.xcell.cb)=0 v(xdut.xu5.xcell.cb)=0 v(xdut.xu6.xcell.cb)=0 v(xdut.xu7.xcell.cb)=0
Vp_ib  p_ib 0 {ibase}
Vp_lb  p_lb 0 {lb}
Vp_ten p_ten 0 {ten}

.control
set num_threads=1
* 1. size the load segment at this corner from its replica (DR-7)
op
let lb_new = v(p_lb) * (0.8 / v(p_ib) - v(rb_m) / (-i(vrb))) / ((0.8 - v(rb_m)) / (-i(vrb)))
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
save v(xdut.xu0.xcell.cb) v(xdut.xu1.xcell.cb) v(xdut.xu2.xcell.cb) v(xdut.xu3.xcell.cb) v(xdut.xu4.xcell.cb) v(xdut.xu5.xcell.cb) v(xdut.xu6.xcell.cb) v(xdut.xu7.xcell.cb)
* 2. start-up
tran 20p 400n 0 200p
meas tran t78 when v(vout)=0.78 rise=1
let half = v(vin) / 2
let runv = v(xdut.run) - half
meas tran trun when runv=0 rise=1
meas tran vrel find v(vout) at=$&trun
meas tran vpk max v(vout)
meas tran cb0 min v(xdut.xu0.xcell.cb)
meas tran cb1 min v(xdut.xu1.xcell.cb)
meas tran cb2 min v(xdut.xu2.xcell.cb)
meas tran cb3 min v(xdut.xu3.xcell.cb)
meas tran cb4 min v(xdut.xu4.xcell.cb)
meas tran cb5 min v(xdut.xu5.xcell.cb)
meas tran cb6 min v(xdut.xu6.xcell.cb)
meas tran cb7 min v(xdut.xu7.xcell.cb)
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
