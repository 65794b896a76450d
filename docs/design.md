# dogtrot design

The design document of dogtrot: its conditions, blocks and ports, how it
works, the budgets that the specification's rows leave to each block, and how
its benches are built. Limits are the specification's (locked in
`signoff/dogtrot.limits.toml` and `signoff/unit.limits.toml`); every other
number here is a design budget, with its reason. Figures name the run that
made them. The unit (driver and 2:1 cell) is drawn and extracted, and every
bench that instantiates it simulates its extracted netlist; the other blocks
are schematic simulations; where a figure came from the schematic before the
unit was drawn, its run says so.

## Conditions

| name | value |
|---|---|
| VIN, VDDC | 1.71 / 1.80 / 1.89 V, one 1.8 V rail brought in on two pins |
| VREF | 0.80 V (0.70 to 0.85 V in the model) |
| CLK | 500 MHz from outside, 100 ps edges |
| load | 0 to 2 mA at VOUT, on 200 pF that is the domain's own; at ff_hot at least the IP's own leakage into VOUT (about 7.9 uA, bench enlow), since the loop cannot take charge away |
| temperature | 0 to 100 C |
| CI corners | tt 1.80 V 27 C; ss_cold ss 1.71 V 0 C, res and cap low; ff_hot ff 1.89 V 100 C, res and cap high; ss_1v89 ss 1.89 V 100 C, res and cap high (the project's own) |

Each corner pairs its transistors with the MIM and resistor corner that hurts
it: the least flying capacitance where capacity is short (1.71 V), the most
where the packet sets ripple and first firing (1.89 V). ss_1v89 is the
project's fourth corner: the packet is as large as at ff_hot while the
comparator, interleaver and driver are slow, so first firing is tightest
there. It is hot because at 1.89 V the kit's slow gates are slower hot than
cold (two kit inverters in series at ss, 1.89 V: 69.5 ps at 0 C, 71.1 ps at
100 C). `make corners` runs the whole grid of the range (ss ff sf fs, 1.71
and 1.89 V, 0 and 100 C) and `make crossings` the block benches at the
crossings; their results are in `docs/corners.md`.

## Block diagram

```
            VDDC                                         VIN
             |                                            |
 CLK --[clktree]--CK--> [cmp] --TRIG--> [interleaver] --PH[7:0]--> 8 x [unit] --> VOUT
 EN  ----'  (EN gates CK)  ^  INP=VREF   (self-correcting Johnson,  (gdrv + sc_cell)    |
                           |  INN=VOUT    odd outputs inverted)      ^ RUN              |
 VREF ---------------------'                ^ run                    |                  |
 EN  ---> [startup] --RUN-------------------'------------------------'  PMOS precharge VIN->VOUT
```

## Blocks and ports

| block | file | ports | job |
|---|---|---|---|
| clktree | spice/clktree.sp | VDDC VSS CLK EN CK | buffers the outside clock to the comparator; no CK edge and no runt while EN is low or changing; its input stage stops toggling with CLK while EN is low |
| cmp | spice/cmp.sp | VDDC VSS INP INN CK TRIG BELOW | StrongARM sampling on CK rising; an SR latch holds the decision as BELOW; TRIG rises once for each comparison that finds INN (VOUT) below INP (VREF), full width or absent, never a runt |
| interleaver | rtl/interleaver.sv | trig run ph[7:0] | 8-stage Johnson register clocked by trig: each trigger toggles exactly one output; odd outputs inverted; any illegal state returns to the ring within 8 triggers; reset (every PH 0, phase B) while run is low, released in step with trig, one unit a trigger; run is RUN, which does not fall with EN, so EN low holds the ring (no trig) |
| gdrv | spice/gdrv.sp | VIN VOUT VSS PH RUN G1 G2 G3 G4 | non-overlap driver on VIN; G1, G2, G4 swing VSS to VIN, G3 VOUT to VIN; while RUN is low it holds phase B whatever PH says; RUN low means power-up before the first trip, a precharge or the supply not good, never EN low alone |
| sc_cell | spice/sc_cell.sp | VIN VOUT VSS G1 G2 G3 G4 | series-parallel 2:1 cell: S1 (PMOS, VIN-CT) and S2 (NMOS, CB-VOUT) on in phase A; S3 (NMOS, CT-VOUT) and S4 (NMOS, CB-VSS) on in phase B; flying cap Cu of cap_mim_m3_1, bottom plate (met3) on CB |
| unit | spice/unit.sp | VIN VOUT VSS PH RUN | gdrv and sc_cell: the core that is drawn |
| startup | spice/startup.sp | VIN VSS VOUT EN RUN | PMOS precharge of VOUT from VIN while EN is high (its enable delayed by td, 6 to 7 ns), the supply is good and VOUT is below the trip; a detector, on from EN rising until it trips, trips at 0.44 to 0.57 V once VIN is good (about 1.4 V) and sets the trip latch, which sets a started latch; RUN = started and no precharge: low from power-up to the first trip and while a precharge runs, not cleared by EN (EN low stops CK, so the units hold); EN low clears the trip latch and turns the detector and precharge off |
| dogtrot | spice/dogtrot.sp | VIN VDDC VSS VOUT VREF CLK EN | the top: clktree, cmp, interleaver, 8 units, startup |

VDDC feeds exactly the comparator, the clock tree and the interleaver, so
their power is the current of one pin; everything else draws from VIN.
Efficiency counts both pins. The interleaver's gate netlist is made from the
RTL by Yosys on sky130_fd_sc_hd (`make rtl`) and simulated with the kit's
cells.

Switch terminals. S3's body is a deep-n-well p-well tied to VOUT, which is
never above CT; S2's body is on VSS, never above either of its terminals (a
body on CB would be driven above VOUT at start-up and forward-bias). S1's
n-well is on VIN. Every gate, drain and source stays within VSS and VIN in
normal operation; the bottom plate's dip below VSS as phase B starts is
quantified under "Bottom plate below VSS".

## Operation

Phase A (PH = 1): CT at VIN, CB at VOUT, the cap in series between them.
Phase B (PH = 0): CT at VOUT, CB at VSS, the cap across the output. Each
toggle of a settled unit moves a packet q = Cu (VIN - 2 VOUT) into VOUT, so
the converter's capacity is q x 500 MHz and, after a load step, the output
falls back to VREF in about q / Iload. Every unit's flying cap stays on VOUT
through two switches, so the array adds about 8 Cu to the domain's 200 pF:
VOUT's capacitance is 456 pF.

Control. The comparator decides on every CK rising edge (every 2 ns). A
decision "below" sends one TRIG pulse; the interleaver toggles the next unit;
unit k fires at triggers k+1, k+9, ... A unit therefore switches at most at
500 MHz / 16 = 31.25 MHz and sits at least 16 ns in each phase. With every
second output inverted, four units sit in phase A and four in phase B once
the ring has turned once. From reset every unit is in phase B: an even unit
leaves it at its stage's first toggle, an odd one at its second, so the
units leave phase B one a trigger and the first turn after reset fires only
at the even stages' triggers (section "Interleaver"). Start-up takes the
ring round more than once (from the trip, about 0.5 V, to 0.78 V is 11 to
16 packets), so the regulator is on a released ring when it reaches VREF;
the interleaver is reset again only by a precharge or a supply loss, not by
EN.

Start-up. EN rises with VOUT and the flying caps at 0 V. While RUN is low
every unit sits in phase B, so the precharge lifts VOUT and all eight flying
caps together, with no charge dumped from VIN. The detector trips, the
latches set RUN, the interleaver leaves reset on the next triggers and the
units step to phase A one a trigger, each adding about (VIN - 2 VOUT) Cu /
456 pF to VOUT. EN low afterwards stops CK and leaves RUN high: the units
hold their phases (section "Start-up").

## The packet: the central trade

The packet's spread over the range is
(1.89 - 1.60) x 1.115 / ((1.71 - 1.60) x 0.89) = 3.3 (supply and MIM
corner). First firing at 1.89 V and cap high caps Cu; capacity at 1.71 V and
cap low wants more. With VOUT's mean at VIN / 2 less the drop of a converter
that fires on every comparison, the mean at 2 mA and 1.71 V is about

    VOUT = VIN / 2 - Iload / (2 Cu fCK)

The first circuit had Cu = 28 pF (24.9 pF at cap low): 855 - 80 = 775 mV in
that estimate, and 776.5 mV measured at ss_cold (CI run of 0048f05, bench
reg): at 2 mA and 1.71 V a unit fired on every CK at every process, the loop
had no control left, and the regulation row (760 to 840 mV) held by 16.5 mV.
The design aims for at least 20 mV to the window's edge at every 1.71 V
point, so Cu went up, not a packet selected by VIN (a second cell in each
unit switched in by a supply detector would add a comparator, a mode change
and its own start-up case to each unit):

| Cu (tt) | cap low | capacity at 1.71 V, VOUT 0.80 V | estimated VOUT at 2 mA, 1.71 V | packet at 1.89 V, cap high | q / 2 mA |
|---|---|---|---|---|---|
| 28 pF | 24.9 pF | 1.37 mA | 775 mV | 9.1 pC | 4.5 ns |
| 32 pF | 28.5 pF | 1.57 mA | 785 mV | 10.4 pC | 5.2 ns |

Cu = 32 pF: 20 cap_mim_m3_1 of 28.12 x 28.12 um, 1.600 pF each from the
kit's model (2.00 fF/um2 and 0.19 fF/um). The cost is 0.7 ns more of the
fall from the packet's peak at 1.89 V, which the first-firing budget carries
(below), and 14% more bottom-plate charge. The switches were not scaled:
2 Ron Cu = 2 x 42 ohm x 32 pF = 2.7 ns at ss_cold, five time constants in a
16 ns half period.

On the extracted unit (`make corners` on 5c9226a, docs/corners.md,
2026-12-20; benches reg and reg_b, the worst of eight step phases): at every
1.71 V point of the range a unit fires at every comparison and the mean VOUT
at 2 mA is 787.0 to 787.5 mV, 27 mV inside the window (the 20 mV aim is kept
by 7 mV); at 1.89 V first firing is 6.71 to 7.34 ns (worst fs, 1.89 V, 0 C)
and ripple 24.7 to 30.8 mVpp (worst ss, 1.89 V, 0 C); every row is met at
all 16 points. On the schematic with estimated wire loads before, the same
grid gave 785.2 to 785.6 mV, 6.54 to 7.01 ns and 19.8 to 32.2 mVpp. Before
the change of Cu, 28 pF gave 776.5 mV at ss_cold and 6.30 ns at ss_1v89; with 32 pF,
785.1 mV and 6.91 ns (`signoff sim signoff/dogtrot.toml reg --corner
ss_cold,ss_1v89` on commit a9cfbb2).

## Budgets

| first firing, 1.89 V, cap high, worst step phase | ns |
|---|---|
| output falls from the last packet's peak to VREF (at most q / 2 mA) | 5.2 |
| wait for the next CK rising edge | 2.0 |
| StrongARM and SR latch to TRIG (bench cmp_block, 1 mV, ff_hot) | 0.29 |
| interleaver as built, TRIG to PH into the units' drivers and the floorplan's wires (routed block, bench il_block, ff_hot) | 0.46 |
| gate driver with dead time, PH to first gate edge | 0.4 |
| total (limit 8) | 8.35 |

The sum is a bound (its first term is, below). At the slow corner at
1.89 V the logic is slower (TRIG to PH 0.58 ns at ss_1v89 on the routed
block, bench il_block; the comparator 0.46 ns at ss_cold) while the packet
is as large. Measured on the routed interleaver, the extracted unit and
start-up block and the other blocks schematic (benches reg and reg_b at
ss_1v89 in the CI run of ec696d3): first firing at most 6.77 ns over the
eight peak steps and the four trip steps, 1.23 ns inside the limit (peak
steps k = 0 to 7: 5.79, 5.54, 5.29, 5.06, 6.77, 6.52, 6.28, 6.03 ns; trip
steps 3.64, 3.14, 2.64, 2.16 ns); the grid's figures, from an earlier
circuit, are in docs/corners.md. Bench reg_pair, the step after a
light-load pair or the trip nearest a tie: 6.60 ns at ss_1v89, 6.31 ns at
ff_hot and 6.67 ns at ss, 1.89 V, 0 C (the same run).

The first term is a bound: the packet's peak sits about half a packet
(q / 456 pF / 2) above VREF, not a whole packet, so the measured first
firing is well inside it (below). It holds because a light-load event
fires one unit: the comparison after a trip that follows two "above"s
needs VOUT 3.1 to 5.4 mV lower over the range (section "Comparator"), so
a drift of 0.88 mV a comparison at 0.2 mA fires no second unit before the
first one's packet arrives. Without the shift a late trip at light load
fires a pair one CK period apart, VOUT peaks two packets up (822 to 833 mV
at 1.89 V) and a step after it first fires 10.7 to 11.7 ns later (bench
reg_pair, design notes 85 and 99). A step that lands just before that
comparison and lowers VOUT by less than the shift lets it decide "above",
and the firing then comes from the packet's peak, within the same bound:
bench reg's step k = 0 (0.05 ns after the event's last firing) reads
5.79 ns at ss_1v89 (the CI run of ec696d3), where without the shift that
comparison fired (design note 88). The stretch of 4 ns at typical is out of
reach at the worst step phase: the CK wait and the fall alone take 2.0 +
3.1 ns there.

