# dogtrot datasheet

dogtrot is a 2:1 switched-capacitor regulator IP on SKY130 with eight
interleaved phases. It makes the 0.80 V supply of a CDR's digital loop from
a 1.8 V rail. At 2 mA it holds that supply within 60 mVpp of ripple. It needs
no decoupling capacitor beyond the 200 pF that the domain already has.
A clocked comparator compares VOUT with VREF every 2 ns (500 MHz). Each time
VOUT is below VREF, it sends one trigger to an 8-stage Johnson register.
That register fires the next of eight unit converters. Each firing moves one
packet of charge, q = Cu (VIN - 2 VOUT) with Cu = 32 pF, into VOUT. So the
control loop adds charge when it is needed, and no faster than one packet a
clock. Each unit toggles at most once every 16 ns, so it switches at no more
than 31.25 MHz.
This page tells you how to connect the IP and what it does at its pins, then
lists every figure that signoff measured.

```
            VDDC                                         VIN
             |                                            |
 CLK --[clktree]--CK--> [cmp] --TRIG--> [interleaver] --PH[7:0]--> 8 x [unit] --> VOUT
 EN  ----'  (EN gates CK)  ^  INP=VREF   (self-correcting Johnson,  (gdrv + sc_cell)    |
                           |  INN=VOUT    odd outputs inverted)      ^ RUN              |
 VREF ---------------------'                ^ run                    |                  |
 EN  ---> [startup] --RUN-------------------'------------------------'  PMOS precharge VIN->VOUT
```

The comparator, the clock tree and the interleaver run from VDDC. The eight
units (a gate driver and a series-parallel 2:1 cell each) and the start-up
block run from VIN. The design document (docs/design.md) gives the circuit
of each block.

## Pins

| pin | direction | range | what it needs |
|---|---|---|---|
| VIN | power in | 1.71 to 1.89 V | The power stage's supply: the eight units and the start-up block. It takes about 1.1 mA on average at 1.5 mA out at 1.71 V (1.86 to 1.94 mW at ss_cold, at ss and 100 C and at ff and 100 C; bench eff, `signoff sim` on 05c3ae9, 2026-12-21). It delivers that current as packets of 6.4 pC at tt, up to 10.4 pC at 1.89 V, each in a few nanoseconds. With no load it draws 1.3 uA (tt, bench idle). |
| VDDC | power in | 1.71 to 1.89 V, the same rail as VIN | The comparator, the clock tree and the interleaver, and nothing else. It takes 0.18 mW with no load (tt, bench idle in the CI run of ec696d3) and 0.40 to 0.45 mW at 1.5 mA at 1.71 V (ss_cold, ss and 100 C, ff and 100 C; bench eff, `signoff sim` on 05c3ae9, 2026-12-21): the comparator's decision, TRIG and the interleaver cost about 0.6 pJ a firing, and the units fire about 440 times a microsecond there. |
| VSS | ground | 0 V | The return of both supplies and of the load. The units' bottom plates swing about 0.1 to 0.2 V below it for a moment at the start of each phase B. |
| VOUT | power out | 0.80 V; 760 to 840 mV mean at 2 mA | The domain: its own 200 pF and a load of 0 to 2 mA; at ff_hot at least the IP's own leakage into VOUT (see No load). The IP adds 256 pF of flying capacitance (8 Cu), so VOUT has 456 pF in total. |
| VREF | analog in | 0.80 V | The level that VOUT is held at. Give it a source of at most 500 ohm with at least 2 pF at the pin. It draws no DC current, but the comparator kicks charge back into it every 2 ns: 7.1 to 10.4 mVpp on the pin through 500 ohm and 2 pF (bench cmp_block). |
| CLK | digital in | 0 to VDDC, 500 MHz | A square wave with 50% duty and 100 ps edges. The comparator decides on each rising edge. |
| EN | digital in | 0 to VDDC | High runs the IP and low stops it: the clock stops and every unit holds its phase. Edges from 100 ps to 50 ns are verified, and so is EN tied to VIN (VDDC) during a supply ramp. With EN low and VOUT held at 0.80 V by the domain, both pins together draw 1.39 uA at tt and 34.0 uA at ff_hot, leakage at 100 C (bench enlow in the CI run of af7a69b, 2026-12-21). |

**Capacitance at the signal pins** (bench pins, `signoff sim
signoff/dogtrot.toml pins --corner tt`, 2026-12-21, the tree of commit dcce515;
clock tree and comparator schematic, start-up block
extracted): the charge of one edge over its swing, so what a driver of the
pin must move. CLK 2.7 fF (a rising edge; every edge alike), EN 21.8 fF
(the clock tree's Schmitt input and the start-up block's EN with its
drawn wire), VREF 80.9 fF (a 10 mV step while the comparator precharges,
the cycle's kickback taken out: the input pair's gate and its overlap with
the nodes that swing). The kickback on VREF is above, in VREF's row. Only
tt was run.

**Absolute maximum ratings.** None is characterised. Every device is one
of the kit's 1.8 V devices; nothing was simulated outside the operating
conditions below, and the only overstress that a bench shows is the bottom
plates' swing below VSS when CLK stops (CLK, below). Keep VIN and VDDC
within 1.71 to 1.89 V and every signal pin between VSS and VDDC.

