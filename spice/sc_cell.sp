* sc_cell: series-parallel 2:1 cell

* switches: at most 50 ohm each at ss_cold (docs/design.md, "2:1 cell");
* drains (inner strips, nf even) on CT and CB

.subckt sc_cell VIN VOUT VSS G1 G2 G3 G4 CT CB

* S1: pfet, n-well on VIN; 4050 ohm um at ss_cold -> 96 um, 6 um fingers
XS1 CT G1 VIN VIN sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=101 ps=113

* S2: body on VSS, never above a terminal; Vgs only VIN - VOUT with 0.8 V of
* body bias, so low-Vt: 3950 ohm um -> 96 um
XS2 CB G2 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=101 ps=113

* S3: body a deep-n-well p-well on VOUT (never above CT), deep n-well on VIN;
* Vgs VIN - VOUT, low-Vt: 2550 ohm um -> 60 um
XS3 CT G3 VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=10 ad=8.7 as=10.4 pd=62.9 ps=75.5

* S4: full VIN of drive, 830 ohm um -> 24 um; small, cheap to drive
XS4 CB G4 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7

* Cu = 32.0 pF: 20 x cap_mim_m3_1 28.12 x 28.12 um (4 x 5 array, each under
* 30 um a side), 1.600 pF each at tt (28.5 pF cap low, 35.8 pF cap high).
* Sized for capacity at 1.71 V (docs/design.md, "Packet"). Top plate CT,
* bottom plate (met3) CB.
XC01 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC02 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC03 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC04 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC05 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC06 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC07 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC08 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC09 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC10 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC11 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC12 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC13 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC14 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC15 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC16 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC17 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC18 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC19 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12
XC20 CT CB sky130_fd_pr__cap_mim_m3_1 w=28.12 l=28.12

* wire loads: none here. The unit is drawn (layout/unit.py); its extracted
* netlist carries the bottom plate's and the straps' wiring (docs/design.md,
* "Layout").

.ends sc_cell
