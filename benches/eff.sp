dogtrot eff: efficiency at 1.5 mA and 0.80 V
.param ten = 0.5n
.param ibase = 1.5m
.param istep = 0
.param tstep = 1
.param vrel = 0.79
* run length: 130 firings of the largest packet, Cu (VIN - 1.6 V) with Cu
* at 36 pF (cap high is 35.8 pF), at 1.5 mA, after 100 ns of settling
.param teff = {100n + 130*36p*max(vdd - 1.6, 0.1)/1.5m}
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp
Vp_ib  p_ib 0 {ibase}
Vp_lb  p_lb 0 {lb}
Vp_te  p_te 0 {teff}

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
let teff = v(p_te)
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

save v(vout) v(vin) v(vddc) i(vavin) i(vavddc) i(vilb) i(vils)
save v(xdut.xu0.g1) v(xdut.xu1.g1) v(xdut.xu2.g1) v(xdut.xu3.g1) v(xdut.xu4.g1) v(xdut.xu5.g1) v(xdut.xu6.g1) v(xdut.xu7.g1)
save v(xdut.xu0.g4) v(xdut.xu1.g4) v(xdut.xu2.g4) v(xdut.xu3.g4) v(xdut.xu4.g4) v(xdut.xu5.g4) v(xdut.xu6.g4) v(xdut.xu7.g4)
* 2. steady state at 1.5 mA
tran 20p $&teff 0 200p
let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
* eight units, each counting 1 in phase A or B and 0 in its dead time
let f = 8 - sg1 / v(vin) + sg4 / v(vin)
meas tran ta when f=7.5 rise=20
meas tran tb when f=7.5 rise=120
let pvin = v(vin) * i(vavin)
let pvddc = v(vddc) * i(vavddc)
let pout = v(vout) * (i(vilb) + i(vils))
meas tran pvin_avg avg pvin from=$&ta to=$&tb
meas tran pvddc_avg avg pvddc from=$&ta to=$&tb
meas tran pout_avg avg pout from=$&ta to=$&tb
meas tran vmean avg v(vout) from=$&ta to=$&tb
let efficiency_pct = 100 * pout_avg / (pvin_avg + pvddc_avg)
let p_vin_mw = pvin_avg * 1e3
let p_vddc_mw = pvddc_avg * 1e3
let p_out_mw = pout_avg * 1e3
let vout_mean_mv = vmean * 1e3
let firings_per_us = 100 / (tb - ta) * 1e-6
echo "efficiency_pct = $&efficiency_pct"
echo "p_vin_mw = $&p_vin_mw"
echo "p_vddc_mw = $&p_vddc_mw"
echo "p_out_mw = $&p_out_mw"
echo "vout_mean_mv = $&vout_mean_mv"
echo "firings_per_us = $&firings_per_us"
.endc
.end