**Area.** The unit, as drawn, is 149.86 x 162.51 um (24354 um2, signoff's
unit.area_um2); eight take 0.195 mm2. The start-up block is drawn at 277.1
x 53.9 um. The whole IP is not drawn yet: the floorplan (two rows of four
units facing a 60 um channel that holds the controller) puts it at about
600 x 400 um, 0.24 mm2, an estimate.

## Operating conditions

| condition | range |
|---|---|
| VIN, VDDC | 1.71 / 1.80 / 1.89 V: one 1.8 V rail, brought in on two pins |
| temperature | 0 to 100 C |
| VREF | 0.80 V. The transistor figures are at 0.80 V only; the model also covers 0.70 to 0.85 V. |
| CLK | 500 MHz, 50% duty, 100 ps edges: the only frequency, duty and edge simulated |
| load | 0 to 2 mA at VOUT; at ff_hot at least the IP's own leakage into VOUT (see No load). The load-step figures are for steps from 0.2 to 2 mA. |
| VOUT capacitance | the domain's own 200 pF, with no decoupling capacitor added |

The corners that the rows are signed off at:

| corner | transistors | VIN, VDDC | temperature | MIM and resistors | why |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical | typical |
| ss_cold | ss | 1.71 V | 0 C | low | least capacity: the smallest packet at the lowest supply |
| ff_hot | ff | 1.89 V | 100 C | high | the largest packet: most ripple; most leakage and controller power |
| ss_1v89 | ss | 1.89 V | 100 C | high | the project's own corner: a packet as large as at ff_hot, with a slow comparator, interleaver and driver, so the first firing after a step comes latest here |

The specification's full range (ss, ff, sf and fs transistors, at 1.71 and
1.89 V, at 0 and 100 C) has also been run with the whole regulator on its
schematic; docs/corners.md has the results.

## How to integrate it

**Supplies.** Bring VIN and VDDC from the same 1.8 V rail. The figures on
this page assume a rail like the benches' one: 1 nF at each pin, fed through
1 ohm from the supply. VIN carries the packet current, so place its
decoupling close to the IP and return it to VSS. VDDC carries only the
controller's current. It has its own pin so that the controller's power can
be measured and kept apart from the power stage's current peaks. Power the
two rails up together. The start-up block waits until VIN is high enough for
its detector to work (below), so a slow ramp is safe.

**VREF.** VOUT follows VREF one for one. The comparator's offset (sigma
3.4 mV, below) and any noise or error on VREF add straight to VOUT's error.
The offset and the regulation figures were measured with VREF from a 0.80 V
source through 500 ohm and 2 pF at the pin. A stiffer source (lower
resistance or more capacitance) would lower the kickback on the pin. A
weaker one is not verified.

**CLK.** Give a 500 MHz square wave, 0 to VDDC, with 50% duty and 100 ps
edges. The benches drive it through 50 ohm. The clock sets three things: the
comparator's decision rate (one every 2 ns), the converter's largest capacity
(one packet every 2 ns) and the wait before the first firing after a step (up
to one period). Keep CLK running whenever EN is high. If CLK stops, the
converter stops and the load discharges VOUT: at 2 mA, VOUT fell to 272 mV in
200 ns. When the clock came back, VOUT recovered to 0.78 V within 26 ns. But
the first phase B pulled the bottom plates to -0.7 V, and at ff_hot S2's and
S4's drain junctions conducted 0.54 mA for 2.8 ns (bench clkstop, run on the
schematic). To stop the clock, bring EN low first.

**EN.** EN rising starts the IP (start-up, below), and EN low stops it. A
Schmitt input and a flip-flop clocked by CLK gate the comparator's clock, so
any EN edge gives a clean CK with no runt pulse. EN edges of 0.1, 3 and
20 ns at eight phases of CLK were checked (row ck_runts). Start-up is
verified with EN edges of 100 ps and 50 ns. It is also verified with EN tied
to VIN during a 1 us ramp of both supplies.

When EN falls, CK stops and nothing else moves: every unit keeps the phase
it is in and the interleaver keeps its state, so no charge is dumped into
VOUT. VOUT then holds with no load, or discharges through the load. The
highest VOUT after EN falls is 818 mV with no load (ff_hot) and 827 mV at
2 mA (ss_1v89) (benches enfall_0ma and enfall in the CI run of af7a69b; the
first release forced four units into phase B and reached 878 mV). While EN is low, the clock tree's input stops toggling
with CLK, the start-up detector is off, and the IP draws 1.39 uA from VIN
and VDDC together at tt with VOUT held at 0.80 V (34.0 uA at ff_hot, where
leakage at 100 C dominates; bench enlow). You may leave CLK running.

When EN rises again, the start-up detector looks at VOUT first, for about
6 to 7 ns. If VOUT is well above the trip (about 0.5 V), the IP resumes: CK
restarts and the units go on from the phases they held. Near the trip, as
below it, the IP starts up again: every unit goes to phase B, the precharge
runs, and the units are released one a trigger at the trip. "Near" reaches
tens of mV above the trip: there RUN has been seen to fall after EN rose
(on the start-up block alone at tt, and on the whole regulator at tt and
2 mA), so plan for a fresh start-up whenever EN rises with VOUT near the
trip. At 2 mA, 100 ns of EN low takes VOUT to about
0.45 to 0.48 V, and after EN rises VOUT is back at 0.78 V in 16.5 ns (ff_hot
and ss_1v89), 12.6 ns (tt) and 64.0 ns (ss_cold) (bench enfall in the same
run). The table below has these
rows at every corner.

