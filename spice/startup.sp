* startup: precharge, trip detector, supply-good, trip latch and started latch
*
* RUN means "the units may hold or follow PH": low while the supply is not
* good, from power-up until the first trip, and while a precharge runs; it does
* not fall with EN. EN low stops CK (clktree), so with RUN high nothing
* toggles and every unit keeps its phase: no packet is dumped (R4-4). EN low
* also clears the trip latch and switches the detector's footers off (R4-3).
*   E   = EN and PGOOD                 (ENQ; ENQB its inverse)
*   ED  = E, its rise delayed by td     (its fall immediate)
*   FT  = E and not Q                   detector footers on
*   Q   = trip latch: set by DET while ED, cleared while not ED
*   QB  = not Q and not DET             (the latch's other side)
*   PG  = not (ED and QB)               precharge on while low
*   S   = started latch: set by Q, cleared while PB (supply not good)
*   RUN = S and PG
* EN rising again with VOUT above the trip: DET rises within td of E, so QB
* is low before ED rises, PG never falls and RUN stays high. EN rising with
* VOUT below the trip: ED rises with QB high, PG falls (precharge on) and
* RUN falls (units held in phase B, interleaver reset) until DET.
.subckt startup VIN VSS VOUT EN RUN

* --- precharge: on while ED and not tripped (PG low) ---------------------------
* 4 mA at ss_cold (1.71 V, 0 C) with VOUT up to the trip: 456 pF to 0.6 V in
* <= 150 ns with 1 mA of load needs >= 2.7 mA; 8 fingers of 4 um
XMPpre VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* --- trip detector: DET0 high once Id(VOUT) > Ir(VOUT) ----------------------------
* MNd and MNr1..4 are one LVT device, MNr four of it over RR: the currents
* cross where Ir RR = n Vt ln 4, about 5 uA each (tt), so the trip is MNd's
* Vgs at that current, not a share of VIN; W/L = 10 puts it in moderate
* inversion, where its Vgs drifts less with temperature than in weak.
* Separate instances, L = 1, two fingers each
* mirror, Id into DET0: LVT for headroom (works from about 0.9 V of VIN);
* starved below that, it leaves DET0 low (not tripped)
XMPm1 nd nd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPm2 DET0 nd VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNd  nd VOUT nfd VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNr1 DET0 VOUT ns VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNr2 DET0 VOUT ns VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNr3 DET0 VOUT ns VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNr4 DET0 VOUT ns VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* RR about 9.5 kOhm of high-resistance poly (325 ohm/sq, 28 x 1 um and a head)
XRR   ns nfr VSS sky130_fd_pr__res_high_po w=1 l=28
* footers: on while FT = E and not Q, i.e. from EN rising until the trip
* latch sets; off while EN is low (R4-3: on whenever RUN was low, they drew
* 150 uA from VIN with EN low and VOUT held at 0.80 V by the domain) and once
* tripped. ED waits td for the detector (below). In the sources, not a
* header, so that nd rests high and the mirror cannot kick DET0 up at
* turn-on; 8 um, about 1 mV at 5 uA
XMNf1 nfd FT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMNf2 nfr FT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* sink of about 65 nA (tt), a copy of the g bias below: holds DET0 low with
* VOUT near 0 V, where the pair carries only leakage and MPm2's would win;
* 1.3% of a branch's current at the trip (under 1 mV)
XMNl  DET0 g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hold DET0 low while the detector is off (FTB high) and while the supply is
* not good (PB high), so that DET is low when the footers turn on; minimum size
XMNz  DET0 FTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNy  DET0 PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* DET = DET0 through two minimum inverters (restore the slow edge)
XMPd1 DETB DET0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNd1 DETB DET0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPd2 DET DETB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNd2 DET DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- supply good: PG0 rises once VIN > Vgs(MNk) + Vsg(MPs) -------------------------
* 1.37 V tt, 1.51 V ss_cold, 0.99 V ff_hot; always on, 1.2 uA at 1.8 V (tt).
* Below that the sense PMOS (|Vt| about 0.8 V) loses to the pull-down, whose
* gate is the whole of VIN: PG0 stays low down to 0.1 V of VIN
* g: LVT diode on four 0.42/8 PMOS in series, gate VSS (0.34 uA at 1.8 V, tt)
XMPk1 nk1 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPk2 nk2 VSS nk1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPk3 nk3 VSS nk2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPk4 g   VSS nk3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNk  g g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense: Vsg = VIN - g; 16 um so that it takes the pull-down's current
* within some 100 mV of its threshold
XMPs  PG0 g VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
* hysteresis: 4 um more sense once good (PB low); falls 20 to 35 mV lower
XMPh1 nh1 PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPh2 PG0 g nh1 VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-down: eight 0.42/8 in series, gate VIN (0.9 uA at 1.89 V)
XMNw1 PG0 VIN nw1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNw2 nw1 VIN nw2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNw3 nw2 VIN nw3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNw4 nw3 VIN nw4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNw5 nw4 VIN nw5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNw6 nw5 VIN nw6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNw7 nw6 VIN nw7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNw8 nw7 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds PG0 low against its junctions' coupling to VIN while VIN ramps
* and the pull-down is still weak (below 0.6 V); about 130 fF, 64 um2 of MIM
XCpg0 PG0 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* PB = not PG0, PGOOD = not PB; minimum inverters
XMPp1 PB PG0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNp1 PB PG0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPp2 PGOOD PB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNp2 PGOOD PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- ENQB = NAND(EN, PGOOD): into ED and FT; ENQ (E) its inverse, into D1; minimum
XMPe1 ENQB EN    VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPe2 ENQB PGOOD VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNe1 ENQB EN    ne1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNe2 ne1  PGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPe3 ENQ ENQB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNe3 ENQ ENQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- ED: E with its rise delayed by td, its fall immediate ----------------------
* D1 = not E, with a strong pull-up (D1 rises, ED falls, within a gate of E
* falling, so a short EN low pulse cannot leave D1 low) and a weak pull-down
* into Cd: td is the time D1 takes to fall to the NOR's threshold. The
* detector needs ED to wait until it decides with VOUT near 0.80 V
* (startup_block prints both, detect_ns and td_ns, at each corner).
XMPt1 D1 ENQ VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNt1 D1 ENQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCd   D1 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* ED = NOR(ENQB, D1) = E and not D1: falls with ENQB, rises once D1 is low
XMPu1 nu1 ENQB VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPu2 ED  D1   nu1 VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNu1 ED  ENQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNu2 ED  D1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* EDB = not ED: the trip latch's reset, one gate after ED, so that Q falls
* two gates and QB rises three gates after ED falls (PG cannot dip)
XMPv1 EDB ED VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNv1 EDB ED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- trip latch: Q = NOR(EDB, QB), QB = NOR(DET, Q); reset dominant -------------
* Cq holds Q at VSS and Cqb carries QB up with VIN below about 0.35 V, where
* no gate works yet; about 33 fF each (16 um2 of MIM)
XCq  Q   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCqb VIN QB  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMPq1 nq1 EDB  VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPq2 Q   QB   nq1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNq1 Q   EDB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNq2 Q   QB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPb1 nb1 DET VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPb2 QB   Q   nb1 VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNb1 QB  DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNb2 QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- FT = NOR(ENQB, Q): the footers (16 um of gate, ~30 fF); FTB = not FT ------
* ENQB rises before Q falls when EN falls, so FT stays low through it
XMPf1 nf1 ENQB VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPf2 FT  Q    nf1 VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNf3 FT  ENQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNf4 FT  Q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPf5 FTB FT VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNf5 FTB FT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- PG = NAND(ED, QB): MPpre's gate (about 60 fF) --------------------------------
* 2 um PMOS pull PG up (turn-off) fast; 2 um series NMOS for a turn-on of a few 100 ps
XMPg1 PG ED  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPg2 PG QB  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNg1 PG ED  ng1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNg2 ng1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- started latch: S = NOR(PB, SB), SB = NOR(Q, S); reset dominant -------------
* Set by the first trip, cleared only while the supply is not good: from
* power-up RUN stays low (interleaver in reset, units in phase B, empty caps:
* DR-5) until the first start-up trips. Cs and Csb hold it reset below about
* 0.35 V of VIN, as Cq and Cqb do the trip latch; minimum gates
XCs  S   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCsb VIN SB  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMPs1 ns1 PB  VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPs2 S   SB  ns1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNs1 S   PB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNs2 S   SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPs3 ns3 Q   VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPs4 SB  S   ns3 VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNs3 SB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNs4 SB  S   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- RUNB = NAND(S, PG) -------------------------------------------------------------
* series NMOS at 2 x minimum; drives the RUN inverter
XMPn1 RUNB S  VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPn2 RUNB PG VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNn1 RUNB S  nr1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNn2 nr1  PG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* --- RUN = not RUNB: drives eight gate drivers' RUN and the interleaver's run ------
* (about 50 fF with the wire): 3 um / 1.5 um gives edges of about 100 ps at tt
XMPo  RUN RUNB VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNo  RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends startup
