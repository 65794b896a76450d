cmp_noise: comparator input noise, an estimate from .noise

.include spice/clktree.sp
.include spice/cmp.sp

* An estimate, not a simulation of noise in time: ngspice has no periodic
* noise analysis and its devices are silent in a transient. The StrongARM is
* frozen in its evaluation phase at a tie (INP = INN = 0.80 V) and the input
* pair's integration onto X and Y is linearised:
*  1. A transient of the clock tree and a free comparator (Xc) at the tie
*     times the integration: it starts as X leaves its peak after CK rises
*     (the tail has pulled T down and the pair discharges X and Y) and ends
*     as the latch NMOS reach threshold (OB - X = Vth of XM3, read from the
*     device at each time step), where regeneration takes over (t_int).
*  2. A second comparator (Xh), its CK tied high, has X, Y, OA and OB held by
*     noiseless sources at their values in the middle of that window. The
*     difference of the currents into X and Y, through a noiseless
*     transimpedance, is the noise output; INN is the noise input.
*  3. The output noise is integrated from 1 kHz to 1 / (2 t_int), the
*     equivalent noise bandwidth of an integrator whose window is t_int
*     (integration time, not the 1 ns CK high time), and referred to the
*     input by the low-frequency gain (the pair's gm). Noise slower than
*     1 kHz belongs with the offset's drift.
* The pair's current keeps integrating through the latch NMOS after t_int,
* so the true window is longer and the estimate errs high. Not in it: the
* precharge's kT/C left on X and Y, and the latch's own noise once it
* regenerates (divided by the gain before it).
* Checks, each of which stops the run (no figure) if it fails: an ideal
* resistor divider gives 4kTR within 1% at the run's temperature, and every
* device that reaches the output (pair, tail, latch NMOS, X/Y precharge)
* makes noise that is finite and not negative at every frequency, the input
* pair's above zero, their sum the total within 1%.
* The estimate (signoff sim, schematic, 2026-12-20): 547 uV rms at tt, 454
* at ss_cold, 715 at ff_hot, 637 at ss_1v89, within the design budget of
* 1 mV rms (row cmp_noise_estimate); almost all of it is the input pair's
* channel noise. Beside the offset, 3.43 mV sigma at tt (bench cmp_offset),
* it is small: the two in quadrature make 3.47 mV.
* KLU breaks .noise in ngspice: the Sparse solver is asked for.
.options sparse

* ---- the free comparator: clock tree from CLK (100 ps edges behind 50 ohm),
* ---- inputs at the tie from ideal sources
Vdd vddc 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
Ven en 0 {vdd}
Vp inp 0 0.8
Vn inn 0 0.8
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp

* ---- the frozen comparator: CK high, X Y OA OB held (values set below)
Vdh vddh 0 {vdd}
Vph inph 0 0.8
Vnh innh 0 DC 0.8 AC 1
Xh vddh 0 inph innh vddh trigh belowh cmp
* held nodes by their flattened names (instance.node): no edit of the block
Vhx xh.x 0 {vdd}
Vhy xh.y 0 {vdd}
Vhoa xh.oa 0 {vdd}
Vhob xh.ob 0 {vdd}
* 1 kohm transimpedance on i(X) - i(Y): out in V is the gm in mS
Hout out 0 POLY(2) Vhx Vhy 0 1k -1k

* ---- resistor check: two 10 kohm from an ideal source; v(rc) noise is
* ---- sqrt(4 k T 5 kohm); Btk reads the run's temperature
Vrc rca 0 DC 0 AC 1
Rc1 rca rc 10k
Rc2 rc 0 10k
Btk tk 0 V=temper

.csparam vh={vdd/2}

.control
set num_threads=1
let flo = 1e3

* ================= 1: the integration window, at the tie =================
* EN's flip-flop passes EN at CLK's first fall, so CK first rises near 3 ns
save v(ck) v(xc.x) v(xc.oa) v(xc.ob) @m.xc.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 2p 3.6n 0 2p
let tck = -1
meas tran tck when v(ck)=$&vh rise=1 > /dev/null
if tck < 0
  echo "cmp_noise: no CK edge"
  quit 1
end
let tck2 = tck + 0.4e-9
let tpk = -1
meas tran tpk max_at v(xc.x) from=$&tck to=$&tck2 > /dev/null
let von = v(xc.ob) - v(xc.x) - @m.xc.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
let tend = -1
meas tran tend when von=0 rise=1 from=$&tpk > /dev/null
if (tpk < tck) | (tend <= tpk)
  echo "cmp_noise: no integration window found"
  quit 1
end
let tint = tend - tpk
let tmid = tpk + tint/2
meas tran vxm find v(xc.x) at=$&tmid > /dev/null
meas tran voam find v(xc.oa) at=$&tmid > /dev/null
let nbw = 1/(2*tint)
let noise_tint_ps = tint*1e12
let noise_bw_ghz = nbw*1e-9
let noise_vx_mv = vxm*1000
echo "noise_tint_ps = $&noise_tint_ps"
echo "noise_bw_ghz = $&noise_bw_ghz"
echo "noise_vx_mv = $&noise_vx_mv"
* kept as strings: each analysis opens a new plot, and vectors stay in the old
set nbw_s = "$&nbw"

* ================= 2: the frozen comparator ===============================
alter vhx dc = $&vxm
alter vhy dc = $&vxm
alter vhoa dc = $&voam
alter vhob dc = $&voam
delete all
save all
op
let tkel = v(tk) + 273.15
set tkel_s = "$&tkel"
ac lin 1 1meg 1meg
let noise_gm_ms = -1
let noise_gm_ms = mag(v(out))
echo "noise_gm_ms = $&noise_gm_ms"
if noise_gm_ms <= 0
  echo "cmp_noise: no gain from INN to the held nodes"
  quit 1
end
set gm_s = "$&noise_gm_ms"

* ---- the comparator's noise, 1 kHz to the noise bandwidth, 20 points a
* ---- decade, each device's part kept (the last argument); noise1 holds
* ---- the densities, noise2 the totals
noise v(out) vnh dec 20 $&flo $nbw_s 1
set devs = ( xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm1s.msky130_fd_pr__nfet_01v8_lvt xm2s.msky130_fd_pr__nfet_01v8_lvt xms1.msky130_fd_pr__nfet_01v8 xms2.msky130_fd_pr__nfet_01v8 xm3.msky130_fd_pr__nfet_01v8_lvt xm4.msky130_fd_pr__nfet_01v8_lvt xmt.msky130_fd_pr__nfet_01v8 xmpx.msky130_fd_pr__pfet_01v8 xmpy.msky130_fd_pr__pfet_01v8 )
setplot noise1
* each device's density finite and not negative at every frequency
let nf = length(frequency)
let bad = 0
foreach d $devs
  let nok = -1
  let sd = -1
  let sd = onoise.m.xh.$d
  let nok = mean((sd ge 0) * (sd lt 1))*nf
  if nok < nf - 0.5
    echo "cmp_noise: device $d has a negative or undefined noise density"
    let bad = bad + 1
  end
end
let sd = 0
let sd = (onoise.m.xh.xm1.msky130_fd_pr__nfet_01v8_lvt gt 0) * (onoise.m.xh.xm2.msky130_fd_pr__nfet_01v8_lvt gt 0)
let nok = -1
let nok = mean(sd)*nf
if nok < nf - 0.5
  echo "cmp_noise: the input pair makes no noise"
  let bad = bad + 1
end
set bad_s = "$&bad"
* the devices' totals add up to the whole: no other part reaches the output
setplot noise2
let bad = $bad_s
let ss = 0
foreach d $devs
  let dt = -1
  let dt = onoise_total.m.xh.$d
  if (dt >= 0) & (dt < 1)
    let ss = ss + dt^2
  else
    echo "cmp_noise: device $d has a negative or undefined total noise"
    let bad = bad + 1
  end
end
let onz = -1
let onz = onoise_total
if (onz > 0) & (onz < 1)
  if abs(ss/onz^2 - 1) > 0.01
    echo "cmp_noise: the devices' noise does not add up to the total"
    let bad = bad + 1
  end
else
  echo "cmp_noise: the total output noise is undefined"
  let bad = bad + 1
end
set bad_s = "$&bad"
set onz_s = "$&onz"

* ---- resistor check: white, so its density is the total over 1 MHz
* ---- divided by 1 kHz (the root of the band)
noise v(rc) vrc lin 2 1meg 2meg
let rc_nv = -1
let rc_nv = onoise_total/1e3
let res_noise_err_pct = 100
let rc_ref = sqrt(4*1.380649e-23*$tkel_s*5e3)
let res_noise_err_pct = 100*(rc_nv/rc_ref - 1)
echo "res_noise_err_pct = $&res_noise_err_pct"
if abs(res_noise_err_pct) > 1
  echo "cmp_noise: resistor noise is not 4kTR"
  let bad = $bad_s + 1
  set bad_s = "$&bad"
end
if $bad_s > 0
  quit 1
end

* input-referred by the low-frequency gain (the output is the pair's
* current; the input's coupling through Cgd at GHz is not gain)
let noise_est_uv_rms = $onz_s/$gm_s*1e6
echo "noise_est_uv_rms = $&noise_est_uv_rms"
.endc
.end
