* sc_cell: series-parallel 2:1 switched-capacitor cell of dogtrot
*
* Phase A (G1 low, G2 high): S1 ties CT to VIN and S2 ties CB to VOUT, so the
* flying cap sits in series between VIN and VOUT.
* Phase B (G3 high, G4 high): S3 ties CT to VOUT and S4 ties CB to VSS, so the
* flying cap sits across the output.
* Each toggle of a settled cell moves q = Cu (VIN - 2 VOUT) into VOUT:
* 5.6 pC at tt, 1.80 V, VOUT 0.80 V with Cu = 28 pF.
*
* Gate levels (from gdrv): G1, G2, G4 swing VSS..VIN; G3 swings VOUT..VIN.
* Switch sizes are set at ss_cold (ss, 1.71 V, 0 C, VOUT 0.78 to 0.80 V) for
* at most 50 ohm each (2 Ron Cu <= 3 ns), measured in benches/unit.sp. Per-um
* on-resistance at ss_cold from a 10 mV Vds point at those terminal voltages:
*   pfet_01v8 (Vsg 1.71 V)                         4050 ohm um
*   nfet_01v8_lvt, source VOUT, body VSS (Vgs 0.91) 3950 ohm um
*   nfet_01v8     , same                           11200 ohm um (hence lvt for S2)
*   nfet_01v8_lvt, source VOUT, body VOUT            2550 ohm um
*   nfet_01v8, source VSS (Vgs 1.71 V)                 830 ohm um
* Measured in benches/unit.sp at ss_cold: S1 40, S2 42, S3 42, S4 33 ohm
* (S4 is highest at ff_hot, 39 ohm: hot mobility).
* Drains (the shared inner strips, nf even) face CT and CB to keep the
* junction charge that swings with the flying cap small.
* CB dips below VSS by the packet current times S4's resistance as phase B
* starts (-0.09 V at tt, -0.16 V at ff_hot): S2's and S4's drain junctions
* stay far from conduction.

.subckt sc_cell VIN VOUT VSS G1 G2 G3 G4

* S1: VIN to CT in phase A. n-well on VIN. 96 um -> ~42 ohm at ss_cold
* (4050/96); 6 um fingers.
XS1 CT G1 VIN VIN sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=101 ps=113

* S2: CB to VOUT in phase A. Body on VSS, never above either terminal (a body
* on CB would be driven above VOUT at start-up and forward-bias); it sees
* ~0.8 V of body bias with only VIN - VOUT of gate drive, so low-Vt:
* 96 um -> ~41 ohm at ss_cold (3950/96).
XS2 CB G2 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=101 ps=113

* S3: CT to VOUT in phase B. Body is a deep-n-well p-well tied to VOUT
* (never above CT), so no body effect; the deep n-well goes to VIN in layout.
* Gate drive is VIN - VOUT: low-Vt, 60 um -> ~43 ohm at ss_cold (2550/60).
XS3 CT G3 VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=10 ad=8.7 as=10.4 pd=62.9 ps=75.5

* S4: CB to VSS in phase B, full VIN of gate drive: 24 um -> ~35 ohm at
* ss_cold (830/24); small, so cheap to drive.
XS4 CB G4 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7

* Flying capacitor Cu: 16 parallel cap_mim_m3_1 of 29.41 x 29.41 um (at most
* 30 x 30 um each), top plate (capm, via3/met4) on CT, bottom plate (met3) on
* CB. From the kit's model at tt: wc = lc = 29.41 - 0.025 um,
* 2.00 fF/um2 x 863.5 um2 + 0.19 fF/um x 117.5 um = 1.749 pF each, 27.99 pF
* in all (24.9 pF at cap low, 31.3 pF at cap high).
XC01 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC02 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC03 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC04 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC05 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC06 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC07 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC08 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC09 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC10 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC11 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC12 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC13 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC14 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC15 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
XC16 CT CB sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41

* Wire loads (estimates until the unit is extracted; the kit's MIM model has
* no bottom-plate parasitic):
* Cw_bp: the met3 bottom plate over substrate. A 4 x 4 array of 29.41 um
* plates at 1.2 um spacing with 0.14 um met3 enclosure is one met3 sheet of
* 121.5 x 121.5 um (14,760 um2, 486 um of edge). Magic's sky130A.tech
* (extract style ngspice, typical) gives metal3 to substrate 12.37 aF/um2
* area and 40.99 aF/um perimeter: 183 + 20 = 203 fF; with ~10 fF of met1/met2
* to S2 and S4, 0.21 pF (0.7% of Cu). Magic's low/high styles give 0.18 and
* 0.27 pF.
Cw_bp CB VSS 0.21p
* Cw_ct: met4 straps from the top plates to S1 and S3 drains, and their
* met4-to-met3 fringe that lands on the substrate side, estimated 20 fF.
Cw_ct CT VSS 0.02p

.ends sc_cell
