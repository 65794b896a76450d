* dogtrot bench rig: supplies, clock, EN, VREF and the domain
.include spice/dogtrot.sp
.include spice/unit.sp
* interleaver: the routed block of make flow, its wires lumped (make routed)
.include build/routed/interleaver.sp
* KLU solves these benches about a fifth faster (40 ns of the idle bench at
* tt: 52 s against 67 s, VDDC power within 3%); transients run with
* tran TSTEP TSTOP 0 200p, since ngspice otherwise caps the step at TSTEP
* and takes three times the points
.option klu

* What a deck may set after including the rig (the last .param wins); ten,
* when EN starts to rise, the deck sets before.
* tren: EN's rise time
.param tren = 100p
* tsup: VIN and VDDC rise from 0 over tsup from t = 0; 0 puts them at {vdd}
* from the start (their second point then falls on EN's edge, a time step
* that every run takes anyway)
.param tsup = 0

* onerail: 1 feeds VDDC from VIN's rail (one source behind its 1 ohm and
* 1 nF), as the datasheet asks: VDDC's pin node is tied to VIN's rail node
* through 1 mohm (a wire), its own source left open (1 Gohm) and its own
* 1 nF made 1 fF; 0 (the default) gives VDDC its own source, 1 ohm and
* 1 nF. A deck sets it after including the rig. (ngspice's .if would
* choose the elements instead, but it loses the kit's model parameters.)
.param onerail = 0

* supplies; a 0 V source at each pin reads the IP's own current
Vvin   vin_s  0 PWL(0 {tsup > 0 ? 0 : vdd} {tsup > 0 ? tsup : ten} {vdd})
Rvin   vin_s  vin_r 1
Cvin   vin_r  0 1n
Vavin  vin_r  vin 0
Vvddc  vddc_s 0 PWL(0 {tsup > 0 ? 0 : vdd} {tsup > 0 ? tsup : ten} {vdd})
Rvddc  vddc_s vddc_r {onerail == 1 ? 1e9 : 1}
Cvddc  vddc_r 0 {onerail == 1 ? 1f : 1n}
Rrail  vin_r  vddc_r {onerail == 1 ? 1e-3 : 1e9}
Vavddc vddc_r vddc 0
* 500 MHz clock, 100 ps edges, 1.0 ns between 50% points, behind 50 ohm
Vclk   clk_s 0 pulse(0 {vdd} 0.25n 100p 100p 0.9n 2n)
Rclk   clk_s clk 50
* enable: rises at ten over tren, behind 50 ohm
Ven    en_s 0 pulse(0 {vdd} {ten} {tren} 100p 1 2)
Ren    en_s en 50
* reference
Vref   vref_s 0 0.8
Rref   vref_s vref 500
Cref   vref 0 2p
* the domain's own capacitance
Cdom   vout 0 200p

Xdut vin vddc 0 vout vref clk en dogtrot
* the start-up block's started latch as power-up leaves it (cleared while the
* supply is not good): these benches put VIN at {vdd} from the start, where
* the operating point could take either state; startup_vin and startup_ramp
* show the latch reset from a supply ramp
.ic v(xdut.xsu.s)=0
