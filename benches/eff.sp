dogtrot eff: efficiency at 1.5 mA and 0.80 V
.param ten = 0.5n
.param ibase = 1.5m
.param istep = 0
.param tstep = 1
.param vrel = 0.79
* run length: 130 firings of the largest packet, Cu (VIN - 1.6 V) with Cu
* at 36 pF (cap high is 35.8 pF), at 1.5 mA, after 100 ns of settling
.param teff = {100n + 130*36p*max(vdd - 1.6, 0.1)/1.5m}
* the run's first pause: where 60 such firings are due
.param tpause = {100n + 60*36p*max(vdd - 1.6, 0.1)/1.5m}
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp
Vp_te  p_te 0 {teff}
Vp_tp  p_tp 0 {tpause}
* a node that reads time (1 V a second), so that the run's pauses are
* conditions on a node and set no time breakpoint: the run's steps are
* those of an unpaused run
Vtnode tnode 0 PWL(0 0 1 1)

.control
set num_threads=1
* 1. size the load segment at this corner from its replica (DR-7)
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
alterparam lb = $&lb_new
reset
op
let iload = -i(vrb)
let iload_ma = iload * 1e3
let load_error_pct = abs(iload / v(p_ib) - 1) * 100
let teff = v(p_te)
let tpause = v(p_tp)
set teff_s = "$&teff"
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

save v(vout) v(vin) v(vddc) i(vavin) i(vavddc) i(vilb) i(vils) v(tnode)
save v(xdut.xu0.g1) v(xdut.xu1.g1) v(xdut.xu2.g1) v(xdut.xu3.g1) v(xdut.xu4.g1) v(xdut.xu5.g1) v(xdut.xu6.g1) v(xdut.xu7.g1)
save v(xdut.xu0.g4) v(xdut.xu1.g4) v(xdut.xu2.g4) v(xdut.xu3.g4) v(xdut.xu4.g4) v(xdut.xu5.g4) v(xdut.xu6.g4) v(xdut.xu7.g4)
* 2. steady state at 1.5 mA, measured from the 20th to the 120th firing.
*    teff only bounds the run: it pauses where 60 firings of the largest
*    packet are due, times the firings so far and goes on to two periods
*    past the 120th firing, and again while the 121st is missing; it ends
*    there, not at the bound (the measure's firings are the same)
stop when v(tnode) > $&tpause
tran 20p $&teff 0 200p
let more = 1
while more > 0.5
  delete all
  let sg1 = v(xdut.xu0.g1) + v(xdut.xu1.g1) + v(xdut.xu2.g1) + v(xdut.xu3.g1) + v(xdut.xu4.g1) + v(xdut.xu5.g1) + v(xdut.xu6.g1) + v(xdut.xu7.g1)
  let sg4 = v(xdut.xu0.g4) + v(xdut.xu1.g4) + v(xdut.xu2.g4) + v(xdut.xu3.g4) + v(xdut.xu4.g4) + v(xdut.xu5.g4) + v(xdut.xu6.g4) + v(xdut.xu7.g4)
  let f = 8 - sg1 / v(vin) + sg4 / v(vin)
  let fd = f gt 7.5
  let nfd = length(fd)
  let nf = nint(mean((fd[1,nfd-1] - fd[0,nfd-2]) gt 0.5) * (nfd - 1))
  let tnow = time[nfd-1]
  let more = 0
  if (nf < 120.5) & (tnow < $teff_s - 1p)
    let tnext = $teff_s
    if nf > 20.5
      meas tran t20 when f=7.5 rise=20
      meas tran tn when f=7.5 rise=$&nf
      let tnext = tn + (122 - nf)*(tn - t20)/(nf - 20)
    end
    if tnext < $teff_s
      stop when v(tnode) > $&tnext
    end
    resume
    let more = 1
  end
end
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