| power at 1.5 mA, VOUT 0.80 V, 1.71 V | ss_cold | ss, 100 C | ff_1v71_100c |
|---|---|---|---|
| ideal 2:1 input, VIN x Iout / 2 (mW, estimate) | 1.28 | 1.28 | 1.28 |
| toggles a second, estimate Iout / q, q = Cu (VIN - 2 VOUT) (at most 500 M) | 470 M (cap low) | 470 M | 470 M |
| toggles a second, measured (bench eff, firings_per_us) | 445 M | 441 M | 444 M |
| gate energy a toggle (bench unit, egate_pj) | 1.23 pJ | 1.31 pJ | 1.43 pJ |
| VIN power, measured (bench eff, p_vin_mw) | 1.864 mW | 1.893 mW | 1.943 mW |
| VDDC power, measured (bench eff, p_vddc_mw): comparator, clock tree, interleaver | 0.404 mW | 0.421 mW | 0.449 mW |
| efficiency, measured (bench eff; limit 52%) | 52.54% | **51.97%** | **49.85%** |

Measured figures: `signoff sim` of benches eff and unit on commit 05c3ae9,
2026-12-21, the unit and the start-up block extracted, the other blocks
schematic; bench eff over 8 whole turns of the ring with a 533 ohm load
(about 18 minutes a corner on one core). tt, ff_hot and ss_1v89 were not
run with this window on this circuit (59.5, 59.1 and 61.7% with the
earlier window and the untrimmed unit, CI run of af7a69b). With a 1.5 mA
current source in place of the resistor (deck parameter ilc, run once by
hand at ff_1v71_100c): 49.91%, against 49.85% with the resistor. The efficiency misses its row at both
hot 1.71 V points (signoff/pending). At 1.71 V the losses are, a firing:
the driver's gate energy (1.2 to 1.4 pJ from VIN; its split by stage is in
"Gate driver" below), VDDC's energy above its no-load 0.18 mW (about 0.6
pJ: the comparator's decision and TRIG on every "below", the interleaver
on every firing), and the bottom plate's charge (about 4% of the output's
charge); the off switches' leakage hot is small beside them (the whole
IP's VIN current at its operating point 23 uA at ff_1v71_100c).

| other budgets | value |
|---|---|
| switch on-resistance, each of S1-S4, at the CI corners (rows ron_s1..ron_s4) | at most 50 ohm |
| settling of each phase's two switches in series over the range (below) | rout Cu at most 3.2 ns, 5 time constants in the 16 ns half period |
| gate drive of S2 and S3 | VIN - VOUT = 0.91 V at ss_cold, near threshold: low-Vt devices, sized there |
| dead time between opposing switches | at least 100 ps at ff_hot (every mismatch sample), at most 400 ps at ss_cold |
| comparator offset sigma (limit 8 mV) | design 5 mV |
| comparator delay to TRIG at 1 mV overdrive | at most 0.3 ns at ff_hot, 0.6 ns at ss_cold |
| ripple at 2 mA (limit 60 mVpp) | q / 456 pF = 23 mV at 1.89 V, cap high, plus the loop's droop |
| start-up at 1 mA (limit 500 ns) | precharge of 456 pF to the trip, then the converter |
| VOUT during start-up | never above 0.88 V |
| start-up detector static current | at most 5 uA |

### Switch on-resistance at its worst corner

The 50 ohm a switch comes from settling: at full rate a unit holds each
phase for 8 CK periods, 16 ns, and the packet moves through the phase's two
switches in series (S1 and S2 in phase A, S3 and S4 in phase B) into Cu.
Five time constants in 16 ns leave e^-5 = 0.7% of the packet unsettled, so
the budget is rout Cu at most 3.2 ns, where rout is the series pair's
resistance; 50 ohm a switch with the 32 pF Cu gives 3.2 ns. The per-switch
figure is what the rows ron_s1 to ron_s4 hold at every corner. S1 is worst
at ss_cold (the least gate drive), S4 with fast transistors (the largest
packet current): both are as narrow as about 46 ohm at that corner allows
(84 and 22.5 um), since every um of a switch is charged at every firing,
about 440 times a microsecond at 1.71 V and 1.5 mA.

