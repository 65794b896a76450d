dogtrot start-up under a 1 us supply ramp (whole regulator)
.param ten = 0
.param ibase = 1m
.param istep = 0
.param tstep = 1
.include benches/rig.sp
* VIN and VDDC from 0 to {vdd} in 1 us, and EN with them from the same time
* (EN on the supply ramp)
.param tsup = 1u
.param tren = {tsup}
.include benches/load.sp
* the time at which the VIN source reaches 1.71 V
Vp_t   p_t 0 {tsup*min(1.71, vdd)/vdd}

.control
set num_threads=1
* size the load segment at this corner from its replica (DR-7)
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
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
* up to 200 ns after VOUT first passes 0.78 V, or to 600 ns after VIN
* reaches 1.71 V if it never does
stop when v(vout) > 0.78
tran 20p $tstop_s 0 200p
let tnow = time[length(time) - 1]
if tnow < $tstop_s - 1n
  delete all
  let tq = tnow + 200n
  if tq < $tstop_s
    stop when time = $&tq
  end
  resume
end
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