**VOUT.** Give VOUT the domain's own 200 pF and a load of 0 to 2 mA, and
nothing else. Every figure below is for that 200 pF. With more capacitance,
ripple and undershoot would be smaller, but start-up would be slower and the
loop's timing would change; none of this is verified. The mean VOUT at 2 mA
stays between 760 and 840 mV at every corner (the main function). At 1.71 V
the converter runs at its full capacity at 2 mA: a unit fires at every
comparison, and VOUT settles where capacity puts it, about 785 to 787 mV,
not at VREF. Above 2 mA at 1.71 V, VOUT falls further, and there is no loop
control left to hold it.

**Start-up.** Raise EN with VOUT and the flying capacitors at 0 V. While RUN
is low, every unit stays in phase B. A PMOS in the start-up block charges
VOUT and all eight flying capacitors together from VIN. No unit switches
during this time, so none of them pulls charge from VIN. A detector trips
when VOUT reaches a device threshold, 0.44 to 0.57 V over the corners (0.42
to 0.58 V over mismatch). A latch then sets RUN. RUN turns off the precharge
and releases the interleaver, and the units step to phase A one a
trigger. VOUT reaches 0.78 V 99.4 ns after EN at 1 mA at tt and at most
132 ns (ss_cold) (row startup, bench startup in the CI run of ec696d3). It overshoots to no more than about 827 mV,
against the project's bound of 880 mV. The supply-good gate holds the
precharge off until VIN is high enough for the detector to read correctly:
1.0 to 1.5 V of VIN, depending on the corner. So with EN tied to VIN, a
supply ramp from 0 is safe too. With a 1 us ramp, VOUT reached 0.78 V no
later than 54 ns after VIN reached 1.71 V, at every corner. The start-up
rows at 0, 1 and 2 mA are in the table below, and the start-up plot shows
the sequence. RUN stays high once it is set, whatever VOUT does later, and
EN low leaves it high. Only VIN falling below its good level clears it, or
EN rising again with VOUT below the trip, which starts the IP up again.

**No load.** The loop can only add charge to VOUT; it cannot take any
away. With no load at tt, only leakage takes charge away, so VOUT rests
above VREF, near the top of its last packet: 814 mV on average in bench
idle at tt (the CI run of ec696d3). At ff_hot the IP's own leakage pushes about 7.9 uA into VOUT
(bench enlow), so with a smaller load VOUT rises above VREF and keeps
rising. The controller still
makes a decision every 2 ns, so VDDC still takes 0.18 mW (row ctrl_power,
the CI run of ec696d3),
and VIN takes 1.3 uA, most of it the supply-good stage. If something outside
lifts VOUT above VREF, VOUT stays there until the load pulls it down. The
load-step rows start from 0.2 mA; a step from no load is not a row.

**Efficiency.** The efficiency counts all power from both pins. It fails
the 52% row at 1.71 V and 100 C: at 0.80 V and 1.5 mA it is 49.73% with
fast transistors and 51.86% with slow ones, 52.30% at ss_cold, 59.15% at
tt, 58.14% at ff_hot and 61.74% at ss_1v89 (bench eff over whole turns of
the ring, a 533 ohm load, in the CI run of ec696d3). It is lowest at 1.71 V.
There each firing moves only a small packet, Cu x 0.11 V, so the units
fire about 440 times a microsecond at 1.5 mA. The driver's switching
energy (1.2 to 1.4 pJ a firing) and the controller's (about 0.6 pJ a
firing from VDDC), paid at every firing, are then the largest losses.

## Curves

![Load step 0.2 -> 2 mA at tt: VOUT with every unit firing marked, and the load current](load_step.png)

The load step from 0.2 to 2 mA at tt, on the whole regulator (extracted unit,
other blocks schematic): `signoff sim signoff/dogtrot.toml wave_step
--corner tt`, 2026-12-20, on commit 08da29f (circuit as in 1266ea3: the routed
interleaver, the start-up block that holds with EN low), about 5 minutes on
one core (benches/wave_step.sp; `make datasheet-plots`). The step comes
0.05 ns after a firing at light load, as in step phase k = 0 of bench reg,
and the first firing follows 4.15 ns later. The step phases are split
between bench reg (rows first_fire and undershoot) and bench reg_b (rows
first_fire_odd and undershoot_odd): each takes four phases at the packet's
peak, spread over one clock period, and two in the clock period before the
next natural trip. The worst of both benches is in the table below.
After the step, firings come at about 0.6 of the comparisons. Each packet's
peak is followed by the load's slope down to VREF.

A step can also land just after a light-load event that fired two units
one clock period apart (a late decision at the trip, before its packet
reached VOUT): VOUT would then sit two packets above VREF. The comparator
holds its trip 3.1 to 5.4 mV lower, over the supply, temperature and
transistor range, for the comparisons that follow a light-load trip (after
two or more decisions "above"), so that a light-load drift fires one unit
an event. Bench reg_pair steps 1.6 and 2.6 ns after such a pair, or, when
1000 ns at 0.2 mA hold none, after the trip nearest a tie (row
first_fire_pair at ss_1v89 and ff_hot, row first_fire_pair_cold at slow
transistors, 1.89 V, 0 C; at most 8 ns): 6.60 ns at ss_1v89, 6.31 ns at
ff_hot and 6.67 ns at slow transistors, 1.89 V, 0 C, each light run
holding no pair (the CI run of ec696d3).

