* sc_cell: series-parallel 2:1 cell

* switches: at most 50 ohm each at the corners (docs/design.md, "2:1 cell");
* S1 and S4 no wider, since each switch's gate is charged at every firing,
* about 440 times a microsecond at 1.71 V and 1.5 mA; drains (inner strips,
* nf even) on CT and CB

.subckt sc_cell VIN VOUT VSS G1 G2 G3 G4 CT CB

* S1: pfet, n-well on VIN; 3900 ohm um at ss_cold -> 84 um (46 ohm),
* 5.25 um fingers
XS1 CT G1 VIN VIN sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=16 ad=12.18 as=13.7025 pd=88.64 ps=99.72

* S2: body on VSS, never above a terminal; Vgs only VIN - VOUT with 0.8 V of
* body bias, so low-Vt: 3950 ohm um at ss_cold -> 96 um (43 ohm), kept that
* wide for its worst point, slow at 1.71 V and 100 C (48 ohm)
XS2 CB G2 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.9 as=15.7 pd=101 ps=113

* S3: body a deep-n-well p-well on VOUT (never above CT), deep n-well on VIN;
* Vgs VIN - VOUT, low-Vt: 2550 ohm um at ss_cold -> 60 um (43 ohm), kept
* that wide for its worst point, slow at 1.71 V and 100 C (54 ohm)
XS3 CT G3 VOUT VOUT sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=10 ad=8.7 as=10.4 pd=62.9 ps=75.5

* S4: full VIN of drive; worst at ff (the largest packet current): 955 ohm
* um at ff_hot -> 22.5 um (42 ohm; 45 ohm at ff, 1.71 V, 100 C)
XS4 CB G4 VSS VSS sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 nf=4 ad=3.2625 as=4.8937 pd=23.66 ps=35.49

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
