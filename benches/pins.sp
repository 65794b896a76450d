pins: the charge that CLK, EN and VREF take, as capacitance at the pin

* What an integrator's drivers see at the three signal pins, from the blocks
* that load them: CLK and EN the clock tree (and EN the start-up block),
* VREF the comparator's INP. Each pin's source is ideal and stiff (0 ohm) so
* that its current is the pin's own; the figure is the charge of one edge
* (or one step) over its swing:
*   CLK: the charge of a rising edge over VDDC, minus the same in the cycle
*        before it where nothing else moves (every rising edge alike);
*   EN:  the charge of EN's rising edge over VDDC (the clock tree's and the
*        start-up block's inputs together);
*   VREF: a 10 mV step at a fixed point of the CK cycle, its charge over
*        10 mV less the charge in the same window a cycle before (the
*        comparator's kickback, the same each cycle: VOUT is held 50 mV
*        below VREF, so every decision is "below").
.include spice/clktree.sp
.include spice/cmp.sp
.include spice/startup.sp

Vdd vddc 0 {vdd}
Vin vin 0 {vdd}
* CLK: 500 MHz, 100 ps edges, first rise at 1 ns
Vclk clk 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
* EN: rises at 20 ns (100 ps)
Ven en 0 PWL(0 0 20n 0 20.1n {vdd})
* VREF: 0.80 V, 10 mV up at 60.5 ns (CK low, precharge), 100 ps edge
Vref inp 0 PWL(0 0.8 60.5n 0.8 60.6n 0.81)
* VOUT held 50 mV below VREF (the domain's source), the start-up block's
* VOUT too (it holds RUN high above its trip)
Vout inn 0 0.75
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
Xsu vin 0 inn en run startup
* their loads: TRIG's route and flop pins, BELOW's inverter, RUN's fan-out
Ctrig trig 0 30f
Cbelow below 0 2f
Crun run 0 50f
.ic v(xsu.s)=0

.csparam vsup={vdd}
.control
set num_threads=1
save i(vclk) i(ven) i(vref) v(ck)
tran 5p 64n 0 5p
* a source's current is positive into its + node: the pin takes -i
meas tran qa integ i(vclk) from=50.9n to=51.4n
meas tran qb integ i(vclk) from=48.9n to=49.4n
* the rising edge's window, 50.9 to 51.4 ns (edge 51.0 to 51.1 ns)
let cclk_ff = -qa / vsup * 1e15
let cclk_rep_pct = abs(qa - qb) / abs(qa) * 100
meas tran qen integ i(ven) from=19.9n to=20.6n
let cen_ff = -qen / vsup * 1e15
meas tran qr1 integ i(vref) from=60.4n to=61.4n
meas tran qr0 integ i(vref) from=58.4n to=59.4n
let cvref_ff = -(qr1 - qr0) / 10m * 1e15
echo "cclk_ff = $&cclk_ff"
echo "cclk_repeat_pct = $&cclk_rep_pct"
echo "cen_ff = $&cen_ff"
echo "cvref_ff = $&cvref_ff"
.endc
.end
