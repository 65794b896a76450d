dogtrot wave_startup: start-up from 0 V at 1 mA written as waveforms for the datasheet (whole regulator, no row)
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
* 1. size the load segment at this corner from its replica (DR-7), as bench
*    startup does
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

* 2. 200 ns from rest: start-up at tt takes about 60 ns, so the run shows
*    the precharge, the release and some twenty firings at 1 mA after it
*    (a 6.4 pC packet at tt, one firing in about 6 ns)
save v(vout) v(vin) v(en) v(xdut.run)
tran 20p 200n 0 200p
meas tran t78 when v(vout)=0.78 rise=1
let half = v(vin) / 2
let runv = v(xdut.run) - half
meas tran trun when runv=0 rise=1
let startup_ns = (t78 - $ten_s) * 1e9
let run_ns = (trun - $ten_s) * 1e9
echo "startup_ns = $&startup_ns"
echo "run_ns = $&run_ns"
* one time column, named columns: time, VOUT, RUN, EN
set wr_singlescale
set wr_vecnames
wrdata wave_startup.txt v(vout) v(xdut.run) v(en)
.endc
.end
