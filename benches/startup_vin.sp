dogtrot start-up under a 1 us supply ramp (whole regulator)
.param tr = 1u
.param ibase = 1m
.param istep = 0
.param tstep = 1
.include spice/dogtrot.sp
.include spice/unit.sp
.include build/rtl/interleaver.sp
.include benches/load.sp
.option klu

* VIN and VDDC: 0 to {vdd} in {tr}, behind 1 ohm onto 1 nF (benches/rig.sp
* with ramped sources); EN on VIN
Vvin   vin_s  0 PWL(0 0 {tr} {vdd})
Rvin   vin_s  vin 1
Cvin   vin    0 1n
Vvddc  vddc_s 0 PWL(0 0 {tr} {vdd})
Rvddc  vddc_s vddc 1
Cvddc  vddc   0 1n
* 500 MHz clock, 100 ps edges, 0 to {vdd} throughout, behind 50 ohm
Vclk   clk_s 0 pulse(0 {vdd} 0.25n 100p 100p 0.9n 2n)
Rclk   clk_s clk 50
Vref   vref_s 0 0.8
Rref   vref_s vref 500
Cref   vref 0 2p
Cdom   vout 0 200p
Xdut vin vddc 0 vout vref clk vin dogtrot
Vp_ib  p_ib 0 {ibase}
Vp_lb  p_lb 0 {lb}
* the time at which the VIN source reaches 1.71 V
Vp_t   p_t 0 {tr*min(1.71, vdd)/vdd}

.control
set num_threads=1
* size the load segment at this corner from its replica (DR-7)
op
let lb_new = v(p_lb) * (0.8 / v(p_ib) - v(rb_m) / (-i(vrb))) / ((0.8 - v(rb_m)) / (-i(vrb)))
alterparam lb = $&lb_new
reset
op
let iload_ma = -i(vrb) * 1e3
echo "iload_ma = $&iload_ma"
let t171 = v(p_t)
let tstop = t171 + 600n
set t171_s = "$&t171"
set tstop_s = "$&tstop"
save v(vout) v(vin) v(xdut.run)
tran 20p $tstop_s 0 200p
meas tran t78 when v(vout)=0.78 rise=1
let half = v(vin) / 2
let runv = v(xdut.run) - half
meas tran trun when runv=0 rise=1 from=100n
meas tran vrel find v(vout) at=trun
meas tran urel find v(vin) at=trun
meas tran vpk max v(vout)
* t78_ns from the ramp's start; t78_vin_ns from VIN at 1.71 V (negative when
* VOUT is at 0.78 V first)
let t78_vin_ns = (t78 - $t171_s) * 1e9
let t78_ns = t78 * 1e9
let t171_ns = $t171_s * 1e9
let vout_release_mv = vrel * 1e3
let vin_release_v = urel
let vout_peak_mv = vpk * 1e3
echo "t78_ns = $&t78_ns"
echo "t78_vin_ns = $&t78_vin_ns"
echo "t171_ns = $&t171_ns"
echo "vout_release_mv = $&vout_release_mv"
echo "vin_release_v = $&vin_release_v"
echo "vout_peak_mv = $&vout_peak_mv"
.endc
.end
