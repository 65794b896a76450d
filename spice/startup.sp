* startup: PMOS precharge of VOUT with an inverter-threshold release and a latch.
*
* While EN is high and RUN is low, MPpre charges VOUT (200 pF, the eight flying
* caps held across VOUT in phase B, and the load) from VIN. A ratioed inverter
* on VIN senses VOUT (weak long PMOS, strong LVT NMOS) and trips at about
* 0.46 V; its output sets a NOR latch, and RUN = EN and the latch. RUN turns
* MPpre off and starts the converter. The latch holds whatever VOUT does
* afterwards (ripple, a droop, a fall to 0.3 V); only EN low clears it (reset
* dominant), and RUN falls with EN at once.
*
* Static current: once RUN is high, MPh (gate RUN) cuts the sensing inverter's
* supply and MNr holds DETB low, so no gate sits at mid-rail; what remains is
* leakage (istatic_ua in benches/startup_block.sp).
*
* Nets: DETB  sensing output, high while VOUT is below the threshold
*       DET   its inverse, the latch's set
*       ENB   EN inverted, the latch's reset
*       Q, QB the latch
*       RUNB  NAND(EN, Q); RUN its inverse
*       PG    MPpre's gate = NAND(EN, RUNB): low only while EN and not RUN
*
* Geometry: single finger ad = as = W x 0.29, pd = ps = 2 (W + 0.29);
* nf fingers: drain int((nf+1)/2), source int((nf+2)/2) diffusions of W/nf x 0.29.
.subckt startup VIN VSS VOUT EN RUN

* --- precharge ----------------------------------------------------------------
* 4 mA at ss_cold (1.71 V, 0 C) with VOUT up to the trip: 430 pF to 0.6 V in
* <= 150 ns with 1 mA of load needs >= 2.7 mA; 8 fingers of 4 um
XMPpre VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* --- VOUT sensing: ratioed NOR(VOUT, RUN) on VIN --------------------------------
* header: cuts the sensing current once RUN is high; 3 um, wide against the
* 4 um long pull-up so that it does not move the threshold
XMPh  nh RUN VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak pull-up, L = 4 um: with the LVT pull-down below, sets the trip at
* 0.46 V tt (0.43 ff_hot, 0.48 ss_cold: the LVT device sits near its zero-TC
* bias); 1.26 um (3 x minimum) for some 10 uA, so DETB falls within a few ns
* of the trip while VOUT rises 10 mV/ns
XMPs  DETB VOUT nh VIN sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1
* strong pull-down on VOUT, LVT, L = 1 um (long for matching and a steady
* threshold; sigma 1.7 mV at tt); W = 9 um, 7 x the pull-up, sets the ratio
XMNs  DETB VOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=1 nf=2 ad=1.305 as=2.61 pd=10.58 ps=21.16
* holds DETB low while RUN is high (header off); minimum size
XMNr  DETB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Power-up: the 4 um pull-up is too weak to lift DETB when VIN ramps with EN
* tied high, and DETB low would set the latch; Cdetb (about 13 fF, 6 um2 of
* MIM, against the node's own 5 to 8 fF) carries DETB up with VIN. No larger:
* it slows DETB's fall at the trip (VOUT at release rises with it).
XCdetb VIN DETB sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* DET = not DETB: restores the slow sensing edge; minimum inverter
XMPd  DET DETB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNd  DET DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ENB = not EN: the latch's reset; minimum inverter
XMPe  ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNe  ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- NOR latch: Q = NOR(ENB, QB), QB = NOR(DET, Q); reset dominant ------------------
* Power-up: when VIN ramps with EN already high, ENB is low and the latch is a
* bare cross-coupled pair. Cq holds Q at VSS and Cqb carries QB up with VIN, so
* it comes up reset and RUN waits for the sensing (rail ramps up to a few
* 100 ns; EN low clears it in any case). The pair is also skewed the same way:
* QB's pull-up 2 x Q's, Q's pull-down by QB 2 x minimum.
* about 33 fF each (16 um2 of MIM), several times the nodes' own
XCq  Q   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCqb VIN QB  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMPq1 nq1 ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPq2 Q   QB  nq1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNq1 Q   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNq2 Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPb1 nb1 DET VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPb2 QB  Q   nb1 VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNb1 QB  DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNb2 QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- RUNB = NAND(EN, Q) ------------------------------------------------------------
* series NMOS at 2 x minimum; drives the RUN inverter and the PG NAND
XMPr1 RUNB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPr2 RUNB Q  VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNr1 RUNB EN nr1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNr2 nr1  Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* --- RUN = not RUNB: drives eight gate drivers' RUN and the interleaver's run ------
* (about 50 fF with the wire): 3 um / 1.5 um gives edges of about 100 ps at tt
XMPo  RUN RUNB VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNo  RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* --- PG = NAND(EN, RUNB): drives MPpre's gate (about 60 fF) --------------------------
* 2 um PMOS pull PG up (turn-off) fast; 2 um series NMOS for a turn-on of a few 100 ps
XMPg1 PG EN   VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPg2 PG RUNB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNg1 PG EN   ng1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNg2 ng1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- estimated wire loads (estimates, until the block is drawn) -----------------
Cw_pg   PG   VSS 5f
Cw_detb DETB VSS 1f
Cw_q    Q    VSS 1f
Cw_qb   QB   VSS 1f
Cw_runb RUNB VSS 2f
.ends startup