![Start-up from 0 V at 1 mA at tt: VOUT, RUN and EN](startup.png)

Start-up from 0 V at 1 mA at tt, on the whole regulator (extracted unit,
other blocks schematic): `signoff sim signoff/dogtrot.toml wave_startup
--corner tt`, 2026-12-20, on commit 08da29f (circuit as in 1266ea3), about 5 minutes on
one core (benches/wave_startup.sp). The precharge waits 6 to 7 ns after EN
for the detector, then its straight ramp runs to the trip. RUN rises 61.9
ns after EN, and VOUT reaches 0.78 V at 90.5 ns, the units leaving phase B
one a trigger. Bench startup prints this row's figure.

![The comparator's offset over 30 fixed-seed mismatch samples at tt](cmp_offset.png)

The comparator's input offset over 30 fixed-seed mismatch samples at tt
(clock tree and comparator, schematic): `signoff sim signoff/dogtrot.toml
cmp_offset --corner tt -j 2`, 2026-12-20, on commit 08da29f (the comparator
with its TRIG driver for the routed interleaver), about 10 minutes on two
cores (benches/cmp_offset.sp). The mean is -0.11 mV and the sigma 4.05 mV
(3.45 mV before this round sized up OA's and OB's precharge, the TRIG
latch and its driver; which of them moved it was not run apart). The samples span -6.6 to +9.2 mV. The offset moves the
regulated level one for one, so three sigma moves VOUT by 12.2 mV.
docs/design.md ("Regulation window with a 3-sigma offset") shows the margin
that the design keeps for it.

The comparator's input noise is an **estimate**: ngspice has no periodic
noise analysis and its devices are silent in a transient, so a .noise run of
the comparator frozen in its evaluation phase, integrated over the bandwidth
that its integration time sets, stands in (bench cmp_noise). It gives 547 uV
rms at tt and 715 uV at ff_hot (table below), about a sixth of the offset
sigma: the two in quadrature are 3.47 mV at tt against 3.45 mV of offset
alone.

![The drawn unit: the 4 x 5 MIM array in its p+ ring over the switch row and the driver, side by side](unit.png)

The drawn unit, the driver and the 2:1 cell, 149.86 x 162.51 um, 24354 um2
(signoff's unit.area_um2; docs/unit.png, `make unit-png` from
build/gds/unit.gds; the first release's was 148.6 x 179.8 um). Eight units
take 0.195 mm2. It passes DRC and LVS (table below), and every well and
tap ring reaches a supply port in metal (row rings_tied, signoff/unit.toml). Every bench that instantiates the unit simulates its extracted
netlist.

From the event-driven model (model/, `make model-plots`, at tt, with its
parameters taken from block runs of bench model):

![Efficiency against VOUT at 1.5 mA, model at tt](model_efficiency.png)

At 0.80 V and 1.5 mA the model gives 59.3% at tt, against 59.15% from the
transistors (bench eff in the CI run of ec696d3, 2026-12-22): the model
reads 0.2 points high there. At 2 mA its ripple is within 14.8% (tt), 2.0%
(ss_cold), 2.6% (ff_hot), 5.7% (ss_1v89) and 3.7% (ff_1v71_100c) of the
transistors' over the same firings, its firings a CK within 3.1% and its
efficiency within 0.75 points at every corner (rows model_agreement, at
most 20%, model_fire_rate, at most 10%, and model_efficiency, at most 3
points; bench model in the CI run of ec696d3). The windows are short (12
to 19 firings at tt and at 1.89 V), and a near tie inside one moves the
ripple of either side by some mVpp.

![Ripple against load, model at tt](model_ripple.png)

![The ripple's spectrum, model at tt](model_spectrum.png)

## Figures

Every row of the specification and every row of the project, with its limit,
its typical figure and its worst figure. The netlist column says what was
simulated for that row. Benches reg and reg_b cap the time step at 200 ps,
which reads the ripple at 2 mA at tt low: the ripple row's tt figure below
comes from that cap, and the same deck at a 25 ps cap read 24.89 mVpp
against 21.55 in the CI run of af7a69b (docs/design-notes.md, 84).

<!-- datasheet-table: begin -->

This part is generated by `scripts/datasheet_table.py` from signoff's result files of one run: make test on a clean clone of ec696d3 (empty HOME, 8 cores), 2026-12-22. For each configuration it reads `build/signoff/NAME/spec/values.csv` (every figure), `spec/table.md` (the rows, their limits and states; its worst figures must agree) and `report.json` (verdict, DRC, LVS, open items). Do not edit it by hand: run `make datasheet-table RUN="..."` after the run.

tt is the typical corner's figure; worst is the figure nearest its limit over every corner and mismatch sample that the row is run at, with where it was measured. The netlist column says what was simulated: every bench that instantiates the unit simulates its extracted netlist (Magic, capacitance only), the other analog blocks their schematic.

#### signoff/dogtrot.toml: SIGNOFF OPEN

Binding rows of the specification:

| row | limit | tt | worst (where) | netlist | state |
|---|---|---|---|---|---|
| `ripple`: Output ripple, peak to peak, at 2 mA | at most 60 mV | 22.21 | 29.05 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `undershoot`: Undershoot below the pre-step mean, 0.2 to 2 mA step with a 100 ps edge | at most 120 mV | 23.95 | 29.43 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `first_fire`: First unit firing after that step, worst over the step's phase against the last firing and the clock | at most 8 ns | 4.977 | 6.787 (ff_hot) | extracted unit and start-up block, other blocks schematic | met |
| `efficiency`: Efficiency at Vout 0.80 V and 1.5 mA, all power drawn from Vin | at least 52 % | 59.15 | 49.73 (ff_1v71_100c) | extracted unit and start-up block, other blocks schematic | missed |
| `startup`: Start-up from 0 V to 0.78 V at 1 mA | at most 500 ns | 99.36 | 132 (ss_cold) | extracted unit and start-up block, other blocks schematic | met |
| `offset_sigma`: Comparator offset sigma, untrimmed, fixed-seed mismatch run (schematic) | at most 8 mV | 4.295 (sigma of 30 samples) | (tt only) | schematic | met |
| `ctrl_power`: Comparator, clock tree and interleaver power with no load | at most 0.6 mW | 0.1828 | (tt only) | extracted unit and start-up block, other blocks schematic | met |
| `model_agreement`: Model ripple at 2 mA against the transistors, \|model - transistors\| / transistors | at most 20 % | 14.78 | 14.78 (tt) | model against transistors (extracted unit and start-up block, other blocks schematic) | met |
| `logic_bench`: Self-checking bench of the interleaver against its model: failures | at most 0 (count) | 0 | (no corner applies) | Icarus | met |
| `logic_reset`: Reset test in Icarus: outputs unknown after reset | at most 0 (count) | 0 | (no corner applies) | Icarus | met |
| `flow_violations`: Routed interleaver: DRC and antenna violations | at most 0 (count) | 0 | (no corner applies) | routed layout (OpenROAD) | met |
| `flow_setup`: Worst setup slack at the slow and fast Liberty corners, 5% derate | at least 0 ns | 0.15 | (no corner applies) | routed layout (OpenROAD) | met |
| `flow_hold`: Worst hold slack at the slow and fast Liberty corners, 5% derate | at least 0 ns | 0.069 | (no corner applies) | routed layout (OpenROAD) | met |

Main function of the specification:

| row | limit | tt | worst (where) | netlist | state |
|---|---|---|---|---|---|
| `regulation_tt`: Mean output at 2 mA, typical corner alone (main function) | at least 760, at most 840 mV | 797.2 | (tt only) | extracted unit and start-up block, other blocks schematic | met |
| `regulation`: Mean output at 2 mA, every corner (main function) | at least 760, at most 840 mV | 797.2 | 786.7 (ss_cold) | extracted unit and start-up block, other blocks schematic | met |

Stretch rows of the specification (printed, gate nothing):

| row | limit | tt | worst (where) | netlist | state |
|---|---|---|---|---|---|
| `efficiency_stretch`: Efficiency at Vout 0.80 V and 1.5 mA, at typical (stretch) | at least 66 % | 59.15 | (tt only) | extracted unit and start-up block, other blocks schematic | missed (stretch, gates nothing) |
| `first_fire_stretch`: First unit firing after the load step, at typical (stretch) | at most 4 ns | 4.977 | (tt only) | extracted unit and start-up block, other blocks schematic | missed (stretch, gates nothing) |

The project's own rows:

| row | limit | tt | worst (where) | netlist | state |
|---|---|---|---|---|---|
| `first_fire_pair`: First unit firing after the 0.2 to 2 mA step placed 1.6 and 2.6 ns after the second TRIG of a light-load pair (two firings one comparison apart), worst of the two; with no pair in 1000 ns at 0.2 mA, after the lone trip of the first 500 ns latest after its CK edge | at most 8 ns | not run at tt | 6.598 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `first_fire_pair_cold`: First unit firing after the 0.2 to 2 mA step that follows a light-load pair, as row first_fire_pair, at slow transistors, 1.89 V, 0 C, high passives | at most 8 ns | not run at tt | 6.672 (ss_1v89 temp=0) | extracted unit and start-up block, other blocks schematic | met |
| `flow_min_pulse`: Worst minimum pulse width slack of TRIG's low time and narrowest pulse at the interleaver's clock pins, slow and fast Liberty corners, 5% derate | at least 0 ns | -0.132 | (no corner applies) | routed layout (OpenROAD) | missed |
| `model_fire_rate`: Model firings per CK at 2 mA against the transistors over the same firings, \|model - transistors\| / transistors | at most 10 % | 2.954 | 3.093 (ff_hot) | model against transistors (extracted unit and start-up block, other blocks schematic) | met |
| `model_efficiency`: Model efficiency at 2 mA against the transistors' (power at the VIN and VDDC pins and into the load) over the same firings, \|model - transistors\| | at most 3 points | 0.009382 | 0.7519 (ss_1v89) | model against transistors (extracted unit and start-up block, other blocks schematic) | met |
| `efficiency_ss_hot`: Efficiency at Vout 0.80 V and 1.5 mA, all power drawn from Vin, at slow transistors, 1.71 V, 100 C, low passives | at least 52 % | not run at tt | 51.86 (ss_cold temp=100) | extracted unit and start-up block, other blocks schematic | missed |
| `first_fire_odd`: First unit firing after the 0.2 to 2 mA step, worst of bench reg_b's six steps (at the packet's peak k = 1, 3, 5, 7; before the natural trip j = 1, 3), VIN and VDDC on one rail | at most 8 ns | 5.235 | 6.541 (ff_hot) | extracted unit and start-up block, other blocks schematic | met |
| `undershoot_odd`: Undershoot below the pre-step mean, 0.2 to 2 mA step, worst of bench reg_b's six steps, VIN and VDDC on one rail | at most 120 mV | 22.01 | 27.59 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `reg_b_load`: Load at 0.80 V against the named 2 mA in bench reg_b, after sizing at the corner (DR-7) | at most 1 % | 0.02929 | 0.1651 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `tie_toggles`: Comparisons with INN within 10 uV of the trip whose PH edges differ from their TRIG pulses (0 or 2+ toggles for a TRIG), or with 2+ TRIG pulses | at most 0 (count) | not run at tt | 0 (ss_cold) | schematic (comparator, clock tree, drivers), routed interleaver | met |
| `tie_decisions`: The tie run's rarer outcome (below or above) of its 300 comparisons: the run sat at the trip | at least 10 (count) | not run at tt | 36 (ss_cold) | schematic (comparator, clock tree, drivers), routed interleaver | met |
| `startup_vin`: VIN and VDDC from 0 in 1 us, EN on VIN, 1 mA: ramp start to VOUT at 0.78 V; VIN reaches 1.71 V at 905 ns or later, so 1400 ns is within 500 ns of it at every corner | at most 1400 ns | 982.4 | 1113 (ss_cold) | extracted unit and start-up block, other blocks schematic | met |
| `startup_vin_peak`: Highest VOUT during start-up under the 1 us supply ramp, to 200 ns after VOUT first reaches 0.78 V | at most 880 mV | 812.1 | 812.1 (tt) | extracted unit and start-up block, other blocks schematic | met |
| `startup_0ma`: Start-up from 0 V to 0.78 V at no load (1 uA), EN rising over 50 ns | at most 500 ns | 92.32 | 118.9 (ss_cold) | extracted unit and start-up block, other blocks schematic | met |
| `startup_2ma`: Start-up from 0 V to 0.78 V at 2 mA, EN rising over 50 ns | at most 500 ns | 108.9 | 162.8 (ss_cold) | extracted unit and start-up block, other blocks schematic | met |
| `startup_peak_0ma`: Highest VOUT during start-up at no load, EN rising over 50 ns, to 200 ns after VOUT first reaches 0.78 V | at most 880 mV | 815.4 | 815.4 (tt) | extracted unit and start-up block, other blocks schematic | met |
| `startup_peak_2ma`: Highest VOUT during start-up at 2 mA, EN rising over 50 ns, to 200 ns after VOUT first reaches 0.78 V | at most 880 mV | 808.7 | 808.7 (tt) | extracted unit and start-up block, other blocks schematic | met |
| `reg_load`: Load at 0.80 V against the named 2 mA, after sizing at the corner (DR-7) | at most 1 % | 0.02929 | 0.1651 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `eff_load`: Load at 0.80 V against the named 1.5 mA, after sizing at the corner (DR-7) | at most 1 % | 0.01679 | 0.1182 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `startup_load`: Load at 0.80 V against the named 1 mA, after sizing at the corner (DR-7) | at most 1 % | 0.003768 | 0.04588 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `ron_s1`: S1 on-resistance at its real terminal voltages (budget: at most 50 ohm at ss_cold) | at most 50 ohm | 40.43 | 46.45 (ss_cold) | extracted unit | met |
| `ron_s2`: S2 on-resistance at its real terminal voltages, body on VSS | at most 50 ohm | 21.96 | 42.93 (ss_cold) | extracted unit | met |
| `ron_s3`: S3 on-resistance at its real terminal voltages, p-well on VOUT | at most 50 ohm | 28.68 | 42.67 (ss_cold) | extracted unit | met |
| `ron_s4`: S4 on-resistance at its real terminal voltages | at most 50 ohm | 34.05 | 44.57 (ff_1v71_100c) | extracted unit | met |
| `dead_ab`: Dead time, phase A to B, between opposing switches' threshold crossings | at least 100, at most 400 ps | 226.3 | 180.7 (ff_hot) | extracted unit | met |
| `dead_ba`: Dead time, phase B to A, between opposing switches' threshold crossings | at least 100, at most 400 ps | 232.2 | 387.6 (ss_cold) | extracted unit | met |
| `run_low_phase_b`: With RUN low the driver holds phase B whatever PH does | at least 1 (flag) | 1 | 1 (every corner) | extracted unit | met |
| `startup_trip`: VOUT at which the start-up detector trips | at least 400, at most 600 mV | 518.9 | 572 (ss_cold) | extracted start-up block | met |
| `startup_static`: Start-up detector's static current from VIN with VOUT at 0.80 V, RUN high | at most 5 uA | 1.241 | 2.402 (ff_hot) | extracted start-up block | met |
| `startup_latch_holds`: RUN stays high as VOUT falls back below the trip point (latched) | at least 1 (flag) | 1 | 1 (every corner) | extracted start-up block | met |
| `startup_en_clears`: EN low clears the trip latch and stops the detector (footers off) and the precharge | at least 1 (flag) | 1 | 1 (every corner) | extracted start-up block | met |
| `startup_powerup_run_low`: From power-up with EN low, RUN is low (units in phase B, interleaver in reset) until the first trip | at least 1 (flag) | 1 | 1 (every corner) | extracted start-up block | met |
| `startup_en_low_holds`: EN low after a start-up leaves RUN high: the units keep their phases, nothing is dumped (R4-4) | at least 1 (flag) | 1 | 1 (every corner) | extracted start-up block | met |
| `startup_reenable_holds`: EN rising again with VOUT at 0.80 V: RUN and the precharge gate stay high (no hold, no precharge) | at least 1 (flag) | 1 | 1 (every corner) | extracted start-up block | met |
| `startup_reenable_margin`: EN rising with VOUT at 0.80 V: the precharge enable's delay less the detector's decision time | at least 1 ns | 5.351 | 5.261 (ff_1v71_100c) | extracted start-up block | met |
| `startup_reenable_low`: EN rising again with VOUT at 0.3 V: RUN low and the precharge on until VOUT passes the trip, then RUN high | at least 1 (flag) | 1 | 1 (every corner) | extracted start-up block | met |
| `enlow_current`: EN low after the IP has run, no load, VOUT held at 0.80 V by a source behind 100 ohm onto the domain's 200 pF, CLK running: VIN and VDDC current together | at most 5 uA | 1.392 | (tt only) | extracted unit and start-up block, other blocks schematic | met |
| `enlow_run_held`: EN low after the IP has run: RUN stays high and CK stays low (the units hold their phases) | at least 1 (flag) | 1 | 1 (every corner) | extracted unit and start-up block, other blocks schematic | met |
| `enfall_peak_0ma`: Highest VOUT from EN falling at no load (four points of a firing period) to 200 ns after EN rises again 100 ns later | at most 880 mV | 805.3 | 816.9 (ff_hot) | extracted unit and start-up block, other blocks schematic | met |
| `enfall_peak_2ma`: Highest VOUT from EN falling at 2 mA (four points of a firing period) to 200 ns after EN rises again 100 ns later | at most 880 mV | 820.7 | 828.9 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `enfall_reenable_0ma`: No load, EN rising again 100 ns after it fell (VOUT near 0.80 V): EN to VOUT at 0.78 V, 0 when held there | at most 500 ns | 0 | 0 (every corner) | extracted unit and start-up block, other blocks schematic | met |
| `enfall_reenable_2ma`: 2 mA, EN rising again 100 ns after it fell (VOUT has sagged below the trip): EN to VOUT at 0.78 V | at most 500 ns | 13.7 | 64.13 (ss_cold) | extracted unit and start-up block, other blocks schematic | met |
| `startup_peak`: Highest VOUT during start-up at 1 mA, to 200 ns after VOUT first reaches 0.78 V | at most 880 mV | 815.1 | 825.8 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `first_fire_ss_1v89`: First unit firing after the 0.2 to 2 mA step at slow transistors, 1.89 V, most flying capacitance (second review, case 1) | at most 8 ns | not run at tt | 6.769 (ss_1v89) | extracted unit and start-up block, other blocks schematic | met |
| `cmp_delay_ff`: CK rising to TRIG rising at 1 mV overdrive, worst of 100 comparisons (budget at ff_hot) | at most 0.3 ns | not run at tt | 0.2775 (ff_hot) | schematic | met |
| `cmp_delay_ss`: CK rising to TRIG rising at 1 mV overdrive, worst of 100 comparisons (budget at ss_cold) | at most 0.6 ns | not run at tt | 0.4553 (ss_cold) | schematic | met |
| `cmp_trig_missing`: Comparisons 1 mV below that gave no TRIG | at most 0 (count) | 0 | 0 (every corner) | schematic | met |
| `cmp_trig_above`: TRIG pulses from comparisons 1 mV above | at most 0 (count) | 0 | 0 (every corner) | schematic | met |
| `cmp_runts`: TRIG pulses narrower than full width or short of 90% of VDDC, near a tie (1 uV) included | at most 0 (count) | 0 | 0 (every corner) | schematic | met |
| `ck_runts`: CK pulses narrower than 400 ps while EN toggles at several phases of CLK | at most 0 (count) | 0 | 0 (every corner) | schematic | met |
| `cmp_shift_1v71`: Trip shift of the comparison that follows a trip after four "above"s: plain trip less the trip of that comparison, at 1.71 V, 0 and 100 C | at least 2, at most 8 mV | not run at tt | 3.216 (ss_cold temp=0 vdd=1.71) | schematic (comparator, clock tree), routed interleaver | met |
| `cmp_shift_1v89`: Trip shift of the comparison that follows a trip after four "above"s: plain trip less the trip of that comparison, at 1.89 V, 0 and 100 C | at least 2, at most 8 mV | not run at tt | 3.065 (ss_cold temp=0 vdd=1.89) | schematic (comparator, clock tree), routed interleaver | met |
| `startup_trip_mismatch`: VOUT at which the start-up detector trips, every one of 30 mismatch samples | at least 400, at most 600 mV | 529.2 (worst of 30 samples) | 582.4 (ss_cold sample 3) | extracted start-up block | met |
| `startup_ramp_1us`: VOUT when RUN rises, VIN from 0 in 1 us with EN on VIN, 456 pF and 1 mA on VOUT | at least 400 mV | 607.8 | 535.9 (ff_hot) | extracted start-up block | met |
| `startup_ramp_10us`: VOUT when RUN rises, VIN from 0 in 10 us with EN on VIN, 456 pF and 1 mA on VOUT | at least 400 mV | 578.6 | 491.3 (ff_hot) | extracted start-up block | met |
| `startup_ramp_100us`: VOUT when RUN rises, VIN from 0 in 100 us with EN on VIN, 456 pF and 1 mA on VOUT | at least 400 mV | 565.9 | 468 (ff_hot) | extracted start-up block | met |
| `startup_ramp_rose`: RUN rose and stayed high on each of the three VIN ramps | at least 1 (flag) | 1 | 1 (every corner) | extracted start-up block | met |
| `offset_sigma_corners`: Comparator offset sigma, untrimmed, fixed-seed mismatch run, at the slow and fast corners | at most 8 mV | not run at tt | 4.346 (ff_hot, sigma of 30 samples) | schematic | met |
| `dead_ab_mismatch`: Dead time, phase A to B, every one of 30 mismatch samples | at least 100 ps | not run at tt | 179 (ff_hot sample 21) | extracted unit | met |
| `dead_ba_mismatch`: Dead time, phase B to A, every one of 30 mismatch samples | at least 100 ps | not run at tt | 169.7 (ff_hot sample 12) | extracted unit | met |
| `cmp_noise_estimate`: Comparator input-referred noise, rms: an estimate from .noise, the evaluation phase frozen at a tie and integrated over 1 / (2 t_int) (design budget 1 mV) | at most 1000 uV | 520.1 | 721.1 (ff_hot) | schematic | met |

#### signoff/unit.toml: SIGNOFF PASS

Binding rows of the specification:

| row | limit | tt | worst (where) | netlist | state |
|---|---|---|---|---|---|
| `unit_efficiency`: One unit at 31.25 MHz with VOUT held at 0.80 V: power into VOUT over all power from VIN, gate drive included | at least 52 % | 70.96 | 63.27 (ss_cold) | extracted unit | met |

The project's own rows:

| row | limit | tt | worst (where) | netlist | state |
|---|---|---|---|---|---|
| `rings_tied`: Wells and tap rings of the drawn unit that reach no supply port through metal (layout/ring_ties.py) | at most 0 rings | 0 | (no corner applies) | drawn unit (GDS) | met |

The drawn layout (signoff's DRC and LVS):

| check | requirement | result | state |
|---|---|---|---|
| DRC of cell unit | no violation | no violation | met |
| LVS of cell unit | layout matches schematic | 61 devices and 5 ports match | met |

<!-- datasheet-table: end -->

## Known limits

Open items are listed in signoff/pending, and these affect you:

- **Efficiency fails at 1.71 V and 100 C.** At 0.80 V and 1.5 mA it is
  49.73% with fast transistors (corner ff_1v71_100c) and 51.86% with slow
  ones (row efficiency_ss_hot), against 52% (row efficiency, bench eff in
  the CI run of ec696d3; 52.30% at ss_cold). At 1.71 V each
  firing moves only Cu x 0.11 V, so the units fire about 440 times a
  microsecond, and the driver's and the controller's energy a firing are
  the largest losses. Three attempts at the unit's sizes did not reach
  52% there (docs/design-notes.md, 89 to 92).
- **Pairs of firings at light load on a real chip.** The comparator shifts
  its trip by 3.07 mV (slow transistors, 1.89 V, 0 C) to 5.36 mV (fast,
  1.89 V, 100 C) for the comparisons that follow a trip after two
  "above"s (bench cmp_shift at tt, ss and ff, 1.71 and 1.89 V, 0 and
  100 C, the CI run of ec696d3), so that a late decision at light load fires no
  second unit: that comparison finds VOUT at most 1.76 mV (two drifts of
  0.2 mA) under the trip. ngspice adds no noise to a transient: the
  smallest margin, 1.31 mV, is about two sigmas of the comparator's noise
  (an estimate of 0.55 to 0.72 mV rms from .noise), and pairs under
  noise are not simulated.
- The routed interleaver's minimum pulse width slack is -0.132 ns at the
  kit's slow Liberty (ss, 1.60 V, 100 C): TRIG's low time of 0.576 ns at
  ss_cold against the flops' 0.71 ns there. On transistors every TRIG is
  taken at every corner run (bench tie).
- The comparator and the clock tree are simulated as schematics with
  estimated wire loads; their drawings missed their rows.
- Benches reg and reg_b cap ngspice's time step at 200 ps, which can decide
  a comparison near the trip wrongly: at tt it reads the ripple at 2 mA low
  (24.89 mVpp at a 25 ps cap against 21.55 at 200 ps on the deck of the CI
  run of af7a69b; docs/design-notes.md, 84). Bench reg_pair runs at 25 ps
  and bench eff at 20 ps.
- S3's on-resistance is 53.2 ohm at ss, 1.71 V, 100 C, against the project's
  50 ohm budget (42.6 ohm at ss_cold, extracted unit). The whole regulator
  met every row at that point on the schematic.
- The grid of the full range (docs/corners.md, `make corners` on dcc8a7f,
  2026-12-21) met every row at all 16 points, but on an earlier circuit:
  the unit before its redraw and trim, the start-up block's schematic and
  the comparator without its shift. It has not been run on this circuit.
- CI takes 59 to 68 minutes on 8 cores (the CI runs of ec696d3 and 4ad439e) against its 30-minute aim.
