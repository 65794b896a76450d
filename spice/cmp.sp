* cmp: StrongARM comparator with one TRIG pulse a decision

.subckt cmp VDDC VSS INP INN CK TRIG BELOW

* ---- StrongARM core -------------------------------------------------------
* Input pair: separate instances (independent mismatch draws); LVT, W L =
* 4.9 um2 for offset (Pelgrom, docs/design.md); L = 0.35 for gm per area
* (speed); two fingers halve the drain area on X/Y (speed, kickback).
XM1 X INP T VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16   $ input, INP side; offset-sized with XM1S
XM2 Y INN T VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16   $ input, INN side; matched to XM1
* The last 1 um of each side, on the tail through a switch: HOLDB opens
* the INP side's for the comparison after a lone trip (below, "threshold
* shift"); the INN side's switch is always on, so the two sides match.
XM1S X INP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ INP side's slice: 7% of the side, sets the shift
XM2S Y INN S2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ INN side's slice, matched to XM1S
XMS1 S1 HOLDB T VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ slice switch, off while HOLD; 1 um: little degeneration
XMS2 S2 VDDC T VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ always on, matched to XMS1
* Tail: minimum length for a fast start; 4 um pulls T to ground within the
* CK edge (with the 4 um CK driver and TRIG driver it took the ff_hot delay
* at 1 mV from 0.30 to 0.28 ns).
XMT T CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ tail switch; peak current for 1 mV at 0.3 ns (ff)
* Cross-coupled latch: minimum length for regeneration speed.  LVT NMOS
* start regenerating as soon as X/Y fall; 1.5 um PMOS restore the winning
* output fast, which the HI qualifier waits for.
XM3 OA OB X VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch NMOS, A side; speed
XM4 OB OA Y VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch NMOS, B side; matched to XM3
XM5 OA OB VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch PMOS, A side; restores the winner
XM6 OB OA VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ latch PMOS, B side; matched to XM5
* Precharge: all four nodes to VDDC in the 1 ns low phase; 1 um and
* 0.42 um reset them in well under 0.3 ns and keep the CK load small. OA's
* (OB's) precharge also ends a "below" (SBL falls, TQB rises, TRIG falls):
* at 0.6 um it took 0.32 ns at ss_cold, and TRIG's low time before the next
* TRIG was 0.42 ns against the flops' 0.46 ns minimum at the kit's slow
* Liberty; at 1 um TRIG's low time is 0.58 ns (docs/design-notes.md).
XMPA OA CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ precharge OA; 1 um: SBL and so TRIG clear sooner (TRIG's low time)
XMPB OB CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ precharge OB; matched to XMPA
XMPX X CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ precharge X (no memory of the last decision)
XMPY Y CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ precharge Y

* ---- high-threshold inverters (decision qualifiers) -----------------------
* 0.84 um PMOS against a 0.42 x 0.25 NMOS: the output falls only when the
* input is back above about 1.0 V, i.e. the output that won has recovered.
XMHAP HA OA VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ strong pull-up: high threshold
XMHAN HA OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak long pull-down: high threshold
XMHBP HB OB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ mirror of XMHAP (equal load on OB)
XMHBN HB OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ mirror of XMHAN

* ---- set signals: SBL = NOR(OA, HB), SAB = NOR(OB, HA) ----------------------
* Series PMOS 1.5 um each: SBL rises in about 40 ps (ff) into two NOR
* inputs; the StrongARM output (late input) is nearest the output node.
XMSB1 SBLm HB VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NOR top PMOS (qualifier HB)
XMSB2 SBL OA SBLm VDDC sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NOR PMOS next to output (late input OA)
XMSB3 SBL OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR pull-down, minimum
XMSB4 SBL HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR pull-down, minimum
XMSA1 SABm HA VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ mirror of XMSB1
XMSA2 SAB OB SABm VDDC sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ mirror of XMSB2
XMSA3 SAB OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ mirror of XMSB3
XMSA4 SAB HA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ mirror of XMSB4

* ---- SR latch holding the decision: BELOW = NOR(SAB, BELB), BELB = NOR(SBL, BELOW)
* Minimum NOR2s: BELOW drives one inv_1 and changes at most once a cycle.
XMLB1 BELm1 BELB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS (2x NMOS for series pair)
XMLB2 BELOW SAB BELm1 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMLB3 BELOW SAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ reset by settled "above"
XMLB4 BELOW BELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ cross-coupling, minimum
XMLC1 BELm2 BELOW VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMLC2 BELB SBL BELm2 VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMLC3 BELB SBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ set by settled "below"
XMLC4 BELB BELOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ cross-coupling, minimum

* ---- TRIG reset: RST = NOR(CK, CKD), CKD = CK through two inverters -------
* RST rises after CK falls and falls at once when CK rises, so it never
* fights an early decision.  Minimum inverters: least switched charge and
* least spread over corners (four L = 0.5 inverters took about 1 ns at
* ss_cold and closed RST's window: TRIG stuck high).
XMD1P CKD1 CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ delay stage, minimum
XMD1N CKD1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ delay stage, minimum
XMD2P CKD CKD1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ delay stage, minimum
XMD2N CKD CKD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ delay stage, minimum
XMR1 RSTm CK VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMR2 RST CKD RSTm VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMR3 RST CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ CK rising drops RST at once
XMR4 RST CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NOR2 pull-down, minimum

* ---- TRIG latch: TQB = NOR(SBL, TQ), TQ = NOR(RST, TQB); TRIG = INV(TQB) --
* SBL sets it (TQB falls fast through a 2 um NMOS); RST clears it.
XMTA1 TQBm TQ VDDC VDDC sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ NOR2 PMOS at the rail: TQB's rise into the 10 um driver (TRIG's fall); off the set path
XMTA2 TQB SBL TQBm VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMTA3 TQB SBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ set path: fast fall of TQB (delay)
XMTA4 TQB TQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ hold, minimum
XMTB1 TQm RST VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMTB2 TQ TQB TQm VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ NOR2 PMOS
XMTB3 TQ RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clear by RST; 1 um, as XMTA1 (TRIG's fall)
XMTB4 TQ TQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ cross-coupling
* TRIG driver: straight into the interleaver's 23 flop clock pins (no clock
* tree; 23 x 1.79 fF = 41 fF, the kit's tt Liberty), their route in the
* routed block and 6 fF to it (floorplan): about 60 fF, twice the 30 fF the
* 4 um PMOS was sized for, so 8 um (four fingers) keeps the rise near 40 ps
* at tt; 2 um NMOS so that the fall (untimed, but it sets TRIG's low time
* and the flops' clock slew) is no slower than the rise was at 30 fF.
XMTP TRIG TQB VDDC VDDC sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ drives about 60 fF rising (delay)
XMTN TRIG TQB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ falling edge: low time, clock slew

* ---- threshold shift in a run that follows a light-load trip -------------
* A "below" that follows two or more "above"s (a light-load trip) fires a
* unit whose packet reaches VOUT only after the next CK edge; at light load
* that comparison sees VOUT lower still (0.9 mV a comparison at 0.2 mA) and
* fired a second unit, two packets above VREF (docs/design-notes.md, 85 to
* 88). From that trip's decision until the next "above", HOLDB cuts a 1 um
* slice of the INP side's 14 um input device off the tail, so that "below"
* needs VOUT some mV lower (docs/design.md, "Comparator"): a 2 mA step's
* 9 mV a comparison gives that and a light-load drift does not. A trip
* after a single "above" (1.5 mA at 1.71 V) and a steady input keep the
* plain trip.
*   A1  "the decision before this one was above": a latch, open while SAB
*       is low (A1 = not BELOW), shut through an "above"'s SAB pulse
*   AA  "the last two decisions were above": a latch, open while SAB is
*       high (AA = A1), so each "above" loads it with A1 as held
*   HOLDB = NAND(BELOW, AA): low from a trip after two "above"s to the
*       next "above"
* Both latches are clocked inverters with clocked keepers: no device fights
* another, so they set at every corner (bench cmp_shift). The clocked
* device of each stack sits at its output, and the one that SAB itself
* drives shuts each latch's only change of the moment (A1 rising as SAB
* falls cannot reach AAB; BELOW falling as SAB rises cannot raise A1).
* All minimum: SAB carries six gates and switches only at an "above"; the
* rest switch only at a trip and at the "above" after it.
XMS1P SABB SAB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ SAB inverter, minimum
XMS1N SABB SAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ SAB inverter, minimum
* A1 latch: clocked inverter from BELOW (open while SAB is low)
XMA1 A1PM BELOW VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ data PMOS at the rail
XMA2 A1 SAB A1PM VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ clock PMOS at the output: SAB shuts A1's rise at once
XMA3 A1 SABB A1NM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ clock NMOS at the output
XMA4 A1NM BELOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ data NMOS at the rail
XMA5 A1B A1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ A1 inverter, minimum
XMA6 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ A1 inverter, minimum
XMA7 A1KP A1B VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ A1 keeper (while SAB is high), data PMOS
XMA8 A1 SABB A1KP VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper clock PMOS
XMA9 A1 SAB A1KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper clock NMOS: SAB falling drops the hold at once
XMA10 A1KN A1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper data NMOS
* AA latch: clocked inverter from A1 onto AAB (open while SAB is high)
XMB1 AAPM A1 VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ data PMOS at the rail
XMB2 AAB SABB AAPM VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ clock PMOS at the output
XMB3 AAB SAB AANM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ clock NMOS at the output: SAB falling shuts AAB's fall at once
XMB4 AANM A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ data NMOS at the rail
XMB5 AA AAB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ AAB inverter, minimum
XMB6 AA AAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ AAB inverter, minimum
XMB7 AAKP AA VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ AAB keeper (while SAB is low), data PMOS
XMB8 AAB SAB AAKP VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper clock PMOS
XMB9 AAB SABB AAKN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper clock NMOS
XMB10 AAKN AA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper data NMOS
XMN1 HOLDB BELOW VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NAND2 PMOS
XMN2 HOLDB AA VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NAND2 PMOS
XMN3 HOLDB BELOW HN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NAND2 series NMOS
XMN4 HN AA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ NAND2 series NMOS

* ---- estimated wire loads (estimates, not extracted) -----------------------
Cw_oa OA VSS 0.5f     $ estimate: latch-to-gate wiring, A side
Cw_ob OB VSS 0.5f     $ estimate: latch-to-gate wiring, B side (equal to A)
Cw_trig TRIG VSS 1f   $ estimate: the driver to the block's pin (the route on is in dogtrot.sp)
.ends cmp
