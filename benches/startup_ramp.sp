startup block under supply ramps, EN on VIN
.param tr = 1u
.param ibase = 1m
.param istep = 0
.param tstep = 1
.include spice/startup.sp
.include benches/load.sp

* VIN: 0 to {vdd} in {tr}, behind 1 ohm onto 1 nF; EN on VIN
Vsup vsup 0 PWL(0 0 {tr} {vdd})
Rsup vsup vin 1
Csup vin 0 1n
Xdut vin 0 vout vin run startup
* 200 pF of domain and 8 x 32 pF of flying caps held across VOUT in phase B
Cout vout 0 456p
* RUN's load: eight gate drivers' RUN inputs, the interleaver's run, wire
Crun run 0 50f

.csparam vdds={vdd}
.control
set num_threads=1
* size the load segment at this corner from its replica (1 mA at 0.80 V)
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
alterparam lb = $&lb_new
reset
op
let iload_ma = -i(vrb) * 1e3
echo "iload_ma = $&iload_ma"
* RUN counts as high from a quarter of the rail, so a RUN at a low VIN counts
let rl = vdds/4
set rlv = "$&rl"
save v(vout) v(vin) v(run)

* 1 us ramp
alterparam tr = 1u
reset
tran 1n 3u 0 50p
meas tran ta when v(run)=$rlv rise=1
meas tran va find v(vout) at=ta
meas tran ua find v(vin) at=ta
meas tran ea find v(run) at=3u
let run_vout_mv_1us = 1000*va
let run_vin_v_1us = ua
let run_rose_1us = ea gt 0.9*vdds
echo "run_vout_mv_1us = $&run_vout_mv_1us"
echo "run_vin_v_1us = $&run_vin_v_1us"
echo "run_rose_1us = $&run_rose_1us"
set rr1us = "$&run_rose_1us"

* 10 us ramp
alterparam tr = 10u
reset
tran 1n 12u 0 200p
meas tran tb when v(run)=$rlv rise=1
meas tran vb find v(vout) at=tb
meas tran ub find v(vin) at=tb
meas tran eb find v(run) at=12u
let run_vout_mv_10us = 1000*vb
let run_vin_v_10us = ub
let run_rose_10us = eb gt 0.9*vdds
echo "run_vout_mv_10us = $&run_vout_mv_10us"
echo "run_vin_v_10us = $&run_vin_v_10us"
echo "run_rose_10us = $&run_rose_10us"
set rr10us = "$&run_rose_10us"

* 100 us ramp
alterparam tr = 100u
reset
tran 10n 102u 0 1n
meas tran tc when v(run)=$rlv rise=1
meas tran vc find v(vout) at=tc
meas tran uc find v(vin) at=tc
meas tran ec find v(run) at=102u
let run_vout_mv_100us = 1000*vc
let run_vin_v_100us = uc
let run_rose_100us = ec gt 0.9*vdds
echo "run_vout_mv_100us = $&run_vout_mv_100us"
echo "run_vin_v_100us = $&run_vin_v_100us"
echo "run_rose_100us = $&run_rose_100us"
set rr100us = "$&run_rose_100us"

let run_rose = $rr1us * $rr10us * $rr100us
echo "run_rose = $&run_rose"
.endc
.end
