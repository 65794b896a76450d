dogtrot start-up at 0 and 2 mA, slow EN edge (whole regulator)
.param ten = 1n
.param ibase = 1m
.param istep = 0
.param tstep = 1
.include benches/rig.sp
* EN rising over 50 ns
.param tren = 50n
.include benches/load.sp
.include benches/ic0.sp
Vp_ten p_ten 0 {ten}

.control
set num_threads=1
op
* EN at 50%
let t_en = v(p_ten) + 25n
set ten_s = "$&t_en"

* the two loads, each from rest: no load (a segment sized for 1 uA at
* 0.80 V) and 2 mA; the segment starts from its nominal length
set loads = ( 0 2 )
set inoms = ( 1u 2m )
set lnoms = ( 31.5e3 15.77 )
foreach k 1 2
  set nm = "$loads[$k]ma"
  alterparam ibase = $inoms[$k]
  alterparam lb = $lnoms[$k]
  reset
  op
  let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
  alterparam lb = $&lb_new
  reset
  op
  let iload_ma = -i(vrb) * 1e3
  echo "iload_ma_$nm = $&iload_ma"
  save v(vout) v(vin) v(xdut.run)
  * up to 200 ns after VOUT first passes 0.78 V, or 450 ns if it never does
  stop when v(vout) > 0.78
  tran 20p 450n 0 200p
  let tnow = time[length(time) - 1]
  if tnow < 449n
    delete all
    let tq = tnow + 200n
    stop when time = $&tq
    resume
  end
  delete all
  meas tran t78 when v(vout)=0.78 rise=1
  let half = v(vin) / 2
  let runv = v(xdut.run) - half
  meas tran trun when runv=0 rise=1
  meas tran vrel find v(vout) at=trun
  meas tran vpk max v(vout)
  let startup_ns = (t78 - $ten_s) * 1e9
  let vout_release_mv = vrel * 1e3
  let vout_peak_mv = vpk * 1e3
  echo "startup_ns_$nm = $&startup_ns"
  echo "vout_release_mv_$nm = $&vout_release_mv"
  echo "vout_peak_mv_$nm = $&vout_peak_mv"
end
.endc
.end
