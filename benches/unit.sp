dogtrot unit: one unit toggling at 31.25 MHz
* Probes only the unit's pins and its nets G1..G4, CT and CB, so that it runs
* on the extracted unit as on the schematic. S2's and S4's drain-junction
* current on CB (cb_jct_*) is no longer printed: it needed device probes, and
* was a one-time design check, closed on the schematic (2.5 nA peak and
* 0.0025 fC a toggle at ff_hot; docs/design.md, "Bottom plate below VSS").

.include spice/gdrv.sp
.include spice/sc_cell.sp
.include spice/unit.sp

.param vo = 0.80

* VIN: {vdd} behind 1 ohm onto 1 nF; Vmi measures the unit's VIN current
VVIN vinsrc 0 {vdd}
RVIN vinsrc vin 1
CVIN vin 0 1n
Vmi vin vinu 0

* VDDC for the PH buffer (the interleaver's rail), same convention
VVDDC vddcsrc 0 {vdd}
RVDDC vddcsrc vddc 1
CVDDC vddc 0 1n

* VOUT: 200 pF, held at 0.80 V through 0.2 ohm; Vmo measures the unit's
* VOUT current (positive into VOUT)
VVO vosrc 0 {vo}
RVO vosrc vout 0.2
CVO vout 0 200p
Vmo voutu vout 0

* PH: pulse with 100 ps edges through the kit's buf_1 (the flip-flop's
* output stage stands in); rises at 8 + 32k ns, falls 16 ns later
VPHS phs 0 PULSE(0 {vdd} 8n 100p 100p 15.9n 32n)
XPHB phs 0 0 vddc vddc ph sky130_fd_sc_hd__buf_1

* RUN: low until 98 ns (phase B held while PH toggles), then high; the
* measured cycle is the fourth after it (B to A at 200 ns, A to B at 216 ns)
VRUN runsrc 0 PWL(0 0 98n 0 98.2n {vdd})
RRUN runsrc run 1k

XU vinu voutu 0 ph run unit

* threshold replicas (bench only): diode-connected 1/0.15 um at 0.1 uA x W/L,
* each at its switch's source and body: VT1 = VIN - |Vtp|, VT2 = VOUT + Vtn
* (lvt, body VSS), VT3 = VOUT + Vtn (lvt, body VOUT), VT4 = Vtn
IR1 vt1 0 0.667u
XR1 vt1 vt1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IR2 vin vt2 0.667u
XR2 vt2 vt2 vout 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IR3 vin vt3 0.667u
XR3 vt3 vt3 vout vout sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IR4 vin vt4 0.667u
XR4 vt4 vt4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option reltol=1e-4

.control
set num_threads=1
save v(ph) v(run) v(vinu) v(voutu) v(xu.g1) v(xu.g2) v(xu.g3) v(xu.g4)
+ v(xu.ct) v(xu.cb) i(vmo) i(vmi) v(vt1) v(vt2) v(vt3) v(vt4)
tran 5p 233n 0 10p

* ---- measurement cycle
let tba = 200n
let tab = 216n
let tend = 232n

* ---- RUN low: phase B held while PH toggles (2 to 97 ns, three PH edges)
meas tran g1min min v(xu.g1) from=2n to=97n
meas tran g2max max v(xu.g2) from=2n to=97n
meas tran g3min min v(xu.g3) from=2n to=97n
meas tran g4min min v(xu.g4) from=2n to=97n
meas tran vinlow min v(vinu) from=2n to=97n
meas tran phmax max v(ph) from=2n to=97n
let run_low_ok = 0
if (g1min > vinlow - 0.05) & (g2max < 0.05) & (g3min > vinlow - 0.05) & (g4min > vinlow - 0.05) & (phmax > 0.9*vinlow)
  let run_low_ok = 1
end

* ---- switch thresholds (gate crossing levels)
let d1 = v(xu.g1) - v(vt1)
let d2 = v(xu.g2) - v(vt2)
let d3 = v(xu.g3) - v(vt3)
let d4 = v(xu.g4) - v(vt4)
let dph = v(ph) - 0.5*v(vinu)

* B->A at tba: S3, S4 off (G3, G4 fall), then S1, S2 on (G1 falls, G2 rises)
meas tran tph_ba when dph=0 rise=1 td=199n
meas tran t3off when d3=0 fall=1 td=199n
meas tran t4off when d4=0 fall=1 td=199n
meas tran t1on when d1=0 fall=1 td=199n
meas tran t2on when d2=0 rise=1 td=199n
* A->B at tab: S1, S2 off (G1 rises, G2 falls), then S3, S4 on
meas tran tph_ab when dph=0 fall=1 td=215n
meas tran t1off when d1=0 rise=1 td=215n
meas tran t2off when d2=0 fall=1 td=215n
meas tran t3on when d3=0 rise=1 td=215n
meas tran t4on when d4=0 rise=1 td=215n

let last_off_ba = t3off
if t4off > last_off_ba
  let last_off_ba = t4off
end
let first_on_ba = t1on
if t2on < first_on_ba
  let first_on_ba = t2on
end
let last_off_ab = t1off
if t2off > last_off_ab
  let last_off_ab = t2off
end
let first_on_ab = t3on
if t4on < first_on_ab
  let first_on_ab = t4on
