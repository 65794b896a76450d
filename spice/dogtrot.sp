* dogtrot: top level

.subckt dogtrot VIN VDDC VSS VOUT VREF CLK EN
* clock: EN gates CK glitch-free
Xclk VDDC VSS CLK EN CK clktree
* comparator: INP = VREF, INN = VOUT; TRIG pulses once for each comparison
* that finds VOUT below VREF; BELOW holds the last decision (observation only)
Xcmp VDDC VSS VREF VOUT CK TRIG BELOW cmp
* interleaver: each TRIG toggles exactly one PH; reset while RUN is low
Xil VDDC VSS TRIG RUN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 interleaver
* eight unit converters, unit k fired at triggers k+1, k+9, ...
Xu0 VIN VOUT VSS PH0 RUN unit
Xu1 VIN VOUT VSS PH1 RUN unit
Xu2 VIN VOUT VSS PH2 RUN unit
Xu3 VIN VOUT VSS PH3 RUN unit
Xu4 VIN VOUT VSS PH4 RUN unit
Xu5 VIN VOUT VSS PH5 RUN unit
Xu6 VIN VOUT VSS PH6 RUN unit
Xu7 VIN VOUT VSS PH7 RUN unit
* start-up: precharge while EN and not RUN; RUN = EN and the trip latch
Xsu VIN VSS VOUT EN RUN startup
* wire loads of the floorplan (docs/design.md, "Interleaver flow"), 0.1 fF/um
* of met2, until the top is drawn: TRIG from the comparator to the
* interleaver's pin under 60 um (6 fF; the route inside the block is in its
* routed netlist); each PH 260 um to the farthest unit driver (26 fF); RUN
* 600 um to the eight drivers and the interleaver (60 fF)
Cw_trig TRIG VSS 6f
Cw_run RUN VSS 60f
Cw_ph0 PH0 VSS 26f
Cw_ph1 PH1 VSS 26f
Cw_ph2 PH2 VSS 26f
Cw_ph3 PH3 VSS 26f
Cw_ph4 PH4 VSS 26f
Cw_ph5 PH5 VSS 26f
Cw_ph6 PH6 VSS 26f
Cw_ph7 PH7 VSS 26f
.ends dogtrot