S2 and S3 have only VIN - VOUT of gate drive, and their mobility falls with
heat, so their worst is slow, 1.71 V and 100 C, outside the CI corners. Bench
unit at that point on the extracted unit (`signoff sim` of bench unit at
ss_cold with temp = 100, commit 05c3ae9, 2026-12-21): S1 47.0, S2 47.6, S3
53.6, S4 46.4 ohm; rout 96.2 ohm, the settling time constant over Cu (both
phases together); dead times 298 and 329 ps. S3 alone is above 50 ohm
there (no row holds that point), and rout Cu = 96.2 ohm x 30.2 pF = 2.90 ns:
5.5 time constants in the half period, 0.4% of the packet unsettled, inside
the budget. S2 and S3 stay at 96 and 60 um: narrower, they cost this
point's resistance for little energy (at 90 and 54 um, 50.9 and 59.3 ohm
for about 0.1 point of efficiency), and wider, their gates cost energy at
every firing (20% more width in both would bring S3 to about 45 ohm there
for about 0.1 pJ a toggle, a third of a point of efficiency at 1.71 V). The
whole regulator's rows at that point other than efficiency were met on the
unit before its trim (make corners, the grid's ss, 1.71 V, 100 C).

## Capacity at 1.71 V

At 1.71 V the converter runs at full rate at every process and temperature,
so the mean VOUT at 2 mA is set by capacity, not by the comparator:

    Iload = Cu (VIN - 2 VOUT) fCK - losses

With Cu = 28.5 pF (cap low), VIN = 1.71 V and fCK = 500 MHz, the ideal
capacity is 28.5 pF x (1.71 - 1.60) x 500 MHz = 1.57 mA at VOUT 0.80 V, and
it equals the load at VOUT = 0.785 V: 28.5 pF x 0.14 V x 500 MHz = 2.0 mA.
The grid measures 785.2 to 785.6 mV at all eight 1.71 V points, each 25.2 to
25.6 mV above 760 mV (docs/corners.md). The load is resistive, sized for
2 mA at 0.80 V, so it draws 1.964 mA at 785 mV; a load that drew a full 2 mA
there would sit about 1.3 mV lower (the drop below VIN / 2 scales with the
load: 70 mV x 0.036 / 1.964). No loop control is left at these points: a
load above about 2 mA, or any loss of packet charge (switch resistance,
bottom-plate charge), lowers VOUT directly. At 1.80 V (tt) the loop fires at
0.60 of the comparisons and at 1.89 V at 0.36 to 0.38.

## Regulation window with a 3-sigma offset

The comparator's offset moves the level that the loop regulates to one for
one: a comparator that reads VOUT high by its offset holds VOUT low by it.
Offset sigma over 30 fixed-seed mismatch samples (bench cmp_offset,
schematic, 2026-12-20): 3.43 mV at tt, 3.41 mV at ss_cold, 3.52 mV at
ff_hot. At 2 mA the loop still regulates (fires at fewer than every
comparison) at 1.80 and 1.89 V; the lowest mean VOUT among those points is
797.7 mV at tt (bench reg, 0.60 firings a comparison; `signoff sim
signoff/dogtrot.toml reg --corner tt`, 2026-12-20). With 3 sigma of offset
against it, 797.7 - 3 x 3.43 = 787.4 mV, 27.4 mV inside 760 mV. At the top,
the highest regulated mean is 803.7 mV (ss, 1.89 V, 100 C, make corners on
5c9226a, extracted unit) and 803.7 + 3 x 3.52 = 814.3 mV, 25.7 mV inside
840 mV. At 1.71 V the loop is
saturated at about 785 mV, 15 mV below VREF: an offset that lowers the
comparator's threshold by less than that leaves VOUT where capacity puts
it, and a larger one makes the loop regulate at the threshold, which is
still above 785 mV. Mismatch of the flying caps and switches is not in
these figures.

## Clock tree (spice/clktree.sp)

CLK -> NAND2(CLK, CEN) (CLKB) -> inverter (CLKI). EN -> Schmitt inverter ->
inverter (ENS) -> negative-edge flip-flop (master transparent while CLK is
high, slave while CLK is low) -> ENL -> NAND2(CLKI, ENL) -> inverter -> CK.
ENL changes only just after CLK falls, while the NAND is already held by CLKI
low, so CK has no edge and no runt while EN is low or changing. A master that
samples EN exactly as CLK falls has the whole 1 ns low phase to resolve
before the slave closes (estimated from the latch's regeneration time
constant, not simulated). The Schmitt input turns a slow EN into one clean
edge. CK is low while EN is low. CK drives about 20 fF (comparator and
route).

Clock enable. CEN = ENS or ENL gates the input stage, so that while EN is
low the input NAND, the latches' clock gates and the CK NAND do not toggle
with the outside CLK (with a plain input inverter they drew 9.6 uA from VDDC
at tt with EN low, bench enlow; 0.06 uA with CEN). CEN rises with the Schmitt
output, one gate before the master's input, so a CLK high phase cut short by
CEN rising meets a master that already sees EN high, while ENL is still low
and CK held; it falls only after ENL has fallen, when CK is already held low,
so a cut CLK edge never reaches CK. The first CLK pulse after CEN rises may
be short; the master then has the following 1 ns low phase to resolve, as
for an EN edge at CLK falling (not simulated).

## Comparator (spice/cmp.sp)

A StrongARM with an LVT input pair (14 / 0.35 um a side, 13 um in two
fingers and a 1 um slice, below; at 0.80 V of common mode a standard nfet sits at its threshold), precharged while CK is
low and evaluating while it is high. INP = VREF (0.80 V behind 500 ohm onto
2 pF: the pair's kickback lands there), INN = VOUT (on 456 pF).

Settled decision. Near a tie both StrongARM outputs OA, OB sag together
towards mid-rail before they split. A set signal needs one output low and
the other back above a high threshold (HA, HB: inverters with a 2:1 PMOS and
a weak L = 0.25 NMOS, about 1.0 V, above the NOR's input threshold of about
0.6 V), so no set signal rises while both sag:
SBL = NOR(OA, HB) is a settled "below", SAB = NOR(OB, HA) a settled "above".
OA and OB carry identical loads. A NOR2 SR latch holds the decision as BELOW.

TRIG: one pulse for each comparison that finds INN below INP. It rises at
the settled decision and is cleared through RST = NOR(CK, CKD), CKD being CK
through two minimum inverters: RST falls as soon as CK rises (it never fights
an early decision) and rises about 0.12 ns (tt) after CK falls; the TRIG
latch and driver add 0.48 ns. The pulse is CK's high time plus about 0.6 ns
less the decision time (1.34 ns at tt), and still about 0.6 ns for a
decision that comes just before CK falls: full width or absent. A "below"
also ends only once OA (OB) has precharged after CK falls, which at ss_cold
sets the pulse's end: TRIG is high 1.42 ns and low 0.576 ns at 40 mV of
overdrive, its narrowest pulse 1.10 ns (bench cmp_block with the routed
interleaver, 2026-12-21; the flow's pulse width check, section "Interleaver
flow", and design notes 66 and 69).

TRIG's driver goes straight to the interleaver's 23 flop clock pins, with no
clock tree: 8 um PMOS (four fingers) and 2 um NMOS for about 60 fF (the
pins' 41 fF, the block's own 19.4 fF of routed wire, 6 fF of route to it,
with a PH flop per stage; 13 pins and 13.7 fF now);
OA's and OB's precharge is 1 um and the TRIG latch's clear is sized up
(XMTA1 3 um, XMTB3 1 um) so that TRIG falls sooner. CK to TRIG at 1 mV of
overdrive is then 0.287 ns at ff_hot (row cmp_delay_ff, at most 0.3 ns) and
0.458 ns at ss_cold (bench cmp_block, 2026-12-20).

Threshold shift after a light-load trip. A "below" that follows an
"above" fires a unit whose packet reaches VOUT only after the next CK rise.
At light load that next comparison sees VOUT lower still (0.2 mA takes
0.88 mV a comparison off VOUT's 456 pF) and, when the trip's decision came
late, fired a second unit: VOUT then peaked two packets above VREF and a
load step after the pair waited past 8 ns (design notes 85 to 88 and 99).
So from the decision of a trip that follows two or more "above"s until the
next "above", the INP side loses the last 1 um of its 14 um (a slice on
the tail through a switch, XM1S and XMS1; the INN side's slice sits behind
a switch that is always on): "below" then needs VOUT 3.07 to 5.36 mV lower
over the range (bench cmp_shift, below). The comparison after a late
light-load trip finds VOUT at most two drifts, 1.76 mV, under the trip,
so it decides "above"; a 2 mA step (VOUT falls about 8.8 mV a comparison)
still fires the next comparison. A trip after a single "above" (1.5 mA at
1.71 V, where the efficiency row is thin) keeps the plain trip, and so
does a steady input near the trip (benches cmp_block and cmp_offset). At
1.71 V and 2 mA every comparison finds VOUT about 13 mV below VREF, so a
run under the shift still fires at every comparison.

The switch's gate is HOLDB = NAND(BELOW, AA). A1 ("the decision before
this one was above") is a latch open while SAB is low, A1 = not BELOW,
shut through an "above"'s SAB pulse; AA ("the last two decisions were
above") is a latch open while SAB is high, which each "above" loads with
A1 as held. Both are clocked inverters with clocked keepers, all minimum
devices, clocked by SAB and one inverter on it: no device fights another,
so they set at every corner. Each stack's clocked device sits at its
output, and SAB's own device shuts the one change under way at each edge
(BELOW falling as SAB rises cannot raise A1; A1 rising as SAB falls cannot
reach AAB). SAB's six gates and the inverter switch at every "above", the
rest only at a trip and at the "above" after it.

Bench cmp_shift measures the shift as the regulator meets it. Each run is
an episode from the operating point: two comparisons 20 mV below the trip
(which clear the history latches), four 20 mV above, then two test
comparisons from a stiff source onto the 456 pF. A bisection of ten runs
finds the plain trip (the level at which the seventh comparison turns
"below"), and a second finds the eighth's, with the seventh 2 mV under the
plain trip (a light-load trip); the shift is their difference. Rows
cmp_shift_1v71 and cmp_shift_1v89 ask at least 2 mV (twice the light-load
drift) and at most 8 mV (under a 2 mA step's fall in a comparison) at tt,
ss and ff, each at 1.71 and 1.89 V, 0 and 100 C. `signoff sim` of bench
cmp_shift in the CI run of ec696d3 (2026-12-22), shift in mV:

| transistors | 1.71 V, 0 C | 1.71 V, 100 C | 1.89 V, 0 C | 1.89 V, 100 C |
|---|---|---|---|---|
| tt | 3.54 | 4.77 | 3.98 | 4.71 |
| ss | 3.22 | 4.13 | 3.07 | 4.10 |
| ff | 4.00 | 4.92 | 4.56 | 5.36 |

Offset (Pelgrom): nfet_01v8_lvt's Vth mismatch is 5.46 mV um / sqrt(W L);
the pair at W L = 4.9 um2 gives 1.41 x 5.46 / 2.21 = 3.5 mV against a design
of 5 mV. The input pair is two separate instances, so each mismatch sample
draws both.

Offset sigma over 30 fixed-seed samples (bench cmp_offset, schematic,
2026-12-20): 3.43 mV at tt, 3.41 mV at ss_cold, 3.52 mV at ff_hot. Near the
trip the decisions alternate over up to about 1.5 mV (ff_hot, one sample),
since the kickback on VREF's pin depends on the last decision; the
regulator sees a soft trip, small beside its ripple. Transistor sizes: the
diffusions follow the kit's convention (nf = 1: ad = as = 0.29 W, pd = ps =
2 (W + 0.29); nf = 2: ad = 0.145 W, as = 0.29 W).

The comparator's input noise is an **estimate** from .noise (bench
cmp_noise): ngspice has no periodic noise analysis and its devices are silent
in a transient. A short transient of the clock tree and a free comparator at
a tie times the input pair's integration, t_int, from X leaving its peak after
CK rises to the latch NMOS reaching threshold. A second comparator, its CK
tied high and X, Y, OA and OB held by noiseless sources at their values in the
middle of that window, is the linearised integrator: the difference of the
currents into X and Y is its output, INN its input. The output noise is
integrated from 1 kHz to 1 / (2 t_int) and referred to the input by the
pair's gm. Since the pair keeps integrating through the latch NMOS after
t_int, the true window is longer and the estimate errs high; the precharge's
kT/C and the latch's own noise after regeneration are left out. The deck
stops with no figure if a resistor divider's 4kTR is off by 1% or any device
that reaches the output has a negative or non-finite density (the kit's trap
with a fully-on thick-oxide switch), and it runs on the sparse solver, since
KLU stops .noise.

| corner | tt | ss_cold | ff_hot | ss_1v89 |
|---|---|---|---|---|
| t_int, ps | 43.8 | 60.5 | 35.4 | 55.5 |
| input noise estimate, uV rms | 547 | 454 | 715 | 637 |

(`signoff sim signoff/dogtrot.toml cmp_noise --corner C`, 2026-12-20, on
the comparator schematic.) Nearly all of it is the input pair's channel
noise; the tail is common to both sides and cancels. At tt it is about a
sixth of the offset sigma (3.43 mV): the two in quadrature give 3.47 mV. The
design budget is 1 mV rms (project row cmp_noise_estimate, at most 1000 uV).

## Interleaver (rtl/interleaver.sv)

An 8-stage Johnson ring clocked by trig's rising edge, 13 flip-flops in all
(the ring, its feedback's lookahead pair, a release flag and the
synchroniser).
From reset (all stages zero) each trigger toggles exactly one stage: stage k
toggles at triggers k+1, k+9, ... of a 16-state ring. Once released, unit k
follows ph[k] = q[k] ^ (k odd).

PH from a gate on each stage. ph[k] = q[k] and run (k even), not q[k] and
done and run (k odd): one gate after the stage's flop, so that the ring's
flops keep light loads (the tight setup path starts at a stage, and the
kit's dfrtp_1 slows by about 9.5 ps/fF at the slow corner), PH falls with
run itself, and a PH gate switches only when its stage toggles. A first
build drove PH from a second flop per stage (23 flops in all): every flop's
clock pin swings on every trig, and at 1.71 V, where the units fire at
every comparison, that cost 0.15 mW of VDDC and the efficiency row at
ss_cold (design notes 72 and 73).

Release. Every unit rests in phase B (PH low) from reset. An even unit
leaves it at its stage's first toggle; an odd one, whose PH is the inverse
of its stage, is held low until the ring has filled once (done, set a
trigger after q[7] rises): its stage's first toggle (0 to 1) moves no PH,
and it enters phase A at its second. So the units leave phase B one a
trigger, never four at once. From reset, triggers 2, 4, 6 and 8 of the ring
toggle a stage and no PH; from the ninth every trigger moves exactly one PH.
done rises while every odd stage is 1, so each odd PH gate sees one input
move at a time and cannot glitch.

Self-correction. In the legal ring stage 0 changes only when all eight
stages are equal (all zero: it sets; all one: it clears) and otherwise keeps
its value, which is what the plain feedback ~q[7] gives on every legal state:
fb = q[0] ? ~(&q[7:1]) : ~(|q[7:1]). Stage 0 holds its value in an illegal
state while the shift copies it upwards, so the register becomes uniform
(legal) within 7 triggers; the logic bench finds at most 6 from all 256
states. For timing the two reductions are taken a trigger ahead, from
q[6:0] (which become q[7:1]), into flops of their own (all1, any1, reset to
0 as the ring is), so that fb is one inverting mux after a flop; stage 7's
flop still drives PH[7] and done. The ring's flops are reset flops (dfrtp): the kit's set flop rises
0.4 ns later from its clock at the slow corner.

Reset. While run is low the two-flop synchroniser and every other flop are
cleared asynchronously. After run rises, the synchroniser releases the
stages on the second trig edge, so the first toggle comes on the third, a
whole trig period after the release (no recovery race).

The logic bench (tests/logic/interleaver_tb.sv, on the RTL and on the gate
netlist of `make rtl` with the kit's cell models) checks: reset (run unknown
at power-up, low from 1 ns with trig toggling, then high: no output ever x
or z, ph all low through reset and the two synchroniser edges); the sequence
against a reference model of the ring and its release for 48 triggers, one
output toggling each time except the odd stages' first toggles; self-
correction from each of the 256 states forced into the stages (and their
reductions into all1 and any1, done forced high), legal within 8 triggers and then a whole
turn; run low in mid-sequence resets ph at once, then a clean restart. It
prints failures and unknown_outputs. The Icarus bench keeps Yosys' gates
(scripts/synth_interleaver.tcl); the transistor benches simulate the routed
block (below).

## Interleaver flow (flow/)

`make flow` (flow/run.sh) takes rtl/interleaver.sv through the kit's stock
OpenROAD-flow-scripts on sky130hd, from synthesis to the final database and
GDS, in build/flow/ (emptied first; nothing is written under FLOW_HOME, which
is /opt/orfs/flow when unset). It then times the routed block again with
OpenSTA in OpenROAD, one corner a session: the corner's Liberty, the kit's
own OpenRCX rules at the matching RC extreme (slow: max, fast: min), and the
committed SDC (flow/constraint.sdc, with the clock propagated). Last it
writes the routed block for simulation (flow/write_routed.tcl): its Verilog
and its SPEF at the kit's nominal RC, in build/flow/routed/. It prints four
figures, which the command bench `flow` in signoff/dogtrot.toml judges
(rows flow_violations, flow_setup, flow_hold and the project's
flow_min_pulse):

- `violations`: detailed routing DRC violations (the router's last count,
  checked against its report 5_route_drc.rpt) plus antenna violations (the
  last check_antennas after detailed routing, report drt_antennas.log); both
  must agree with the flow's own metrics (5_2_route.json);
- `setup_slack_ns` and `hold_slack_ns`: the worst of the slow and fast
  corners, recovery and removal checks included, with the 5% derate;
- `min_pulse_slack_ns`: the worst minimum pulse width slack at the flops'
  clock pins (the Liberty's min_pulse_width at the pin's slew) against
  TRIG's real pulses: its shortest low time on the SDC's waveform, then its
  narrowest pulse on a second waveform (flow/sta.tcl).

The script exits non-zero if the flow fails, a report or log is missing, a
count can't be read, or a corner leaves no constrained path or no pulse
width check. The flow's own `make lvs` fails as installed and is not run.

### Settings and why

| setting | value | why |
|---|---|---|
| synthesis | the RTL through Yosys' built-in slang frontend (SYNTH_HDL_FRONTEND = slang), the platform's tt Liberty; ABC_CLOCK_PERIOD_IN_PS = 800 | against the SDC's 2 ns ABC met the feedback at tt with small, slow gates (two or4_4 in series, 1.99 ns at the slow corner); 0.8 ns makes it map for speed |
| clock tree | none: flow/pre_cts.tcl (PRE_CTS_TCL) takes the clock away for the CTS step, so TritonCTS finds no clock net (CTS-0083, a warning) and builds nothing; post_cts.tcl reads the SDC again | TRIG goes straight from the comparator's driver to the 23 flops' clock pins: the stock tree (two clkbuf_8 levels) added 0.28 ns at tt to every first firing |
| port buffers | none: DONT_BUFFER_PORTS = 1 | the stock flow puts a buffer on every port before global placement (clkdlybuf4s15_1 here, 0.12 ns and more on each PH and on TRIG) |
| clock | TRIG, 2.0 ns (500 MHz), waveform {0 1.424}: its low time 0.576 ns | at most one TRIG per CK period; the low time is TRIG's shortest at ss_cold (below) |
| uncertainty | 0.08 ns setup, 0.05 ns hold | setup: TRIG's edge spread, CK to TRIG at 1 mV against 40 mV of overdrive (0.075 ns at ss_cold, 0.051 ns at ff_hot, bench cmp_block's set-up; a launch by a late decision and a capture by an early one shorten the period by it); hold compares an edge with itself |
| TRIG's edges | set_input_transition 0.11 ns rising, 0.17 ns falling | the comparator's 8 um / 2 um driver into the routed block at ss_cold (10 to 90%); a driving cell would add its own rise and fall delays and move the low time |
| RUN | driven as by inv_2; input delay 0.4 / 0.0 ns; set_max_delay 2.0 -ignore_clock_latency from RUN; no hold (removal) check from RUN | RUN is asynchronous: its fall clears the two-stage synchroniser and the PH flops at once, its rise is taken up by the synchroniser, whose release of the other flops (sync[1] to RESET_B) is timed as an ordinary recovery and removal path |
| PH[7:0] | output delay 0.0 ns max, 0.0 ns min; load 47 fF each | PH holds no register downstream: it must settle within the period. The load is the floorplan's: 260 um of route to the farthest unit driver (26 fF at 0.1 fF/um) plus that driver's PH input (21 fF, the extracted unit) |
| derate | set_timing_derate -early 0.95, -late 1.05 (cells and nets) | the specification's 5% |
| corners | CORNERS = slow fast: ss_100C_1v60 and ff_n40C_1v95 | the kit's Liberty extremes, both beyond VDDC's 1.71 to 1.89 V |
| repair | SETUP_SLACK_MARGIN 0.3 ns, HOLD_SLACK_MARGIN 0.05 ns; SKIP_CTS_REPAIR_TIMING = 1 and POST_CTS_TCL (flow/post_cts.tcl): the SDC read again, repair_timing, detailed placement | the repair works on estimated wires; repaired to zero, the routed wires at max RC took the last 0.13 ns |
| cells | nor4, or4, or4b and or4bb (every drive) added to DONT_USE_CELLS | four series PMOS: nor4_2 was the slowest gate of the feedback at the slow corner (setup -0.19 ns routed), or4_4 took its place (-1.41 ns) |
| tie cell | conb_1 padded one site each side before each legalisation (flow/pad_tie.tcl, from pre_cts.tcl too) | conb_1 beside some cells breaks npc.2 |
| floorplan | die 50 x 50 um, core 40 x 40 um, PLACE_DENSITY 0.40; PH pins on the top edge, TRIG and RUN on the bottom (flow/io.tcl) | about 740 um2 of cells, under half the core; PH towards the units |
| run | NUM_CORES = 1, OR_SEED = 1, one thread in each OpenROAD session | one core beside CI's simulations; a fixed router seed: the same sources give the same block (below) |

Floorplan wire budgets (until the top is drawn; spice/dogtrot.sp and the
benches carry them): TRIG from the comparator to the interleaver's pin under
60 um, 6 fF of route (inside the block its routed net, 13.7 fF, is in the
routed netlist); each PH 260 um to the farthest unit driver, 26 fF, plus the
driver's 21 fF input; RUN 600 um to the eight drivers and the interleaver,
60 fF plus the inputs. All at 0.1 fF/um of met2.

### Figures

Run: `make routed` (flow/run.sh, the flow bench's `make flow`, then the
SPICE writer) on the interleaver with PH from a gate on each stage,
2026-12-21, 92 s in the flow on one core; two runs gave the same routed
netlist (fingerprint c4b14140858ca05a). The pulse width figure is from
`make flow` with TRIG's low time at 0.576 ns (flow/constraint.sdc,
2026-12-21, the same netlist).

| figure | slow (ss_100C_1v60, RC max) | fast (ff_n40C_1v95, RC min) | row |
|---|---|---|---|
| routing DRC plus antenna violations | 0 | | at most 0: met |
| worst setup slack (ns) | +0.150 | +1.203 | at least 0: met |
| worst hold slack (ns) | +0.127 | +0.069 | at least 0: met |
| worst minimum pulse width slack (ns) | -0.132 (TRIG low 0.576 ns against 0.71 ns at a 0.17 ns fall) | +0.234 | flow_min_pulse, at least 0: **not met** |
| TRIG to PH, port to port (ns) | 1.04 to 1.61 | 0.36 to 0.80 | |

The routed block is 41 cells: 13 dfrtp_1 and 28 other cells, 9 of them
buffers the repair added (five buf_6 and two buf_4 on PH nets, none on
TRIG), no decap and no antenna diode. TRIG reaches the 13 clock pins over
13.7 fF of routed wire. Three PH nets are driven by and2_1 gates that the
repair left unsized (ph[6]: a 0.74 ns edge into 47 fF at the slow Liberty,
on its path from RUN), which is where the slow end of TRIG to PH comes
from; a set_max_transition on the design made the repair add buffer chains
instead (TRIG to PH up to 1.88 ns) and was not kept. (The first build of this round, a PH flop
per stage, gave 1.04 to 1.18 ns; its 23 clock pins on TRIG cost the
efficiency row, design note 73.)

TRIG's low time fails the slow Liberty: a "below" ends only once OA (OB)
has precharged after CK falls (SBL falls, then TQB rises, then TRIG falls),
so TRIG is high for 1.71 ns of the 2 ns period at ss_cold and 40 mV of
overdrive, and low 0.576 ns before the next early decision (bench
cmp_block's set-up). The flops ask 0.46 ns at the slow Liberty's lowest
slew, 0.71 ns at TRIG's 0.17 ns fall; at the kit's ss_n40C_1v76 Liberty,
nearer ss_cold, they ask 0.40 ns. The fix is in the comparator (a "below"
cleared sooner after CK falls, with no narrower pulse from a late decision):
not done in this round (docs/design-notes.md).

### What the regulator's benches simulate

Every bench and model deck that instantiates the interleaver simulates the
routed block as make flow builds it: build/routed/interleaver.sp, written by
`make routed` (flow/run.sh, then flow/routed_to_spice.py from the flow's
final Verilog and nominal SPEF). The kit's cells keep the pin order of
sky130_fd_sc_hd.spice; taps and fills are left out, decap and antenna diodes
kept (none in this build); each net's wire capacitance (the SPEF's total,
coupling included) is one capacitor to VSS, its resistance left out. The
netlist lives in build/routed/, not build/flow/, which the flow bench of
`signoff run` empties when it runs the flow again; `make test`, `make typ`,
`make bench`, `make corners`, `make crossings` and `make model` build it
first. The flow is deterministic (fixed router seed, one core, one thread a
session): two runs of the same sources gave the same Verilog and SPEF
(sha256 f160d16d2baba54d, the SPEF's *DATE line left out), and run.sh says
whether build/routed/interleaver.sp is the build it just made. The Icarus
logic bench keeps Yosys' gates (`make rtl`).

TRIG to PH on the routed block into the eight unit drivers with the
floorplan's 26 fF on each PH, TRIG from the comparator's 8 / 2 um driver
(bench il_block, schematic drivers, routed interleaver, this branch
2026-12-20; the ring's second turn, every unit released): worst 0.580 ns,
mean 0.515 ns at ss_1v89; worst 0.459 ns, mean 0.380 ns at ff_hot. The
synthesised netlist of the first release read 0.48 and 0.32 ns into 15 fF
of wire: the routed block's PH flops are dfrtp_1 (the resizer kept them)
into 49 fF, against dfrtp_2 into 36 fF.

The comparator with the routed block as its load (bench cmp_block,
`signoff sim` 2026-12-21 on the comparator with its shift, schematic
comparator and clock tree, routed interleaver): CK to TRIG at 1 mV
0.455 ns at ss_cold and 0.278 ns at ff_hot (rows cmp_delay_ss, at most
0.6, and cmp_delay_ff, at most 0.3: met), at 40 mV 0.381 and 0.250 ns;
TRIG's shortest low time 0.576 and 0.771 ns, its narrowest pulse 1.098 and
1.175 ns; no runt, no missing or extra TRIG.

At a tie (bench tie at ss_cold, this branch 2026-12-20: clock tree,
comparator, routed interleaver, eight drivers' PH inputs with 26 fF each;
the 300 comparisons counted once every stage has toggled, so that every
TRIG must move one PH): 214 TRIGs and 86 "above", bad_toggles 0,
order_errors 0, ph_runts 0 (rows tie_toggles and tie_decisions: met); CK to
TRIG at most 0.713 ns, TRIG to the PH edge at most 0.836 ns from CK.

The whole regulator on the routed block (`signoff sim signoff/dogtrot.toml
reg|reg_b --corner ss_1v89`, this branch 2026-12-20, extracted unit, the
other blocks schematic): first firing 8.88 ns (reg, even step phases) and
9.13 ns (reg_b, odd) against 8 ns: **missed**; undershoot 30.9 and
31.7 mV; ripple at 2 mA 38.2 mVpp (37.1 mVpp in a scratch rerun), mean
VOUT 803.1 mV. Every step phase fires one CK period later than the first
release's: the benches start from reset and step while the ring is in its
first turn, where the step's first TRIG toggles an odd stage for the first
time and moves no PH (docs/design-notes.md, entry 63). Less that period
the worst would be about 7.13 ns; not run. Not run on the routed block in
this round: the other whole-regulator benches (eff, startup, startup_vin,
startup_load, idle, model) and every bench at the other corners.

## Gate driver (spice/gdrv.sp)

PH = 1 and RUN = 1 give phase A: G1 low (S1 on), G2 high (S2 on), G3 = VOUT
(S3 off), G4 low (S4 off). PH = 0 or RUN = 0 give phase B: G1 high, G2 low,
G3 = VIN, G4 high. G1, G2, G4 swing VSS to VIN. G3 swings VOUT to VIN: its
last inverter runs between VIN and VOUT, so the charge that it takes from VIN
returns to VOUT.

Break before make, sensed on the switch gates themselves:

    NP  = NAND(PH, RUN)                      1 = phase B wanted
    BRN = NAND3(NP, G1 delayed, not G2)      0 = B may turn on (S1, S2 off)
    G3, G4 = not BRN                         one stage each
    G3S = not NP and (G3 low)                S3 sensed off by a PMOS from VIN
    G4S = not G4 (low threshold)             S4 sensed off
    ARN = NAND(G3S, G4S)                     0 = A may turn on
    G2 = not ARN; G1 = not NOR(NP, ARN)      one and two stages

so B turns on only after G1 and G2 have crossed S1's and S2's thresholds, and
A only after G3 and G4 have crossed S3's and S4's. The dead time is the
delay of the sensing gate, the request gate and the final stage; PH to the
first switch of the new phase is 6 to 7 stages. Bodies: NMOS on VSS, PMOS on
VIN, except G3's pull-down in S3's deep-n-well p-well on VOUT.

Measured with bench unit on the drawn unit as it stands (extracted,
`signoff sim signoff/dogtrot.toml unit`, commit 05c3ae9, 2026-12-21): dead
times 305.0 ps (A to B) and 387.6 ps (B to A) at ss_cold, 180.7 and 171.6
ps at ff_hot, 240.1 and 235.5 ps at ss_1v89, 226.3 and 232.2 ps at tt;
mismatch (30 samples at ff_hot): 179.0 to 183.0 and 169.7 to 174.1 ps. PH to the first switch of the
new phase: 0.665 ns (A to B) and 0.600 ns (B to A) at ss_1v89, 0.780 and
0.879 ns at ss_cold, 0.525 and 0.454 ns at ff_hot. The sizes were set
against the drawn wiring ("Layout", below). Every gdrv device is its own
instance, so each mismatch sample draws every device.

Energy. The driver is charged from VIN at every firing, about 440 times a
microsecond at 1.71 V and 1.5 mA, so its energy a toggle is a loss of the
efficiency there (bench unit's egate_pj: 1.43 pJ at ff, 1.71 V, 100 C, 1.23
at ss_cold, 1.44 at tt, 1.85 at ff_hot). Split by stage (each stage's VIN
terminals on a source of their own, in a copy of the extracted unit, bench
unit's cycle, ff, 1.71 V, 100 C, before the trim below): G1's and G2's
finals 0.25 and 0.23 pJ, G3's and G4's 0.13 and 0.10 pJ, the inner stages
BRN, ARN, NP, G3S and A1 0.16, 0.14, 0.14, 0.12 and 0.08 pJ, the sensing
inverters 0.14 pJ together; each stage takes about its nodes' capacitance
times VIN squared, with little crowbar. The stages on the path from PH to
the first switch of the new phase, and those on the B-to-A dead time (388
of 400 ps at ss_cold), keep their sizes; the stages off both are at the
least size that their wiring allows: G1's final 14/4.2 um (S2 turns on
before S1, and S1's turn-off does not end the A-to-B dead time), G3's
final 7/16 um, the sensing inverters G1S, G1D 2.8/1.4 um and G2S 2.8/0.7
um. Each stage at 0.7 of its width saves at most 0.026 pJ a toggle; every
stage at 0.8, beyond these, would save 0.13 pJ but takes the B-to-A dead
time to 413 ps at ss_cold and slows PH to the first switch
(docs/design-notes.md, 90 to 92).

## 2:1 cell (spice/sc_cell.sp)

Switch sizes are set for at most 50 ohm each at every corner, S1, S2 and S3
at ss_cold (ss, 1.71 V, 0 C, VOUT 0.78 to 0.80 V), S4 with fast transistors
at 1.71 V and 100 C, where its packet current is largest. On-resistance per um at ss_cold from a 10 mV Vds point at
the switches' terminal voltages:

| device, terminals | ohm um | switch |
|---|---|---|
| pfet_01v8, Vsg 1.71 V | 4050 | S1, 84 um (bench unit: 46.4 ohm at ss_cold) |
| nfet_01v8_lvt, source VOUT, body VSS, Vgs 0.91 V | 3950 | S2, 96 um |
| nfet_01v8, same | 11200 | (hence low-Vt for S2) |
| nfet_01v8_lvt, source VOUT, body VOUT | 2550 | S3, 60 um |
| nfet_01v8, source VSS, Vgs 1.71 V | 830 | S4, 22.5 um, sized with fast transistors at 1.71 V and 100 C (bench unit: 44.6 ohm there, 35.8 at ss_cold) |

Drains (the shared inner strips, nf even) face CT and CB to keep the junction
charge that swings with the flying cap small. The kit's MIM model has no
bottom-plate parasitic of its own: the met3 bottom plate's capacitance to the
substrate comes from the unit's extraction ("Layout", below).

## Start-up (spice/startup.sp)

RUN means "the units may hold or follow PH". It is low while the supply is
not good, from power-up until the first start-up trips, and while a
precharge runs; it does not fall with EN. EN low stops CK (the clock tree),
so with RUN high nothing toggles and every unit keeps its phase: EN falling
dumps no packet (R4-4; the first design forced the four phase-A units into
phase B at once, 878 mV at ff_hot and 2 mA). EN low also clears the trip
latch and switches the detector off (R4-3: its footers were on whenever RUN
was low and drew 150 uA from VIN with EN low and VOUT held at 0.80 V).

    E   = EN and PGOOD                  (ENQ)
    ED  = E, rise delayed by td         (fall immediate: NOR(ENQB, D1))
    FT  = E and not Q                   detector footers
    Q   = trip latch: set by DET while ED is high, cleared while ED is low
    QB  = not Q and not DET             (the latch's other side)
    PG  = NAND(ED, QB)                  precharge on while low
    S   = started latch: set by Q, cleared while the supply is not good
    RUN = S and PG

- Power-up: S is reset, so RUN is low (interleaver in reset, every unit in
  phase B) whatever EN does until the first trip: the empty-cap case of DR-5
  is unchanged. EN rising turns the footers on; td later ED rises and, with
  VOUT below the trip, the precharge runs. DET rises at the trip, PG rises,
  Q sets, S sets, RUN rises; the footers turn off.
- EN falling with RUN high: ED falls with ENQB (one gate), EDB rises, Q
  falls (two gates), QB rises (three): PG cannot dip and RUN stays high.
  The footers are already off (FT = NOR(ENQB, Q), ENQB rises before Q falls).
- EN rising again with VOUT above the trip: the footers turn on with E, the
  detector decides in detect_ns (about 2 ns at 0.80 V), QB falls, and ED
  rises td (6 to 7 ns) after E: PG never falls, RUN never moves, the
  precharge never starts; CK restarts and the units resume from the phases
  they held. The interleaver is not reset, so no group of units steps to
  phase A together.
- EN rising again after VOUT fell below the trip (a long EN low under load):
  ED rises with QB high, PG falls, RUN falls: the interleaver resets, every
  unit goes to phase B and the precharge runs, as a start-up, until DET.
  The units that were in phase A then give their charge to VOUT, about
  4 Cu (VIN - 2 VOUT) / 456 pF, less than the trip less VOUT's level there.
  For the few ns of td, RUN is still high and CK runs, so units fire
  normally before the hold.
- The race at ED rising: with VOUT up to tens of mV above the trip, DET
  may settle as ED rises, and PG and RUN then fall. It has been seen
  failing so: RUN fell after EN rose on the start-up block alone at tt with
  VOUT held above the trip, and on the whole regulator at tt and 2 mA. A
  RUN low resets the interleaver (its release is synchronised to TRIG) and
  sends every unit to phase B; the IP then starts up again as from below
  the trip.

td is D1's fall: a 0.84 um PMOS lifts D1 at once when E falls (so a short
EN low pulse cannot leave D1 low), a 0.42/4 NMOS discharges it and 36 um2 of
MIM (about 75 fF). Start-up from EN waits td longer than before.

Trip. MNd and four copies of it (MNr1..4) over the poly resistor RR carry
VOUT on their gates, and a mirror compares MNd's current with the four's.
The currents cross where Ir RR = n Vt ln 4, about 5 uA, so the trip is MNd's
Vgs there: a device threshold, not a share of VIN (the first circuit's
ratioed inverter tripped at about 0.25 VIN and, below about 0.55 V of VIN,
read "tripped" with VOUT at 0 V). Below about 0.9 V of VIN the mirror is
starved and reads "not tripped"; a 65 nA sink holds the output low with VOUT
near 0. The detector is on from E rising until the trip latch sets (FT), and
draws nothing with VOUT at 0.

Supply good. A 16 um PMOS whose gate sits one low-Vt Vgs above VSS works
against eight long NMOS gated by VIN. It reads good from 1.37 / 1.51 / 0.99 /
1.08 V of VIN (tt / ss_cold / ff_hot / ss_1v89, DC sweep of the block, rising)
with 20 to 35 mV of hysteresis; below that it reads "not good" from 0.35 V of
VIN up on 1 to 100 us ramps. 130 fF of MIM holds its output low against
junction coupling while VIN ramps. It stays on (1.2 uA at tt) so that
nothing the latches do can switch it off. Cq and Cqb keep the trip latch,
Cs and Csb the started latch, reset below 0.35 V of VIN. With EN tied to VIN
nothing moves until the supply is good; then the detector runs for td and
the precharge starts with it valid.

Figures of the first design (RUN = EN and the latch), schematic, from `signoff sim` runs of 2026-12-20; the redesigned block's follow the table:

| figure | tt | ss_cold | ff_hot | ss_1v89 |
|---|---|---|---|---|
| trip (startup_block), mV | 512.6 | 564.9 | 438.5 | 493.1 |
| trip, 30 mismatch samples, mV | 495.6 to 526.0 | 547.9 to 578.4 | 421.5 to 452.1 | not run |
| trip against VIN (DC), tt | 523 mV at 1.0 V, 512 at 1.4 V, 502 at 1.89 V | | | |
| static VIN current, RUN high, uA | 1.23 | 0.97 | 2.16 | 1.07 |
| VOUT at RUN, VIN ramped 1 / 10 / 100 us, EN on VIN (startup_ramp), mV | 587 / 570 / 563 | 629 / 618 / 612 | 517 / 490 / 477 | not run on the final block |
| start-up at 1 mA (startup), ns | 61.7 | 91.1 | 45.1 | 57.1 |
| peak VOUT at 1 mA, mV | 811.8 | 805.6 | 812.5 | 821.2 |
| VOUT at release at 1 mA, mV | 597 | 629 | 543 | 589 |
| VOUT at 0.78 V, 1 us ramp of VIN and VDDC, EN on VIN (startup_vin), ns from the ramp's start (VIN at 1.71 V) | 936.7 (950) | 1051.5 (1000) | 860.5 (905) | not run |
| start-up at 0 / 2 mA, 50 ns EN edge (startup_load), ns | 54.4 / 68.2 | 78.4 / 118.4 | 39.7 / 48.0 | not run |
| peak VOUT at 0 / 2 mA, mV | 823.6 / 806.2 | 811.7 / 787.1 | 814.5 / 814.0 | not run |

Figures of the redesigned block (this branch, 2026-12-20, `signoff sim`
one corner at a time; startup_block schematic, startup extracted unit with
the other blocks schematic; the mismatch rows and ss_1v89 not run):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip (startup_block), mV | 513.1 | 565.7 | 439.1 |
| static VIN current, RUN high, VOUT 0.80 V, uA | 1.24 | 0.97 | 2.39 |
| VIN current, EN low after a start-up, VOUT 0.80 V, uA | 1.23 | 0.97 | 2.16 |
| detector's decision after EN rises, VOUT 0.80 V (detect_ns) | 1.94 | 2.33 | 2.09 |
| precharge enable delay td (td_ns); margin | 6.27; 4.33 | 6.91; 4.58 | 6.82; 4.73 |
| EN rising again at VOUT 0.80 V: RUN and PG stay high | yes | yes | yes |
| EN rising again at VOUT 0.30 V: hold and precharge (mA), then RUN at the trip (mV) | 5.61, 512.2 | 4.08, 564.5 | 7.25, 438.0 |
| start-up at 1 mA (startup), ns | 90.3 | 118.4 | not run |
| peak VOUT at 1 mA, mV | 812.2 | 806.7 | not run |
| VOUT at release at 1 mA, mV | 576.8 | 610.9 | not run |

Start-up at 1 mA is 28.6 ns (tt) and 27.3 ns (ss_cold) slower than the first
design's figures above: td adds 6.3 and 6.9 ns; the rest was not separated
by a run, and is expected from the base's interleaver, which releases the
units one a trigger where the first design's figures had four at once.

The precharge carries VOUT 50 to 85 mV past the static trip before RUN
rises, so VOUT at release is above 0.6 V at ss_cold; the peak keeps 59 mV to
its 880 mV bound. The supply-good level at ff_hot (0.99 V) is below the
1.3 to 1.5 V first aimed at; the detector is already valid there (trip about
450 mV at VIN 1.0 V), and every ramp releases with VOUT above 0.4 V.

## Model (model/)

`model/dogtrot_model.py` is the regulator as events on CK edges, in numpy.
Each unit is its flying cap Cu behind its output resistance (Rout_A in
phase A, Rout_B in phase B) onto VOUT, and VOUT is the domain's 200 pF with
the load current; between events this nine-node RC network is linear and is
solved exactly in its modes. CK rises every 2 ns from the rig's CLK edge
plus the clock tree's delay. At each CK rising edge the comparator reads
VOUT against VREF plus its offset, less its trip shift in a run of
"below"s that follows two "above"s (section "Comparator"; the shift as
measured at the corner); below, it sends a TRIG, and the next unit of the
ring fires after the comparator's delay and its own stage's TRIG-to-firing
delay, into phase A or into phase B (the routed interleaver's stages differ
by up to 0.3 ns: stage 6's PH rises 0.2 ns after the others'). It follows
the interleaver's reset: every unit starts in phase B, the first two TRIGs
go to the synchroniser, and in the ring's first turn a TRIG that toggles an
odd unit's stage fires nothing (the odd units enter phase A at their
stage's second toggle). A firing keeps the cap's charge while the plates it
faces change, less the plates' parasitic charge (the bottom-plate fraction,
into A; the top plate's, into B); the network takes the new phase a lag
after the firing, since the switches turn on over a few hundred ps and the
packet runs behind an exponential through Rout from the firing. Power: S1's
charge from VIN, the gate energy per toggle, the controller's static VDDC
power, its energy per firing and its energy for each decision unlike the
one before (BELOW and the shift's history latches toggle), and the static
VIN current.

Its parameters come from block runs at the same corner, made by the model's
command bench (model/bench.py, bench `model`) through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`: the unit alone (extracted) for Cu, Rout_A and Rout_B,
the plate fractions, the gate energy, S1's charge ratio and the packet's
lag into each phase (the time from the firing to half the packet's charge,
less Rout Cu ln 2) (model/params.py, benches/unit.sp's set-up); the clock
tree and comparator for the offset, the VDDC static power, the VDDC energy
of a changed decision (all "below" and "below" and "above" in turn, against
all "above") and the trip in a run of "below"s after two "above"s
(model/deck_cmp.sp); the controller
firing eight extracted units for the comparator's delay at 4 mV overdrive
(about the first "below" at 2 mA), the clock tree's delay, each stage's
TRIG-to-firing delay into A and into B, each firing timed from its own PH
edge's TRIG over the ring's second and third turns, and the VDDC energy a
firing (model/deck_fire.sp, 64 ns); the start-up block's static current
(model/deck_static.sp). The same bench then runs the whole regulator at
2 mA for 160 ns (model/deck_steady.sp, ngspice's step capped at 20 ps, as
in bench eff: at 200 ps a near tie in the window can go the wrong way) and the model at 2 mA, both from
the benches' initial state (VOUT and every cap at 0.79 V, every unit in
phase B), and compares them over equal windows (R4-13): the transistors'
from their first firing after 90 ns to their last, the model's over as
many of its own firings, from the one nearest the transistors' first that
goes the same way (into A or into B). Over those windows it prints
ripple_error_pct (row model_agreement, locked, at most 20%),
fire_rate_error_pct (firings per CK, so the windows' lengths compared; row
model_fire_rate, at most 10%) and efficiency_diff_points (the transistors'
efficiency from the power at the VIN and VDDC pins and into the load, the
model's from its power terms, each side's power over its own window,
firing to firing; row model_efficiency, at most 3 points), with both sides'
figures and every parameter, and for the record the model's ripple over
1 us after 1 us of settling. Benches share no results; the bench fails
when a run fails or a figure is missing. `make model LOAD=2m [CORNER=tt]`
runs the bench at the corner and then the model at the load.

Each side's power is taken firing to firing, and the model's VIN charge
over the power window itself: in phase A a unit's cap sits in series
between VIN and VOUT, so VIN's charge through it is Cu times the fall of
the cap's voltage over the part of each phase A that lies inside the window
(`Run.q_vin`); a phase A cut by a window's edge counts only in part. The
transistors' firing direction is read from the units in phase A, those
whose S1 (a PMOS from VIN) is on, G1 low.

Bench model in the CI run of ec696d3 (2026-12-22; extracted unit and
start-up block, comparator and clock tree schematic, routed interleaver):

| corner | tt | ss_cold | ff_hot | ss_1v89 | ff_1v71_100c |
|---|---|---|---|---|---|
| ripple at 2 mA, model / transistors, mVpp | 25.48 / 22.20 | 4.58 / 4.68 | 19.30 / 18.82 | 30.24 / 28.60 | 4.27 / 4.12 |
| firings in the window | 19 | 34 | 12 | 13 | 33 |
| ripple_error_pct (row model_agreement, at most 20) | 14.78 | 2.00 | 2.58 | 5.72 | 3.74 |
| fire_rate_error_pct (row model_fire_rate, at most 10) | 2.95 | 0.028 | 3.09 | 0.018 | 0.023 |
| efficiency_diff_points (row model_efficiency, at most 3) | 0.009 | 0.091 | 0.43 | 0.75 | 0.096 |
| VDDC energy of a changed decision, pJ | 0.038 | 0.030 | 0.039 | 0.068 | 0.031 |
| trip shift, mV | 4.08 | 2.83 | 6.09 | 3.83 | 5.09 |
| packet lag into A / into B, ns | 0.129 / 0.137 | 0.230 / 0.185 | 0.081 / 0.061 | 0.075 / 0.078 | 0.195 / 0.112 |

Every row is met at every corner. The windows are short (12 to 19
firings at the 1.89 V corners and at tt), and a near tie in a window
moves its ripple on either side: the model's ripple at tt moved from 22.71
to 25.48 mVpp when its stage delays moved by up to 18 ps (design note
101), and the transistors' from 22.20 to 18.08 mVpp at a 200 ps step cap
(design note 100). The model's trip shift is its comparator run's ramp
through a run of "below"s after the trip; it differs by up to 0.7 mV from
bench cmp_shift's, which takes the first comparison after the trip
(section "Comparator").

Records too long for CI, from the model at tt (`make model-plots`,
model/plots.py): efficiency against VOUT from 0.70 to 0.85 V at 1.5 mA, with
bench eff's point at 0.80 V (docs/model_efficiency.png); ripple against load
from 0.2 to 2 mA (docs/model_ripple.png); the ripple spectrum across load
(docs/model_spectrum.png). The measurement code (model/measure.py: ripple
over whole firing periods, spectrum, efficiency, the parameter fits) has its
unit tests in tests/model/ (`make test-model`, run by `make test`).

## Layout (layout/unit.py)

The unit (driver and 2:1 cell) is drawn by klayout.db scripts: every shape is
placed by the script, with no router or generator library. `make unit-gds`
writes build/gds/unit.gds; `make unit-net` has signoff extract it (Magic,
capacitance only) and merges each device's fingers into one device; every
bench that instantiates `unit` simulates that netlist, in both
configurations. docs/unit.png is the drawn unit (`make unit-png`).

- layout/sky130.py: the primitives. Multi-finger devices with a poly gate bar
  and met1 gate bus on one side of the diffusion, sources in met1 to a bus
  on the other, drains in a met2 sheet over the diffusion; tap bars and
  rings; stacked vias. Each size is a kit rule or a margin over one.
- layout/sc_cell.py: the power stage. The 4 x 5 MIM array (28.12 um plates
  1.5 um apart) on one met3 sheet (CB), its top plates strapped by met4
  stripes (CT), in a p+ ring on VSS 0.3 um outside the sheet (0.5 um bars):
  the bottom plate's swing pushes current into the substrate at each
  firing, and the ring takes it to VSS; met1 joins it to the switch row's
  outer ring at the row's two ends. Below the array, at its left end (the
  sheet's left edge over the row's outer ring's), the switch row: S4 and S2
  in a p+ ring on VSS inside an n-well guard ring on VIN; S3 in its
  deep-n-well p-well on VOUT, the n-well ring on VIN; S1 in an n-well on
  VIN; a p+ ring on VSS round the row. The straps, estimated by hand from
  cut counts (met3 and met4 0.047 ohm/sq; via1 4.5, via2 and via3 3.4 ohm a
  cut): CT from S1 and S3 (240 and 150 via2 to a met3 island under ~1500
  via3, met4 up into the stripes) 0.05 and 0.06 ohm; CB from S2 and S4 (240
  and 45 via2, met3 up into the sheet) 0.06 and 0.12 ohm; VOUT from S2 and
  S3 (115 and 75 via1, 76 and 48 via2, a met3 rail to the stub) 0.18 and
  0.23 ohm. All under 1% of a switch's 42 ohm.
- layout/gdrv.py: the driver, 51.3 x 21.1 um: a PMOS row over an NMOS row,
  one column a stage in signal order, each stage's PMOS over its NMOS, the
  nets on short met1 tracks between the rows; XG3N in its own deep n-well at
  the left end; a p+ ring on VSS round it. Placement alone: the table SLOTS
  states each stage's PMOS and NMOS and the x of each (a device starts 0.9
  um past the diffusion before it in its row; an inverter's PMOS stands
  over its NMOS, so that their gate pads and drain risers share a column),
  the table TRACKS each channel net's met1 track (five tracks 0.62 um
  apart; nets whose spans lie apart share one), and the VSS and VIN stubs
  their x. The script checks what it is given (no device overlaps the one
  before it, nets on one track lie apart, where an NMOS and a PMOS riser
  share a column the NMOS net's track lies below) and searches nothing:
  it draws the same GDS that the search of the first release drew. It
  reads its devices (sizes, nets) from spice/gdrv.sp, so that the schematic
  is the one place of the driver's sizes; the power stage's four switches
  and twenty plates are written in layout/sc_cell.py, and LVS holds the two
  alike.
- layout/unit.py: bottom to top, a channel of seven tracks along the
  bottom edge; over it, side by side, the switch row (left) and the driver
  (right, drawn upside down, so that its stubs face the channel as the
  row's do), 2 um apart; over both the MIM array in its ring, lifted 0.27 um
  over its least height above the row so that PH's run clears it. Every
  stub comes down from above onto its own track, so no two stubs cross
  and the order is stated, top to bottom G1, G2, G3, G4, VIN, VOUT, VSS:
  the gate tracks (0.6 um, met4) nearest the blocks and 1.5 um apart
  (side coupling had set most of their wiring charge at 0.6 um apart),
  the rails (3 um, met3) 0.6 um apart. The gate tracks are met4, further
  from the substrate and from the met2 stubs that pass under them: 6.1 fF
  less on the four gate nets than the same tracks in met3. PH and RUN leave the upturned driver on its
  top edge, run right over it in met2 and down two met2 columns 1.5 um
  apart beside it to the bottom edge. The ports are labelled on metal in
  the top cell: VIN, VOUT, VSS on their tracks, PH and RUN at the bottom
  of their columns. The unit is 149.86 x 162.51 um (24354 um2, signoff's
  unit.area_um2), within the floorplan's 150 x 165 um; the first release's
  was 148.6 x 179.8 um, a fifth of it empty beside the driver.
- layout/ring_ties.py: the ring tie check (the review's R4-11), bench
  ring_ties of signoff/unit.toml, row rings_tied (at most 0). Over the GDS,
  with klayout.db's connectivity: n+ taps join their n-well, a deep n-well
  the n-well over it, then contacts and metal up to met4 (a via3 on capm is
  the top plate's, not met3's); nothing joins through diffusion, poly or
  the substrate. Every n-well, deep n-well and p+ tap polygon must reach a
  net labelled VIN, VOUT or VSS, each a port of the extracted netlist. On
  the unit: 11 items (3 n-wells, 2 deep n-wells, 6 p+ taps and rings),
  rings_untied = 0. Fault layout_nwell_ring_untied (the guard ring's met1
  tie to S3's n+ ring left out) passes DRC and LVS and reads
  rings_untied = 1, the guard's n-well named.

Two choices that serve the extraction rather than the circuit:

- **Top-plate stripes.** Three met4 stripes 1.5 um wide over each column of
  plates (16% of a plate), each on via3 into the plates, instead of a met4
  sheet. Magic counts met4 over capm as met4-to-met3 coupling through the
  top plate that shields it: with a full sheet the extraction put 1.46 pF
  between CT and CB, 1.33 pF of it not physical. With stripes it is 0.49 pF,
  of which about 0.2 pF is the same count over the stripes; the rest is
  met4 over the gaps between plates, which is real. The false part is 0.6%
  of Cu and is left in the simulated netlist.
- **Fingers merged.** Magic extracts every finger as a device: 114 devices
  for the unit's 41 transistors, which made the whole-regulator benches
  about 1.7 times slower than on the schematic (bench reg at tt: 32.6
  minutes against about 19). scripts/merge_fingers.py writes each set of
  parallel fingers back as one device with w summed, nf the finger count and
  the junction areas summed; every wiring capacitor is kept. On the unit
  bench at ss_cold the merged netlist reads the dead times within 2 ps and
  the on-resistances within 2% of the unmerged one, and runs in 23 s
  against 43 s (scratch runs of 2026-12-20 on the drawn unit of 825881b).

### Wire loads: the schematic's estimates against the extraction

Extraction of the drawn unit of 9e8671c (`make unit-net`, 2026-12-20): each
net's wiring capacitance to all other nets, in fF. The schematic carried
estimates for G1 to G4 and the plates only; they are removed from
spice/gdrv.sp and spice/sc_cell.sp now that the unit is drawn.

| net | schematic estimate | extracted |
|---|---|---|
| G1 (S1's gate) | 10 | 23.5 |
| G2 (S2's gate) | 10 | 29.1 |
| G3 (S3's gate) | 8 | 27.8 |
| G4 (S4's gate) | 5 | 14.9 |
| the driver's 15 inner nets, summed | none | 128.1 |
| CB to VSS (bottom plate) | 240 | 247.8 |
| CT to VSS | 20 | 29.6 |
| CT to CB, beside the MIM | none | 485.6 |
| all wiring of the unit | 273 | 1213.4 |

The bottom plate, the figure that sets the packet's loss, was estimated
within 4%. The gate nets carry two to three times their estimates, and the
driver's inner nets, which had none, as much again: the first extraction
(the driver as first drawn, 191.8 fF on its inner nets) slowed the driver so
that the dead times at ss_cold were 414 ps (A to B) and 496 ps (B to A)
against the 400 ps limit, and the unit's efficiency at ss_cold fell from
68.1% (schematic with estimates) to 63.0%. The repair, in three steps
(docs/design-notes.md, 44 to 46): sensing inverters and the B-to-A path's
stages sized up for the real loads; the driver drawn again with each
stage's devices in one column (inner nets 191.8 to 128.1 fF); then the
sizes that bought least dead time for their energy trimmed back. Result on
the drawn unit of 9e8671c, bench unit: dead times 302 and 374 ps at ss_cold,
179 and 172 ps at ff_hot, 241 and 232 ps at ss_1v89. The unit's efficiency
at ss_cold is 62.5% (unit_eff), and the whole regulator's at 1.5 mA is
53.9% at ss_cold and 60.4% at tt (bench eff, scratch runs of 2026-12-20 on
9e8671c), against 57.3% and 63.0% on the schematic with estimated loads.
At 1.71 V the units fire about 430 times a microsecond at 1.5 mA, each
firing's packet is small (Cu times 0.11 V), and the driver's switching
energy per firing is what the efficiency there turns on.

### Wire loads of the unit as redrawn

Extraction of the unit as redrawn (`make unit-net`, this branch,
2026-12-21), against the unit as drawn before (the same circuit, the same
day): each net's wiring capacitance to all other nets, in fF.

| net | drawn before (148.6 x 179.8 um) | redrawn (149.86 x 162.51 um) |
|---|---|---|
| G1 | 23.5 | 27.5 |
| G2 | 29.1 | 33.0 |
| G3 | 27.8 | 26.3 |
| G4 | 14.9 | 18.4 |
| PH | 3.4 | 8.9 |
| RUN | 3.3 | 7.0 |
| the driver's inner nets, summed | 128.1 | 128.3 |
| CB to VSS (bottom plate) | 247.8 | 268.1 |
| CT to CB, beside the MIM | 485.6 | 485.6 |
| all wiring of the unit | 1213.4 | 1253.5 |

The driver's own wiring is the same (placement alone draws the same
driver). What the redraw adds: the gate tracks run the width of the
switch row to the driver beside it (about 60 um where they ran 2 to 25 um
with the driver under the row), PH and RUN come down beside the driver
to the bottom edge, and the array's p+ ring puts 18.5 fF on CB to VSS
(the same layout without the ring reads 249.6 fF): Magic counts the
sheet's edge fringe to the ring's li and met1 0.3 um away. Bench unit_eff
(signoff/unit.toml, extracted, this branch, 2026-12-21), before and after:
70.28 and 70.06% at tt, 62.46 and 62.02% at ss_cold, 70.89 and 70.72% at
ff_hot (limit 52%). The whole regulator on it (`signoff sim
signoff/dogtrot.toml`, extracted unit, other blocks schematic, this
branch, 2026-12-21): bench eff 52.33% at ss_cold and 59.49% at tt, against
52.86% and 59.73% on the unit as drawn before (docs/design-notes.md, 73
and 74): the efficiency row (at least 52%) holds at ss_cold with a third of
a point to spare. Bench reg at ss_1v89: first firing 6.748 ns, undershoot
28.9 mV, ripple 36.5 mVpp, mean VOUT 803.4 mV (6.75 ns and 37.4 mVpp
before). Not run again on the redrawn unit: the other benches and
corners, and the cap-high wiring's benches (signoff/pending,
wiring-cap-high).

### Wiring at cap high

signoff extracts the unit once, with Magic's nominal rules, and simulates
that wiring at every corner: a corner's cap = "high" moves the MIM model,
not the extracted wiring (signoff/pending, wiring-cap-high, a 'tool:' row).
The smallest own check stands in: scripts/unit_cap_high.py extracts the
unit's GDS with Magic itself in the kit's nominal style ngspice() and in
its ngspice(hrhc) style, pairs Magic's net names with signoff's by the
capacitors whose values agree one to one, and writes the simulated netlist
with each wiring capacitor scaled by hrhc over nominal for its pair of nets
(build/extracted/unit_caphigh.spice). The unit's wiring goes from 1213 to
1762 fF (x 1.45): CB to VSS 248 to 322 fF, CT to CB beside the MIM 486 to
875 fF, the gate nets G1 to G4 by about a third (23.5 to 31.9, 29.1 to
38.4, 27.8 to 36.8, 14.9 to 19.1 fF). Benches reg and eff ran once on it
(`signoff sim signoff/dogtrot.toml reg eff --corner ss_1v89,ff_hot -D
unit_net=build/extracted/unit_caphigh.spice`, circuit of commit 1266ea3,
2026-12-20), beside the same benches on the nominal wiring (the CI run of
the same circuit, commit f04f36f, and `signoff sim` of reg at ss_1v89 on
1266ea3, which read the same):

| figure | ss_1v89 nominal | ss_1v89 cap-high wiring | ff_hot nominal | ff_hot cap-high wiring |
|---|---|---|---|---|
| first firing (reg), ns | 7.12 | 7.10 | 6.64 | 6.63 |
| undershoot (reg), mV | 28.9 | 29.7 | 27.1 | 23.8 |
| ripple at 2 mA (reg), mVpp | 38.4 | 37.4 | 25.4 | 28.6 |
| mean VOUT at 2 mA (reg), mV | 803.5 | 803.4 | 803.1 | 803.1 |
| efficiency at 1.5 mA (eff), % | 61.1 | 60.5 | 57.5 | 57.5 |

Every row holds on the cap-high wiring with the margins it has on the
nominal one: the extra CT-to-CB capacitance adds about 0.4 pF to a 37 pF
flying cap, and the extra bottom-plate and gate charge costs 0.6 points of
efficiency at ss_1v89 and none that shows at ff_hot. Ripple and undershoot
move by a few mV either way, as the step and firing phases shift.

## Layout of the controller's blocks (layout/startup.py)

The start-up block is drawn by a klayout.db script in the same manner as
the unit, with no router and no placement search: each script
lists its devices left to right with their sizes (checked against the
schematic's, so that a slip in one and not the other stops the script), and
every coordinate is a stated constant or the previous device's right edge
plus a stated slot (layout/sky130.py: Rows, nmos_slot, pmos_slot). `make
startup-gds` (or `make controller-gds`) writes build/gds/startup.gds;
signoff extracts it (Magic, capacitance only) and every bench that
instantiates the block simulates the extracted netlist (signoff/dogtrot.toml
gives it a [[cell]] with its layout). It has a configuration of its own
with one row on the block alone: signoff/startup.toml (row startup_trip,
bench startup_block). The estimated wire loads are out of its schematic.
The clock tree and the comparator are not drawn in this tree (below, and
signoff/pending).

The scheme. Two rows face a channel of horizontal met3
tracks: the NMOS row below, drawn mirrored (gate bar above the diffusion,
source bus below, down to the VSS rail: a p+ tap in met1 along the bottom
edge), the PMOS row above, upright (gate bar below, source bus up to the
supply rail: an n+ tap in met1 in the row's one n-well). Every device has
its own slot: its gate's column 0.8 to 0.4 um left of its diffusion, its
drain's column over its first drain strip, its source's column 0.4 to 0.8 um
right of it when the source is not the rail; 2.2 um from one diffusion to
the next. NMOS columns rise in met2 and land on their net's track with via2;
PMOS columns come down in met4 and land with via3; so no column of one net
crosses another's on one layer, and a track crosses every column it does not
land on. The track heights are listed in each script. The start-up block's
long pull-down (MNw1..8, 0.42/8 each, gate VIN) and bias chain (MPk1..4,
gate VSS) are each one diffusion with their gates over uncontacted
diffusion (their inner nodes have no track). VIN and VDDC, VSS have tracks
too (gates and sources tied to a rail of the other row), joined to their
rails at the left edge.

### Layout of startup

277.1 x 53.9 um (docs/startup_layout.png; docs/startup.png is the
datasheet's start-up plot). Left to right: the six MIM capacitors in a row
over the VSS rail (x 1 to 45, capm 2.5 um apart, 1.4 um below the first
track for Magic's capm.11), then the logic with each gate's NMOS under its
PMOS at one x (the latches by their MIMs), then the NMOS row: the
detector's 4:1 pair as five equal units (w 10, l 1, two fingers) in a
common-centroid row r1 r2 d r3 r4 with a dummy at each end (gate, drain
and source on VSS), RR as four equal segments of 7 um of
res_high_po (w 1) one above the other, 2 um apart, in series at alternate
ends under one rpm, psdm and npc, the footers, sink and clamps, the
supply-good diode and its pull-down chain; and above it the PMOS row: the
precharge device MPpre (8 fingers of 4 um; its drain sheet goes up to met4
over its whole width and comes down 2.8 um wide onto a 1.2 um VOUT track),
the mirror, the detector's inverters, the bias chain and the sense pair.
39 nets, one track each, 0.4 um wide (VOUT 1.2, VIN and VSS 0.8) at 0.35 um
spacing; EN, RUN and VOUT run on to the left edge, where they are labelled
on met3; VIN and VSS are labelled on their rails; VOUT is labelled on
MPpre's met4 drain strap too, where the regulator's VOUT bus is to land
(from there to the left edge the 1.2 um track is about 5 ohm, by hand at
0.047 ohm/sq). The resistor's segments have no dummy segment beside them. RUN's track lies between
VSS's and VIN's, away from EN's (design note 78).

Extracted against schematic (bench startup_block, `signoff sim
signoff/dogtrot.toml startup_block --corner C`, 2026-12-21, the
extracted block; schematic: `signoff sim signoff/startup.toml startup_block
--schematic`, the same day, tt only):

| figure | schematic tt | extracted tt | extracted ss_cold | extracted ff_hot |
|---|---|---|---|---|
| trip, mV (row startup_trip, 400 to 600) | 512.5 | 518.9 | 572.0 | 444.6 |
| trip, 30 mismatch samples, mV | | 505.7 to 529.2 | 558.7 to 582.4 | 431.5 to 454.9 |
| precharge current at VOUT 0.2 V, mA | 5.74 | 5.74 | 4.16 | 7.43 |
| static current, uA (row at most 5) | 1.24 | 1.24 | 0.98 | 2.40 |
| td (EN to ED), ns | 6.12 | 9.14 | 10.71 | 9.38 |
| detector's decision, ns | 2.13 | 3.79 | 4.62 | 3.35 |
| td margin, ns (row at least 1) | 3.99 | 5.35 | 6.09 | 6.03 |
| RUN's lowest with EN falling, V | 1.800 | 1.798 | 1.709 | 1.889 |

Every row of bench startup_block is met at the three corners on the
extracted block; at ss_1v89 the trip reads 500.5 mV (`signoff run
signoff/startup.toml`, 2026-12-21: DRC in both decks, LVS, 825 fF
of extracted wiring, row startup_trip met at the four corners). td is 3 ns longer: D1 carries 25 fF of wire beside its
MIM; the precharge's start after EN is later by as much, which no row
this bench measures. The whole regulator on the drawn start-up block and the clock tree's first
drawing (bench
startup, `signoff sim signoff/dogtrot.toml startup --corner ss_cold`, 2026-12-21: extracted unit, clock tree and start-up block; not run yet with the
clock tree's schematic): start-up
at 1 mA 132.3 ns (121.0 ns on the schematic blocks, note 74), VOUT when RUN
rises 637 mV, peak 806 mV (rows startup, startup_peak, startup_load: met). The extracted wiring: PG 23 fF, DET0 31, Q 48, QB 42,
S 42, FT 34, ED 25, D1 25, RUNB 13, RUN 34 (to the left edge; the
schematic's estimates were 1 to 6 fF).

### The clock tree: a first drawing, not in this tree

A first drawing of the clock tree in the same scheme (62.2 x 18.2 um, its
24 nets on seven shared track heights, the CK driver at the right edge)
passed DRC in both decks and LVS and met a row on the block alone (no CK
runt while EN toggles, at the four CI corners). Its wire (17 to 20 fF on
CLKB, CLKI and S against the 1 fF estimated) made CLK to CK 425 ps against
180 ps at tt and CK's rise 86 ps against about 60 ps at ss_cold; with it
the regulator's bench tie at ss_cold gave 4 bad toggles (row tie_toggles,
at most 0) and bench reg at tt 46.9 mVpp of ripple against 23.1 (design
notes 79 to 81, `signoff sim`, 2026-12-21). So the regulator simulates the
clock tree's schematic with its estimated wire loads until CK's edge and
its high time are sized together for the drawn wire.
## Bottom plate below VSS

As phase B starts, the packet current through S4 takes CB below VSS: -160 mV
at ff_hot in bench unit, -203 mV at ff_hot in the start-up. S2's and S4's
drain junctions then carry 2.5 nA at the peak and 0.0025 fC a toggle at
ff_hot (bench unit, the kit's junction current outputs), against a 10.5 pC
packet; at -203 mV the diode law (n kT/q = 34.6 mV at 100 C) gives about
3.5 times that, an estimate, not simulated. No concern.

## Events outside normal operation

Schematic runs of 2026-12-20 (`signoff sim signoff/dogtrot.toml clkstop`
and `enfall`, at tt and ff_hot).

- CLK held low for 200 ns at 2 mA (bench clkstop). VOUT falls to 272 mV
  (tt) and 288 mV (ff_hot); the four phase-A caps charge to about
  VIN - VOUT, and their first phase B after the clock returns pulls CB to
  -597 mV and -692 mV. S2's and S4's drain junctions then conduct 1.7 uA
  (tt, 0.46 fC) and 542 uA for 2.8 ns, 0.2 pC in one unit (ff_hot). VOUT is
  back at 0.78 V 25.9 ns and 18.5 ns after CLK's first edge and peaks at 806
  and 818 mV. Half a milliamp for under 3 ns, once for each loss of the
  clock and only hot, is far below a latch-up trigger current, provided
  that the unit's layout puts S2 and S4 in a p+ tap ring to VSS with an
  n-well guard ring to VIN between them and the unit's n-well devices
  (S1, the driver's PMOS, S3's deep n-well). No circuit change was made.
- EN falling, first design (RUN = EN and the latch; schematic runs of
  2026-12-20 at 2 mA): RUN fell and the four phase-A units went to phase B
  at once, VOUT peaking at 830 mV (tt) and 878 mV (ff_hot), and about 0.89 V
  with no load by charge sharing (R4-4).
- EN falling, this design (bench enfall, this branch, 2026-12-20, extracted
  unit, other blocks schematic, ff_hot only): RUN stays high and CK stops,
  so no unit moves. No load, four fall points: VOUT before the fall 814.1
  to 814.2 mV, highest while EN is low 815.6 mV (kick 1.4 mV), and after EN
  rises again 100 ns later 818.0 mV, VOUT held above 0.78 V (t78 0). 2 mA,
  four fall points: highest while EN is low 802.9 mV (kick 1.7 mV, the
  firing in flight); VOUT sags through the load to 488.5 to 499.2 mV by EN
  rising again, above ff_hot's trip (438 mV), so RUN stays high and the
  units fire from the phases they held: VOUT at 0.78 V 10.1 to 16.0 ns
  after EN, peaks 814.4 to 819.1 mV; CB's lowest -524 mV in that climb
  (firing from 0.49 V, as after a clock stop). Run time 30 minutes on one
  core on a loaded machine. Not run: ss_1v89, tt, ss_cold. At ss_cold and
  tt the 2 mA sag ends below the trip (565, 513 mV), so EN rising there
  takes the hold-and-precharge path with units in both phases (RUN falls,
  the phase-A units go to phase B together from about 0.47 V); that path
  is shown at block level (startup_block) but not yet in the regulator.
- EN low after the IP has run, no load, VOUT held at 0.80 V by the domain
  (bench enlow, this branch): VIN and VDDC together 1.37 uA at tt (VIN 1.31,
  VDDC 0.06) and 33.8 uA at ff_hot (VIN 32.5, VDDC 1.27: the off switches'
  and drivers' leakage at 100 C, 7.9 uA of it from VIN into VOUT and taken
  by the domain's source). The first design drew 150 uA at tt from VIN in
  the detector (R4-3), and the clock tree's input 9.6 uA from VDDC with CLK
  running.

## Bench conventions

Plain ngspice decks in `benches/`, one for each family of figures; signoff
supplies the models, corner, temperature, seed and cells.

- VIN and VDDC come from {vdd} behind 1 ohm onto 1 nF, the 1.8 V rail's own
  capacitance; a 0 V source at each pin reads the IP's own current. With
  the rig's onerail = 1 (set after including benches/rig.sp) both pins hang
  on one source behind one 1 ohm and 1 nF, as the datasheet asks: VDDC's
  pin node is tied to VIN's rail node through 1 mohm, its own source left
  open (1 Gohm) and its 1 nF made 1 fF, and its 0 V source still reads its
  own current. Bench reg_b runs so (R4-12): the comparator, clock tree and
  interleaver see VIN's packet steps; every other bench has two sources.
- CLK from a 0 to {vdd} pulse with 100 ps edges behind 50 ohm; EN likewise
  (benches/rig.sp; a deck may set EN's rise time, tren, and a ramp of VIN
  and VDDC from 0, tsup, after including it).
- VREF 0.80 V behind 500 ohm onto 2 pF; 200 pF on VOUT.
- The load (benches/load.sp) is switched res_generic_po segments, each in
  series with an nfet switch, re-sized in the bench's first step from a
  replica held at exactly 0.80 V at the corner's sheet resistance and
  temperature, so that the named current flows at 0.80 V (res_generic_po's
  temperature coefficient would otherwise make "2 mA" 1.87 mA at 100 C). The
  bench prints the load current and its error; a run more than 1% off fails
  its row.
- The whole-regulator benches start near their operating point (benches/ic.sp):
  VOUT and every flying cap at vrel in phase B, EN rising at 0.5 ns. The
  interleaver holds every unit in phase B from reset and, in the ring's
  first turn, lets a TRIG that toggles an odd unit's stage fire nothing; at
  light load each event of that turn then loses a CK period. Benches reg
  and reg_b therefore start four packets below 0.805 V, vrel = vdd/2 -
  (vdd/2 - 0.805) / (1 - 2 Cu/C)^4 = 1.4716 - 0.414 vdd (Cu/C = 33.3/467;
  0.689 V at 1.89 V, 0.726 V at 1.80 V, 0.764 V at 1.71 V), so that the
  first turn passes in one burst at full rate and ends within about a
  packet of the trip; their light-load period must start at the fifth
  firing or later.
- Measures cover a count of comparator cycles or firings; a firing is the end
  of a unit's dead time (S1 or S4 turning on), counted on the sum of the
  eight units' G1 and G4.
- Only the nodes that a measure needs are saved; `tran TSTEP TSTOP 0 TMAX`
  with TMAX 200 ps, since ngspice otherwise caps its step at TSTEP.

| bench | what it runs and prints |
|---|---|
| reg, reg_b | one body, benches/reg_steps.sp. 0.2 mA from the burst start above (130 ns); firings less than two CK cycles apart count as one event, and a gap between events in which VOUT rises above VREF is a light-load period; the chosen period is the longest that follows another, starts at the fifth firing or later and ends with a whole event. Twelve steps to 2 mA, each a run of its own from the start, the times found in the bench's own light-load run. Eight at the packet's peak (first firing latest): the last firing of the event that ends the period plus 0.05 + k x 0.25 ns (k = 0..7, one CK period), printed as stepK. Four just before the next natural trip (undershoot largest, R4-6): the CK edge whose comparison fired the event that ends the period (tnat: the last CK rise before the last TRIG rise before that firing) less 2 ns, plus 0.05 + j x 0.5 ns (j = 0..3): the comparison before saw VOUT above the trip, the step lands after it, and the firing waits for tnat; printed as tripJ. Bench reg takes the even k and j and goes on, from its last step (j = 2), 150 ns into the 2 mA steady state; bench reg_b takes the odd k and j with VIN and VDDC on one rail, so that the two run side by side and each spreads its steps over both CK periods. The locked rows first_fire and undershoot hold reg's worst, the project rows first_fire_odd and undershoot_odd reg_b's, to the same limits. ripple_mvpp and vout_mean_mv over the last 100 ns; undershoot_mv, the worst over the bench's six steps of the mean VOUT over the light-load period (vout_light_mv, from the light-load run) less the lowest VOUT in the 40 ns after the step (a step's lowest point may be a 2 mA ripple trough late in the 40 ns: low_at_ns, printed); first_fire_ns, the worst over the six steps from the step (50% of its 100 ps edge) to the first firing; each step's delay_ns (from the last firing, or from tnat), first_fire_ns, undershoot_mv and low_at_ns beside the worst; trip_ck_to_trig_ns and trip_trig_to_fire_ns of the natural trip; the load current |
| reg_pair | the reg rig at 0.2 mA from the same start, time step at most 25 ps, stopping every 100 ns to look for a pair (an event of exactly two TRIG rises less than 3 ns apart, the third event or later, whole 4 ns before the data's end); the light run ends at the first pair or at 1000 ns. Two steps to 2 mA, each a run of its own from the start, their 50% points 1.6 and 2.6 ns after the pair's second TRIG; with no pair, after the lone trip in the first 500 ns whose TRIG came latest after its CK edge (the trip nearest a tie). Prints light_run_ns, light_events, pairs_found, stepped_after_pair (1 or 0), pair_gap_ns or fallback_ck_to_trig_ns, step_ref_trig_ns, ref_ck_to_trig_ns; for each step (step16, step26) pair_kept (the same TRIGs up to the reference, within 20 ps), vout_peak_mv, vout_step_mv, to_vout_800_ns, to_trig_ns, to_ph_ns and first_fire_ns (to the end of the first unit's dead time); first_fire_ns, the worse of the two (row first_fire_pair at ss_1v89 and ff_hot), and pair_kept, the lower |
| eff | 1.5 mA steady (a 533 ohm load, sized at the corner), 20 ps step cap; efficiency_pct over whole turns of the ring (PH0 rising to PH0 rising, 16 firings a turn, every unit in the same state at both ends; 8 turns at 1.71 V, 4 at 1.80 V, 2 at 1.89 V, an even number, so that the window is 220 to 280 ns long) from PH0's first rise after 150 ns: the energy into the load plus the change of the energy on VOUT's 456 pF between the window's ends (1/2 C V^2 at each end), over the energy at VIN and VDDC; turns, window_ns, p_vin_mw, p_vddc_mw, p_out_mw, e_vout_pj, vout_mean_mv, firings_per_us, the load current. Deck parameter ilc adds a current load for a check by hand (ilc = 1.5m with ibase = 1n) |
| startup | EN rises with VOUT and every flying cap at 0 V, 1 mA load: startup_ns (EN 50% to VOUT first at 0.78 V), vout_release_mv (VOUT when RUN rises), vout_peak_mv (the highest VOUT up to 200 ns after VOUT first passes 0.78 V: the start-up's overshoot and six or more firing periods after it; the run ends there), cb_min_mv, the load current |
| idle | no load: ctrl_power_mw, the mean VDDC power over 100 CK cycles after 100 ns, from a transient (not an operating point); i_vin_idle_ua, vout_idle_mv |
| unit_eff | one unit alone: VIN from {vdd} behind 1 ohm onto 1 nF, VOUT held at 0.80 V behind 1 ohm onto 200 pF, PH a 31.25 MHz square wave with 100 ps edges through a kit inverter, RUN high: efficiency_pct, power into VOUT over power from VIN (gate drive included), over four PH periods after six |

| reg, more | fire_rate_per_ck and fire_rate_mhz count the firings in the 2 mA window (each rise of the firing indicator timed between its two points); 1.0 a CK means a unit fires at every comparison; good to one firing (about 0.02), since the window is not aligned with CK |
| startup_ramp | the start-up block alone, EN on VIN, VIN ramped from 0 in 1, 10 and 100 us, 456 pF and 1 mA on VOUT: run_vout_mv_* (VOUT when RUN rises), run_vin_v_*, run_rose |
| startup_vin | the whole regulator, VIN and VDDC ramped from 0 in 1 us, EN on VIN, 1 mA: t78_ns (ramp start to VOUT at 0.78 V), t78_vin_ns (from VIN at 1.71 V, negative when VOUT is there first), vout_release_mv, vin_release_v, vout_peak_mv (up to 200 ns after VOUT first passes 0.78 V, where the run ends) |
| startup_load | the whole regulator at 0 mA (a load sized for 1 uA) and 2 mA, EN rising over 50 ns: startup_ns_*, vout_peak_mv_* (up to 200 ns after VOUT first passes 0.78 V, where each run ends), vout_release_mv_* |
| startup_block | the start-up block, the started latch reset at power-up (.ic), VOUT forced slowly 0 -> 0.8 -> 0.9 -> 0.3 V with EN high, then EN low (5.6 us), VOUT back to 0.8 V, EN high again (6.7 us), EN low, VOUT to 0.3 V, EN high again (7.6 us), VOUT up to 0.8 V: run_low_powerup, vtrip_mv, iprech_ma, iprech_after_ua, istatic_ua, run_holds, en_clears (trip latch low, footers off, precharge off with EN low), run_en_low_holds, ienlow_ua, detect_ns, td_ns, td_margin_ns, run_reenable_holds (RUN and PG stay high as EN rises with VOUT at 0.8 V), run_reenable_low (RUN low and precharge on as EN rises with VOUT at 0.3 V, RUN high again at the trip), iprech_again_ma, vtrip_again_mv |
| unit | one unit: VIN {vdd} behind 1 ohm onto 1 nF, VOUT held at 0.80 V through 0.2 ohm on 200 pF, PH at 31.25 MHz through buf_1, RUN low until 98 ns: ron_s1..s4_ohm (integral of Vds over integral of current, 2 to 5 ns into the phase), egate_pj, q_pc, dead_ab_ps and dead_ba_ps (gate crossings against replica thresholds at the corner), tdrv_ns, rout_ohm (settling time constant over Cu), ct_max_v, cb_min_v, run_low_ok. It probes no device, so it runs on the extracted unit: S1's charge for egate_pj is taken by charge balance at CT (what leaves CT through S3 in phase B plus the growth of the flying cap's charge over the cycle) |
| cmp_offset | clock tree and comparator with their real loads (TRIG into ten dfrtp CLK pins, BELOW into an inv_1); INN ramped up, coarse at 5 mV a comparison from -40 to -15 mV and 1.25 mV a comparison after, then fine at 141 uV a comparison from 1.35 mV below the coarse ramp's last "below"; each ramp stops at its first "above" (a stop on nodes, not on time, which would move the time steps): offset_mv, INN - VREF at the CK edge of the fine ramp's first "above" (VREF the 0.80 V source, the mean of the INP pin) |
| cmp_block | the same circuit: trip point; 110 comparisons 1 mV below (trig_delay_ns worst of 100, trig_missing, TRIG width, kick_mvpp, ctrl_power_fire_mw); 1 mV above (above_trig_count, ctrl_power_mw); a tie ramp at 1 uV a comparison (runt_count); EN toggled at eight phases of CLK with 0.1, 3 and 20 ns edges (ck_runts, ck_off_max_v) |
| tie | clock tree, comparator, the interleaver's gates and eight drivers' PH inputs with 15 fF of wire each, RUN high at 6 ns; the trip found at 1.25 mV, 31 uV and 1 uV a comparison, then 300 comparisons from 10 uV below it to 10 uV above: trig_count, above_count, decisions_min, bad_toggles, order_errors, ph_runts, trig_delay_max_ns, ph_delay_max_ns |
| il_block | the interleaver's gates, TRIG from a kit buf_4 with 30 fF, each PH into a gate driver with 15 fF of wire: trig_to_ph_ns (worst of 16 triggers), trig_to_ph_mean_ns |
| clkstop | the reg rig at 2 mA; CLK held low from 101.6 to 301.6 ns: vout_min_mv, recovery_ns, vout_peak_mv, cb_min_mv, jct_peak_ua, jct_q_pc, jct_q_all_pc, jct_t_ns |
| enfall, enfall_0ma | one body, benches/enfall_body.sp: the reg rig at 2 mA (enfall) or at no load (enfall_0ma, a segment sized for 1 uA), two benches so that the loads run side by side; EN falls at one of four points across a firing period (edge from 101, 102.1, 103.2, 104.3 ns) and rises again 100 ns later (50% to 50%); each run ends 200 ns after that: vout_peak_mv_0ma and _2ma (highest VOUT from EN falling to the end, worst of four), kick_mv_* (highest VOUT while EN is low less the mean of the 20 ns before), vout_rise_mv_* (VOUT as EN rises again, lowest of four), t78_ns_* (EN rising again to VOUT at 0.78 V, 0 when it is there already; worst of four), run_en_low_min_v_*, cb_min_mv, one line per run |
| enlow | the reg rig, no load, VOUT held at 0.80 V by a source behind 100 ohm onto the domain's 200 pF, CLK running; EN high from 0.5 ns (VOUT from 0.78 V, so units fire) to 80 ns: i_enlow_ua (VIN and VDDC pins together, mean from 200 to 400 ns), i_vin_ua, i_vddc_ua, i_hold_ua, vout_mv, run_held (RUN high and CK low while EN is low) |
| cmp_noise | the clock tree and a free comparator at a tie, then a second comparator frozen in evaluation (section "Comparator"): noise_est_uv_rms, an estimate from .noise, with t_int and the parts of the noise |
| model | command (model/bench.py): the unit, comparator and controller block runs and the start-up block's static current at the corner; the whole regulator at 2 mA for 160 ns from the benches' initial state (vrel 0.79 V), its window from its first firing after 90 ns to its last; the model at 2 mA from the same state, over as many of its own firings from the one nearest the transistors' first that goes the same way (into A or into B): ripple_error_pct (row model_agreement, at most 20%), fire_rate_error_pct (firings per CK, row model_fire_rate, at most 10%), efficiency_diff_points (the transistors' from the power at the VIN and VDDC pins and into the load, each side firing to firing, row model_efficiency, at most 3 points), both sides' figures, the windows, the model's ripple over 1 us after 1 us, every parameter (section "Model") |
| flow | command (make flow, flow/run.sh): the stock OpenROAD flow of the interleaver, then OpenSTA at the slow and fast Liberty corners: violations, setup_slack_ns, hold_slack_ns (section "Interleaver flow") |
| wave_step, wave_startup | no row: one load step at 2 mA and start-up at 1 mA on the reg and startup rigs, written with wrdata into the run folder for the datasheet's plots (make datasheet-plots) |

The benches il_block, clkstop, wave_step and wave_startup carry no row, so `signoff run`
leaves them out; `make bench B=clkstop C=ff_hot` runs one.
