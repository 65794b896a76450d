* gdrv: break-before-make gate driver of one unit

.subckt gdrv VIN VOUT VSS PH RUN G1 G2 G3 G4

* ---- NP = NAND(PH, RUN): RUN low forces phase B. PH sees ~21 fF, a light
* ---- load for the sky130_fd_sc_hd flip-flop. NP drives ~28 um of gates.
* 6 um PMOS, 8 um series NMOS: NP heads both the turn-off and the turn-on
* paths, so its edge is kept near 50 ps at tt
XNPP1 NP PH VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XNPP2 NP RUN VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XNPN1 NP PH NPX VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNPN2 NPX RUN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- BRN = NAND3(NP, G1D, G2S): B request, low active.
* PMOS(NP) 6 um: ends phase B fast (BRN drives both B finals, ~55 fF with
* the G3 pull-down and 18 fF of its own drawn wiring)
XBRP1 BRN NP VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* PMOS(G1D) 4 um: G1D is G1 through two inverters (below)
XBRP2 BRN G1D VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS(G2S) 1 um: small, G2S is not the input that ends B
XBRP3 BRN G2S VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pull-down, 6 um each (~2 um effective) to turn B on; G1D's at the
* output. 8 um each gained 13 ps of A-to-B dead time at ss_cold for 0.03 pJ
* a toggle: not worth it
XBRN1 BRN G1D BRX1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XBRN2 BRX1 G2S BRX2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XBRN3 BRX2 NP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* ---- G4 = not BRN: S4 (22.5 um, ~43 fF with its strap)
* 5 um PMOS turns S4 on; 3 um NMOS turns it off
XG4P G4 BRN VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XG4N G4 BRN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- G3 = not BRN, on VIN..VOUT: S3 (60 um lvt, ~105 fF)
* PMOS from VIN: 7 um lifts S3's gate (60 um) past VOUT + Vt; it turns S3
* on after S4 (G4's stage is faster), so it sets no dead time
XG3P G3 BRN VIN VIN sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
* NMOS to VOUT: only VIN - VOUT (0.91 V at ss_cold) of drive, so low-Vt in
* S3's deep-n-well p-well (body VOUT, no body effect), wide to take G3
* below VOUT + Vt quickly. BRN at VSS leaves Vgs = -VOUT: off. G3's charge
* returns to VOUT through it.
* 16 um (4 um fingers, the height of its slot): the drawn G3 carries 26 fF
* of wiring, and G3 must fall past the G3S sensor's 1.26 V (ss_cold) quickly
* to hold the B-to-A dead time at 400 ps at ss_cold; no wider, since its gate
* is on BRN, which switches at every firing
XG3N G3 BRN VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- G4S = not G4, skewed low (2 um PMOS, 4 um NMOS, threshold ~0.7 V,
* ---- close to S4's own Vt of 0.56 to 0.69 V: same kind, source VSS); the
* ---- ARN and G2 stages after it make the rest of the dead time
XG4SP G4S G4 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4SN G4S G4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- G3S: high when NP is low and S3 is off. Series PMOS(NP), PMOS(G3): the
* ---- latter from VIN conducts once G3 < VIN - |Vtp|. No pull-down on G3 (an
* ---- NMOS on a VOUT-low input would leak VOUT to VSS): G3S just holds low
* ---- for the dead time while NP is low and G3 still high.
* The G3 sensor is low-Vt (L = 0.35 um, the kit's minimum for it): a regular
* pfet (|Vtp| 0.78 V at ss_cold) has only ~0.13 V of overdrive with G3 at
* VOUT and made the B-to-A dead time 660 to 940 ps at ss_cold. The low-Vt one
* conducts below 1.26 V at ss_cold (S3 is off below 1.44 V) but already
* below 1.5 V at tt and 1.8 V at ff_hot, before S3 is off: there the G4S and
* ARN stages after it hold the dead time (>= 164 ps measured at ff_hot).
* G3SP2 24 um: it sets how fast G3S rises once G3 is low, with only VIN - G3
* of drive (~30 fF on G3S, 11 fF of it wiring); at 12 um the B-to-A dead
* time was 428 ps at ss_cold drawn. G3SP1, on NP with full drive, 12 um.
XG3SP1 G3SX NP VIN VIN sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XG3SP2 G3S G3 G3SX VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* NMOS(NP) 4 um ends phase A at once (it starts S2's turn-off)
XG3SN G3S NP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- ARN = NAND(G3S, G4S): A request, low active; drives G2's final and A1
* ---- (~70 fF with 14 fF of wiring); 10 um series pull-down
XARP1 ARN G3S VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XARP2 ARN G4S VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XARN1 ARN G3S ARX VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XARN2 ARX G4S VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- G2 = not ARN: S2 (96 um lvt, ~170 fF with its strap)
* 28 um PMOS lifts S2's gate past VOUT + Vt (1.52 V of 1.71 at ss_cold, into
* 32 fF of wiring beside the gate: 16 um took 134 ps); 10 um NMOS turns S2 off fast,
* as S2's turn-off heads the A-to-B path
XG2P G2 ARN VIN VIN sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XG2N G2 ARN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---- A1 = NOR(NP, ARN), G1 = not A1: S1 (84 um pfet, ~150 fF with its strap).
* ---- NP enters here directly so that S1, whose turn-off needs G1 to swing
* ---- past VIN - |Vtp|, starts to turn off two stages earlier.
* series PMOS 4 um each, NMOS 2 um: A1 drives the 18.2 um final
XA1P1 A1X NP VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1P2 A1 ARN A1X VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1N1 A1 NP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1N2 A1 ARN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.2 um NMOS pulls S1's gate down (S1 on; S2 turns on first, so it sets no
* dead time); 14 um PMOS turns S1 (84 um) off. Every um here is charged at
* every firing, and at 1.71 V the units fire about 440 times a microsecond
XG1P G1 A1 VIN VIN sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
XG1N G1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56

* ---- G1D = G1 through two inverters, 2.8/1.4 um (threshold near mid-rail,
* ---- about where S1 turns off: VIN - |Vtp| = 0.93 to 1.47 V over the
* ---- corners); the pair adds two stages to the A-to-B dead time so that it
* ---- holds 100 ps at ff_hot; 2.8/1.4 um drive G1D's 8 fF of wiring.
XG1SP G1S G1 VIN VIN sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG1SN G1S G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1DP G1D G1S VIN VIN sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG1DN G1D G1S VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* ---- G2S = not G2 for the B request. 2.8 um / 0.7 um (4:1) puts its
* ---- threshold near 1.0 V, below S2's VOUT + Vt (1.3 to 1.5 V over the
* ---- corners), so S2 is off before B may start, with no more delay than
* ---- needed, into G2S's 6 fF of wiring.
XG2SP G2S G2 VIN VIN sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2SN G2S G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ---- Wire loads: none here. The unit is drawn (layout/unit.py); its
* ---- extracted netlist carries the gate nets' wiring (docs/design.md, "Layout").

.ends gdrv
