dogtrot idle: controller power, no load
.param ten = 0.5n
.param vrel = 0.80
.include benches/rig.sp
.include benches/ic.sp

.control
set num_threads=1
save v(vout) v(vddc) i(vavddc) i(vavin)
tran 20p 300n 0 200p
let pvddc = v(vddc) * i(vavddc)
meas tran pc avg pvddc from=100n to=300n
meas tran iv avg i(vavin) from=100n to=300n
meas tran vm avg v(vout) from=100n to=300n
let ctrl_power_mw = pc * 1e3
let i_vin_idle_ua = iv * 1e6
let vout_idle_mv = vm * 1e3
echo "ctrl_power_mw = $&ctrl_power_mw"
echo "i_vin_idle_ua = $&i_vin_idle_ua"
echo "vout_idle_mv = $&vout_idle_mv"
.endc
.end