end
let dead_ba_ps = (first_on_ba - last_off_ba)*1e12
let dead_ab_ps = (first_on_ab - last_off_ab)*1e12
let tdrv_ba_ns = (first_on_ba - tph_ba)*1e9
let tdrv_ab_ns = (first_on_ab - tph_ab)*1e9
let tdrv_ns = tdrv_ba_ns
if tdrv_ab_ns > tdrv_ns
  let tdrv_ns = tdrv_ab_ns
end

* ---- on-resistance: integral Vds / integral I, 2 to 5 ns into each phase
let vds1 = v(vinu) - v(xu.ct)
let vds2 = v(xu.cb) - v(voutu)
let vds3 = v(xu.ct) - v(voutu)
let vds4 = 0 - v(xu.cb)
let iout = i(vmo)
meas tran qa_w integ iout from=202n to=205n
meas tran qb_w integ iout from=218n to=221n
meas tran v1_w integ vds1 from=202n to=205n
meas tran v2_w integ vds2 from=202n to=205n
meas tran v3_w integ vds3 from=218n to=221n
meas tran v4_w integ vds4 from=218n to=221n
let ron_s1_ohm = v1_w/qa_w
let ron_s2_ohm = v2_w/qa_w
let ron_s3_ohm = v3_w/qb_w
let ron_s4_ohm = v4_w/qb_w

* ---- packet charge per toggle
meas tran qa integ iout from=200n to=216n
meas tran qb integ iout from=216n to=232n
let q_pc = (qa + qb)/2*1e12


* ---- output resistance from the packet's settling
meas tran ia1 find iout at=202n
meas tran ia2 find iout at=205n
meas tran ib1 find iout at=218n
meas tran ib2 find iout at=221n
let tau_a = 3n/ln(ia1/ia2)
let tau_b = 3n/ln(ib1/ib2)
meas tran vc_a find v(xu.ct) at=215.9n
meas tran vb_a find v(xu.cb) at=215.9n
meas tran vc_b find v(xu.ct) at=231.9n
meas tran vb_b find v(xu.cb) at=231.9n
let dvcap = (vc_a - vb_a) - (vc_b - vb_b)
let cu_pf = qb/dvcap*1e12

* ---- driver energy per toggle: VIN's energy into the unit over the cycle
* less S1's, from unit-level nets and the bench's sources only (no device
* probe, so that it holds on the extracted unit). S1's charge in the cycle
* is, by charge balance at CT, what leaves CT through S3 in phase B (qb)
* plus the growth of the flying cap's charge over the cycle (Cu times the
* change of CT - CB between the ends of the two phase-B windows); it thus
* includes the charge that S1 carries for CT's and CB's swings on their
* capacitance to ground, and nothing of the driver. S1's energy is that
* charge at VIN as weighted by the unit's VIN current in phase A.
meas tran vc_0 find v(xu.ct) at=199.9n
meas tran vb_0 find v(xu.cb) at=199.9n
let qs1 = qb + cu_pf*1e-12*((vc_b - vb_b) - (vc_0 - vb_0))
let pin = v(vinu)*i(vmi)
meas tran ein integ pin from=200n to=232n
meas tran ein_a integ pin from=200n to=216n
meas tran qin_a integ i(vmi) from=200n to=216n
let edrv = ein - ein_a/qin_a*qs1
let egate_pj = edrv/2*1e12
let rout_a_ohm = tau_a/(cu_pf*1e-12)
let rout_b_ohm = tau_b/(cu_pf*1e-12)
let rout_ohm = (rout_a_ohm + rout_b_ohm)/2
meas tran ct_max_v max v(xu.ct) from=200n to=232n
meas tran cb_min_v min v(xu.cb) from=200n to=232n
meas tran vinavg avg v(vinu) from=200n to=232n
meas tran voutavg avg v(voutu) from=200n to=232n
meas tran vt1v avg v(vt1) from=200n to=232n
meas tran vt2v avg v(vt2) from=200n to=232n
meas tran vt3v avg v(vt3) from=200n to=232n
meas tran vt4v avg v(vt4) from=200n to=232n

echo "ron_s1_ohm = $&ron_s1_ohm"
echo "ron_s2_ohm = $&ron_s2_ohm"
echo "ron_s3_ohm = $&ron_s3_ohm"
echo "ron_s4_ohm = $&ron_s4_ohm"
echo "egate_pj = $&egate_pj"
echo "q_pc = $&q_pc"
echo "dead_ab_ps = $&dead_ab_ps"
echo "dead_ba_ps = $&dead_ba_ps"
echo "tdrv_ns = $&tdrv_ns"
echo "tdrv_ab_ns = $&tdrv_ab_ns"
echo "tdrv_ba_ns = $&tdrv_ba_ns"
echo "rout_ohm = $&rout_ohm"
echo "rout_a_ohm = $&rout_a_ohm"
echo "rout_b_ohm = $&rout_b_ohm"
echo "cu_pf = $&cu_pf"
echo "run_low_ok = $&run_low_ok"
echo "ct_max_v = $&ct_max_v"
echo "cb_min_v = $&cb_min_v"
echo "info: vin $&vinavg vout $&voutavg vt1 $&vt1v vt2 $&vt2v vt3 $&vt3v vt4 $&vt4v qs1 $&qs1 qa $&qa qb $&qb"
echo "info: t3off $&t3off t4off $&t4off t1on $&t1on t2on $&t2on tph_ba $&tph_ba"
echo "info: t1off $&t1off t2off $&t2off t3on $&t3on t4on $&t4on tph_ab $&tph_ab"
.endc
.end
