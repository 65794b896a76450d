dogtrot eff: efficiency at 1.5 mA and 0.80 V
.param ten = 0.5n
.param ibase = 1.5m
.param istep = 0
.param tstep = 1
.param vrel = 0.79
* ilc: a current load beside the resistor (0 in every row; a check by hand
* sets ilc = 1.5m with ibase = 1n for a 1.5 mA current load)
.param ilc = 0
* the window: nturns whole turns of the ring (PH0 rising to PH0 rising, a
* turn is 16 firings, each unit toggled twice, so every unit's state is alike
* at both ends), an even number, since the figure alternates from one turn
* to the next; it starts at PH0's first rise after tset. The turns follow
* packet, Cu (VIN - 1.6 V), and with it the firing rate, so that the window
* is 220 to 280 ns long at every supply: 8 turns at 1.71 V, 4 at 1.80 V, 2
* at 1.89 V (estimates from the firing rates at 1.5 mA)
.param nturns = {2*max(1, floor(0.44/max(vdd - 1.6, 0.05)))}
.param tset = 150n
* VOUT's capacitance: the domain's 200 pF and the eight flying caps
* (docs/design.md, "Operation"); the change of its stored energy, 1/2 C V^2,
* between the window's ends counts with the load's energy (what it gave up
* to the load is taken out)
.param cvout = 456p
* run length, a bound: tset and 16 nturns + 40 firings of the largest
* packet, Cu (VIN - 1.6 V) with Cu at 36 pF (cap high is 35.8 pF), at 1.5 mA
.param teff = {tset + (16*nturns + 40)*36p*max(vdd - 1.6, 0.1)/1.5m}
* the run's first pause: where 3 turns of such firings are due past tset
.param tpause = {tset + 48*36p*max(vdd - 1.6, 0.1)/1.5m}
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp
Ilc    vout 0 {ilc}
Vp_te  p_te 0 {teff}
Vp_tp  p_tp 0 {tpause}
Vp_ts  p_ts 0 {tset}
Vp_nt  p_nt 0 {nturns}
Vp_cv  p_cv 0 {cvout}
Vp_ilc p_ilc 0 {ilc}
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
let iload = -i(vrb) + v(p_ilc)
let iload_ma = iload * 1e3
let load_error_pct = abs(iload / (v(p_ib) + v(p_ilc)) - 1) * 100
let teff = v(p_te)
let tpause = v(p_tp)
let tset = v(p_ts)
let nturns = v(p_nt)
let cvout = v(p_cv)
let ilc = v(p_ilc)
let vth = 0.5 * v(vddc)
* the op plot's vectors are not seen from the transient's: strings carry them
set teff_s = "$&teff"
set tset_s = "$&tset"
set nturns_s = "$&nturns"
set cvout_s = "$&cvout"
set ilc_s = "$&ilc"
set vth_s = "$&vth"
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

save v(vout) v(vin) v(vddc) i(vavin) i(vavddc) i(vilb) i(vils) v(tnode) v(xdut.ph0)
* 2. steady state at 1.5 mA over nturns turns from PH0's first rise after
*    tset. The run pauses where three turns past tset are due, counts PH0's
*    rises past tset, and goes on to a quarter turn past the last rise that
*    the window needs (estimated from the turns so far); teff only bounds it
stop when v(tnode) > $&tpause
* step cap 20 ps: a 200 ps cap can decide a comparison differently
tran 20p $&teff 0 20p
let more = 1
while more > 0.5
  delete all
  let pd = v(xdut.ph0) gt $vth_s
  let npd = length(pd)
  let ru = ((pd[1,npd-1] - pd[0,npd-2]) gt 0.5) * (time[1,npd-1] gt $tset_s)
  let nr = nint(mean(ru) * (npd - 1))
  let tnow = time[npd-1]
  let more = 0
  if (nr < $nturns_s + 1.5) & (tnow < $teff_s - 1p)
    let tnext = $teff_s
    if nr > 1.5
      meas tran tr1 when v(xdut.ph0)=$vth_s rise=1 td=$tset_s
      meas tran trn when v(xdut.ph0)=$vth_s rise=$&nr td=$tset_s
      let tnext = tr1 + ($nturns_s + 0.25) * (trn - tr1) / (nr - 1)
      if tnext < tnow + 1n
        let tnext = tnow + 0.25 * (trn - tr1) / (nr - 1)
      end
    end
    if tnext < $teff_s
      stop when v(tnode) > $&tnext
    end
    resume
    let more = 1
  end
end
let nend = $nturns_s + 1
meas tran ta when v(xdut.ph0)=$vth_s rise=1 td=$tset_s
meas tran tb when v(xdut.ph0)=$vth_s rise=$&nend td=$tset_s
meas tran va find v(vout) at=$&ta
meas tran vb find v(vout) at=$&tb
let pvin = v(vin) * i(vavin)
let pvddc = v(vddc) * i(vavddc)
let pout = v(vout) * (i(vilb) + i(vils) + $ilc_s)
meas tran pvin_avg avg pvin from=$&ta to=$&tb
meas tran pvddc_avg avg pvddc from=$&ta to=$&tb
meas tran pout_avg avg pout from=$&ta to=$&tb
meas tran vmean avg v(vout) from=$&ta to=$&tb
* energy into the load, less what VOUT's capacitance gave up over the window
let twin = tb - ta
let e_vout = 0.5 * $cvout_s * (vb*vb - va*va)
let efficiency_pct = 100 * (pout_avg * twin + e_vout) / ((pvin_avg + pvddc_avg) * twin)
let p_vin_mw = pvin_avg * 1e3
let p_vddc_mw = pvddc_avg * 1e3
let p_out_mw = pout_avg * 1e3
let e_vout_pj = e_vout * 1e12
let vout_mean_mv = vmean * 1e3
let window_ns = twin * 1e9
let firings_per_us = 16 * $nturns_s / twin * 1e-6
echo "efficiency_pct = $&efficiency_pct"
echo "turns = $nturns_s"
echo "window_ns = $&window_ns"
echo "p_vin_mw = $&p_vin_mw"
echo "p_vddc_mw = $&p_vddc_mw"
echo "p_out_mw = $&p_out_mw"
echo "e_vout_pj = $&e_vout_pj"
echo "vout_mean_mv = $&vout_mean_mv"
echo "firings_per_us = $&firings_per_us"
.endc
.end
