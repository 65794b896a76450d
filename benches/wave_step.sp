dogtrot wave_step: one load step 0.2 -> 2 mA written as waveforms for the datasheet (whole regulator, no row)
.param ten = 0.5n
.param ibase = 0.2m
.param istep = 1.8m
.param tstep = 1
* VOUT and every flying cap at the start as in bench reg (benches/reg.sp):
* four packets below 0.805 V, so that the ring's first turn after reset
* passes in one burst and the step lands on a released ring
.param vrel = {1.4716 - 0.414*vdd}
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp

.control
set num_threads=1
* 1. size the load segments at this corner from their replicas (DR-7), as
*    bench reg does
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
let ls_new = lsized(v(p_ls), v(p_is), v(rs_m), -i(vrs))
alterparam lb = $&lb_new
alterparam ls = $&ls_new
reset
op
let iload = (-i(vrb) - i(vrs))
let iload_ma = iload * 1e3
let load_error_pct = abs(iload / (v(p_ib) + v(p_is)) - 1) * 100
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

save v(vout) v(vin) i(vilb) i(vils)
save v(xdut.xu0.g1) v(xdut.xu1.g1) v(xdut.xu2.g1) v(xdut.xu3.g1) v(xdut.xu4.g1) v(xdut.xu5.g1) v(xdut.xu6.g1) v(xdut.xu7.g1)
save v(xdut.xu0.g4) v(xdut.xu1.g4) v(xdut.xu2.g4) v(xdut.xu3.g4) v(xdut.xu4.g4) v(xdut.xu5.g4) v(xdut.xu6.g4) v(xdut.xu7.g4)

* 2. light load for 130 ns, and the step point by bench reg's rule
*    (benches/reg_steps.sp, step 2): the last firing of the event that ends
*    the longest light-load period following another, that period starting
*    at the fifth firing or later (after the ring's first turn), over the
*    same 130 ns as reg, so that the rule picks the same firing
let tlight = 130n
set tlight_s = "$&tlight"
tran 20p $&tlight 0 200p
let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
* eight units, each counting 1 in phase A or B and 0 in its dead time; a
* firing is f rising through 7.5
let f = 8 - sg1 / v(vin) + sg4 / v(vin)
let fd = f gt 7.5
let nfd = length(fd)
let fires = fd[1,nfd-1] - fd[0,nfd-2]
let nfire = nint(mean(fires gt 0.5) * (nfd - 1))
if nfire < 3
  echo "wave_step: fewer than three firings at light load"
  quit 1
end
let tf = vector(nfire)
let k = 0
while k < nfire
  let kk = k + 1
  meas tran tk when f=7.5 rise=$&kk
  let tf[k] = tk
  let k = k + 1
end
let jg = -1
let gbest = 0
let mbest = -1
let llprev = 0
let k = 1
while k < nfire
  if tf[k] - tf[k-1] > 4n
    let ga = tf[k-1]
    let gb = tf[k]
    meas tran gmax max v(vout) from=$&ga to=$&gb
    let ll = gmax gt 0.8
    let m = k
    let more = 1
    while more > 0.5
      let more = 0
      if m < nfire - 1.5
        if tf[m+1] - tf[m] < 4n
          let m = m + 1
          let more = 1
        end
      end
    end
    if (ll > 0.5) & (llprev > 0.5) & (k > 4.5) & (tf[m] < $tlight_s - 4n) & ((gb - ga) > gbest)
      let jg = k
      let gbest = gb - ga
      let mbest = m
    end
    let llprev = ll
  end
  let k = k + 1
end
if jg < 0
  echo "wave_step: no settled light-load period in 130 ns"
  quit 1
end
let tlast = tf[mbest]
* reg's step phase k = 0: 0.05 ns after that firing
let ts = tlast + 0.05n
* 50 ns after the step: the first firing, the undershoot (reg looks 40 ns)
* and the start of the 2 mA firing pattern
let tend = ts + 50n
set ts_s = "$&ts"
set tend_s = "$&tend"

* 3. the step, a run of its own from the start, written out
alterparam tstep = $ts_s
reset
tran 20p $tend_s 0 200p
let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
let f = 8 - sg1 / v(vin) + sg4 / v(vin)
let iload = i(vilb) + i(vils)
meas tran tfire when f=7.5 rise=1 td=$ts_s
let tstep_ns = $ts_s * 1e9
let first_fire_ns = (tfire - $ts_s - 50p) * 1e9
echo "tstep_ns = $&tstep_ns"
echo "first_fire_ns = $&first_fire_ns"
* one time column, named columns: time, VOUT, load current, firing indicator
set wr_singlescale
set wr_vecnames
wrdata wave_step.txt v(vout) iload f
.endc
.end
