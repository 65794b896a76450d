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
* estimated wire loads until the top is drawn (0.1 fF/um of met2, lengths
* from the 0.11 mm2 unit array: TRIG about 300 um, each PH about 150 um,
* RUN about 600 um); spice/cmp.sp carries 10 fF of TRIG's 30 fF itself
Cw_trig TRIG VSS 20f
Cw_run RUN VSS 60f
Cw_ph0 PH0 VSS 15f
Cw_ph1 PH1 VSS 15f
Cw_ph2 PH2 VSS 15f
Cw_ph3 PH3 VSS 15f
Cw_ph4 PH4 VSS 15f
Cw_ph5 PH5 VSS 15f
Cw_ph6 PH6 VSS 15f
Cw_ph7 PH7 VSS 15f
.ends dogtrot
