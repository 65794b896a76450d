dogtrot start-up at 0 and 2 mA, slow EN edge (whole regulator)
.param ten = 1n
.param ibase = 1m
.param istep = 0
.param tstep = 1
.include spice/dogtrot.sp
.include spice/unit.sp
.include build/rtl/interleaver.sp
.include benches/load.sp
.option klu

* as benches/rig.sp, with EN rising over 50 ns
Vvin   vin_s  0 {vdd}
Rvin   vin_s  vin 1
Cvin   vin    0 1n
Vvddc  vddc_s 0 {vdd}
Rvddc  vddc_s vddc 1
Cvddc  vddc   0 1n
Vclk   clk_s 0 pulse(0 {vdd} 0.25n 100p 100p 0.9n 2n)
Rclk   clk_s clk 50
Ven    en_s 0 PWL(0 0 {ten} 0 {ten+50n} {vdd})
Ren    en_s en 50
Vref   vref_s 0 0.8
Rref   vref_s vref 500
Cref   vref 0 2p
Cdom   vout 0 200p
Xdut vin vddc 0 vout vref clk en dogtrot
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
op
let t_en = v(p_ten) + 25n
set ten_s = "$&t_en"

* 1. no load: the segment sized for 1 uA at 0.80 V
alterparam ibase = 1u
alterparam lb = 31.5e3
reset
op
let lb_new = v(p_lb) * (0.8 / v(p_ib) - v(rb_m) / (-i(vrb))) / ((0.8 - v(rb_m)) / (-i(vrb)))
alterparam lb = $&lb_new
reset
op
let iload_ma_0ma = -i(vrb) * 1e3
echo "iload_ma_0ma = $&iload_ma_0ma"
save v(vout) v(vin) v(xdut.run)
tran 20p 450n 0 200p
meas tran ta when v(vout)=0.78 rise=1
let half = v(vin) / 2
let runv = v(xdut.run) - half
meas tran ra when runv=0 rise=1
meas tran va find v(vout) at=ra
meas tran pa max v(vout)
let startup_ns_0ma = (ta - $ten_s) * 1e9
let vout_release_mv_0ma = va * 1e3
let vout_peak_mv_0ma = pa * 1e3
echo "startup_ns_0ma = $&startup_ns_0ma"
echo "vout_release_mv_0ma = $&vout_release_mv_0ma"
echo "vout_peak_mv_0ma = $&vout_peak_mv_0ma"

* 2. 2 mA at 0.80 V
alterparam ibase = 2m
alterparam lb = 15.77
reset
op
let lb_new = v(p_lb) * (0.8 / v(p_ib) - v(rb_m) / (-i(vrb))) / ((0.8 - v(rb_m)) / (-i(vrb)))
alterparam lb = $&lb_new
reset
op
let iload_ma_2ma = -i(vrb) * 1e3
echo "iload_ma_2ma = $&iload_ma_2ma"
save v(vout) v(vin) v(xdut.run)
tran 20p 450n 0 200p
meas tran tb when v(vout)=0.78 rise=1
let half = v(vin) / 2
let runv = v(xdut.run) - half
meas tran rb when runv=0 rise=1
meas tran vb find v(vout) at=rb
meas tran pb max v(vout)
let startup_ns_2ma = (tb - $ten_s) * 1e9
let vout_release_mv_2ma = vb * 1e3
let vout_peak_mv_2ma = pb * 1e3
echo "startup_ns_2ma = $&startup_ns_2ma"
echo "vout_release_mv_2ma = $&vout_release_mv_2ma"
echo "vout_peak_mv_2ma = $&vout_peak_mv_2ma"
.endc
.end
