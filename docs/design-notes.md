# Design notes: failures met, with cause and fix

Each entry is a design failure met while building dogtrot, what caused it and
how it was fixed. Figures name the bench and corner that showed them; all are
schematic simulations unless said otherwise.

## Interleaver (rtl/interleaver.sv)

1. **Self-correction did not converge.** The classic one-stage fix of a
   Johnson counter (`d0 = q0 & (q1 | ~q7)` and its kin) never reaches the
   legal ring from some of the 256 states; every single-stage fix with two
   inputs failed, the best with three took 13 triggers, and a majority filter
   cannot remove runs of two. Fix: stage 0 holds its value unless the whole
   register is uniform (`fb = q0 ? ~&q[7:1] : ~|q[7:1]`), which equals `~q7`
   on every legal state. Exhaustive simulation from all 256 states
   (tests/logic/interleaver_tb.sv, RTL and gate netlist) gives at most 6
   triggers.
2. **Yosys `check -assert` reported "ph used but has no driver".** The kit's
   cells were unknown to Yosys, so it could not tell their pin directions.
   Fix: `read_liberty -lib` before synthesis.
3. **Bench faults in the logic bench.** Icarus's `$countones` of a toggled
   vector gave 8 and 11 for one toggle (replaced by an own popcount); the RTL
   reset did not fire with run low from time zero, having no negedge (run now
   starts unknown and falls at 1 ns); `force` inside an automatic task is
   refused (static task).
4. **TRIG to PH is 0.29 ns mean, 0.32 ns worst at ff_hot**, against the
   design's 0.25 ns budget (ngspice on the netlist, 20 fF on each PH). The odd
   outputs pass a clkinv_1 after the flop. With each PH loaded by its
   driver it read 0.414 ns; mended in part by larger cells (entry 21).

## Start-up (spice/startup.sp)

5. **The latch set at power-up with EN tied to VIN**: RUN rose with VOUT near
   0 V about 111 ns into a 200 ns VIN ramp, at all three corners. The weak
   4 um pull-up could not lift DETB as VIN rose, so DET set a symmetric latch.
   Skewing the latch alone, or 35 fF on DETB alone, did not fix it at every
   corner. Fix: the latch skewed to come up reset, with MIM caps Q-VSS and
   VIN-QB (about 33 fF each) and VIN-DETB (about 13 fF).
6. **The release voltage rose after that fix**, to 581 mV (tt) and 588 mV
   (ss_cold) in a precharge run of 430 pF and 1 mA, near the 0.6 V bound:
   the DETB cap slowed the trip. Fix: the sensing pair made three times
   stronger (pull-up 1.26/4, pull-down 9/1 low-Vt); release back to 539, 548
   and 509 mV (tt, ss_cold, ff_hot). VOUT still rises 50 to 80 mV past the
   static trip when it climbs at about 10 mV/ns.
7. **ngspice deck faults**: a subcircuit parameter named `ln` clashes with
   the function ln(); `.param vdd` is not visible in `.control` (read it
   through `.csparam` or a source whose voltage is the parameter).

## EN low and EN falling (spice/startup.sp, spice/clktree.sp; R4-3, R4-4)

These entries are numbered apart (E1 and on) so as not to collide with the
list's running numbers.

E1. **With EN low and VOUT held at 0.80 V by the domain, the start-up block
    drew 150 uA from VIN at tt (172 uA at ff_hot)**; the datasheet's 1.3 uA
    was taken with VOUT at 0 V. Cause: the detector's footers were on
    whenever RUN was low, and EN low cleared RUN, so the detector's pair
    conducted with VOUT at 0.80 V. Fix: footers on only while E (EN and
    supply good) and not tripped; with RUN no longer falling with EN (E2)
    the block draws 1.23 uA from VIN with EN low (startup_block, tt).
E2. **EN falling sent the four phase-A units to phase B at once**: by
    charge sharing VOUT rose to about 0.89 V with no load (878 mV at ff_hot
    and 2 mA, bench enfall), and EN rising again with VOUT still up lifted
    it again as the units stepped to phase A together. Cause: RUN = EN and
    the trip latch, and RUN low forces phase B (gdrv) and resets the
    interleaver. Fix: RUN = started and no precharge; EN low stops CK (no
    trig), so every unit holds its phase and the interleaver its state.
    The precharge enable ED rises td (6 to 7 ns) after EN so that the
    detector decides first: with VOUT above the trip RUN never moves.
E3. **With the footers fixed, the pin current with EN low was still
    10.9 uA at tt, 9.6 uA of it from VDDC** (bench enlow, first run). Cause:
    the clock tree's input inverter, the latches' clock gates and the CK
    NAND kept toggling with the outside CLK, about 11 fF at 500 MHz. Fix:
    the input stage a NAND with CEN = ENS or ENL: VDDC 0.06 uA, both pins
    1.37 uA at tt.
E4. **The first enfall deck failed at its first run**: vectors made with
    `let` before `tran` are not seen after it (tran opens a new plot), so
    the end time read in `meas` was empty. Fix: carried across in a `set`
    string.
E5. **The operating point at full supply could take either state of the
    new started latch**, and with it RUN high and the interleaver out of
    reset at time 0. Fix: the benches that start at full supply set the
    latch's power-up state with `.ic` (benches/rig.sp, startup_block); the
    supply-ramp benches (startup_ramp, startup_vin) show the latch coming up
    reset on its own.

## Gate driver and unit (spice/gdrv.sp, spice/sc_cell.sp)

8. **The first driver took 1.06 ns from PH to the new phase's first switch,
   with 572 ps of B-to-A dead time at tt** (bench unit): 8 to 9 stages, weak
   stacked pull-ups (a three-PMOS series request gate, a 1 um PMOS) and
   three-stage chains for G1 and G3. Fix: G3 and G4 one stage from the B
   request, the G3 and G4 senses into a NAND2 A request, G2 one stage from it
   and G1 two.
9. **G3 sensed by a regular PMOS from VIN gave 660 to 940 ps of B-to-A dead
   time at ss_cold**: |Vtp| is 0.78 V there against 0.91 V of VIN - VOUT, so
   the sensor barely turned on (DR-1's fault again, in the sensor). Fix: a
   12 um pfet_01v8_lvt sensor (L 0.35) and a 16 um G3 pull-down: 368 ps.
10. **At ff_hot an intermediate driver had 78 ps of A-to-B dead time and
    0.43 to 0.50 ns from PH to gate**: the sensing path for A to B was too
    short at ff and the path turning S1 and S2 off too long. Fix: G1 sensed
    through two inverters, NP straight into A1 = NOR(NP, ARN), a 6/8 um
    NAND2, a 10 um G2 pull-down and G2's sense inverter skewed to about
    1.0 V: 145 ps and 0.391 ns.
11. **The unit bench read S3 and S4 about 30% low** (20.6 and 23.2 ohm at tt):
    it divided by the phase-A current window. Fix: the phase-B window; the
    figures then agree with the device-current probes and with the settling
    time constant.

## Comparator and clock tree (spice/cmp.sp, spice/clktree.sp)

12. **The first comparator decided about 0.75 ns after CK** (TRIG 0.8 ns at
    tt, bench cmp_block): a standard nfet input pair (8/0.5) sits at
    threshold at 0.80 V of common mode (Vth 0.64 V at L 0.5, 0.72 V at ss,
    0 C). Fix: an LVT pair 14/0.35 (W L 4.9 um2 keeps the Pelgrom sigma with
    the LVT's larger Avt), LVT latch NMOS, a 4 um tail: 0.44 ns at tt.
13. **0.353 ns at ff_hot against 0.3**: the "other output recovered"
    inverters tripped at 1.2 to 1.4 V, so the set signal waited for the
    winner's full recovery; slow NOR, latch PMOS, CK edge and TRIG driver
    added to it. Fix: those inverters' NMOS at L 0.25 (about 1.0 V), 1.5 um
    latch and NOR PMOS, 4 um CK and TRIG drivers: 0.269 ns.
14. **TRIG stuck high at ss_cold**: the reset delay line (four inverters at
    L 0.5) took about 1 ns, so the window between CK falling and rising that
    clears the TRIG latch vanished. Fix: two minimum inverters (about 0.6 ns
    at tt).
15. **Kickback**: the input pair's channel charge, about 14 fC, lands on
    VREF's 2 pF: 8.7 mVpp on the INP pin at tt, with a residue that depends
    on the last decision (a tie ramp flipped 40 uV apart with "above" and
    "below" history). Not removed from the circuit (a smaller pair costs
    offset, a preamplifier costs power); the offset bench refers the offset
    to the VREF source, the offset the regulator's output sees, and the tie
    run starts from two "below" decisions.
16. **Controller power above its aim**: 0.172 mW idle at tt (bench
    cmp_block), against an aim of 0.15 mW (limit 0.6 mW for the comparator,
    clock tree and interleaver together): the CK net and the X, Y nodes of
    the large LVT pair discharge every cycle. Not fixed; a smaller pair, a
    3 um tail or a smaller CK driver each eat into the 0.3 ns at ff_hot.
17. **Bench faults**: a loop that ended on a failed measure voided the run
    (loops are now bounded by vector-counted crossings); a pulse already high
    at a window's start counted as a rising edge (masked).

## Benches

18. **The first whole-regulator run was about three times slower than
    needed**: 300 ns of the idle bench took 8 minutes at tt. ngspice caps its
    step at TSTEP when no TMAX is given, so `tran 20p` forced 18 ps steps.
    Fix: `tran 20p TSTOP 0 200p` (a third of the points) and KLU (about a
    fifth faster), tried on 40 ns of the same deck: 67 s down to 28 s, the
    VDDC power within 3%.
19. **The reg bench lost its step times after the first step run**: each
    `tran` makes a new plot, and vectors made with `let` stay in the old
    one, so the step time, the light-load firing times and the loop counter
    were gone (errors, no figure). Fix: what must outlive a run is kept in
    control variables (`set`), and vectors are rebuilt from them in each new
    plot.

## Corners and capacity

20. **At 1.71 V and 2 mA the loop had no control left.** With Cu = 28 pF a
    unit fired on every comparison at every process at 1.71 V, and the mean
    VOUT sat where the packet rate allows: 776.5 mV at ss_cold (CI run of
    0048f05, bench reg), 16.5 mV inside the 760 mV edge. Cause: capacity
    Cu (VIN - 2 VOUT) fCK is 1.37 mA at 1.71 V, cap low. Fix: Cu = 32 pF
    (20 MIM units of 28.12 um): 785.1 mV at ss_cold; first firing at
    ss_1v89 went from 6.30 to 6.91 ns and ripple there from 26.6 to
    29.2 mVpp (`signoff sim signoff/dogtrot.toml reg --corner
    ss_cold,ss_1v89`, commit a9cfbb2, 2026-12-20).

## Interleaver delay

21. **TRIG to PH was 0.414 ns worst, 0.355 ns mean at ff_hot** with each PH
    loaded by its unit's driver and 15 fF of wire (bench il_block, schematic),
    against a budget of 0.25 ns: the kit's dfrtp_1 and the clkinv_1 after
    each odd stage drive about 36 fF. A first try held the stages as ph
    itself (odd stages inverted in the shift, reset to 8'hAA through
    dfstp flops), so that no inverter follows a flop: worse, 0.476 ns,
    since each PH then also drives the shift and feedback gates and the
    set flops are slower. Fix: the synthesis maps the stages to dfrtp_2 and
    the output inverters to clkinv_2 (same CLK pin capacitance, 1.8 fF, so
    TRIG's load is unchanged): 0.315 ns worst, 0.300 mean at ff_hot, 0.479 ns
    at ss_1v89. dfrtp_4 was slower (0.331 ns). The 0.25 ns budget is not
    met; first firing, which contains it, is measured whole in bench reg.

## Start-up under slow supply ramps (spice/startup.sp)

22. **RUN rose with VOUT far below the trip when VIN ramped slowly with EN
    tied to VIN**: at VOUT 339 mV on a 10 us ramp and 1.5 mV on a 100 us
    ramp at tt, 326 mV on a 1 us ramp at ff_hot (456 pF and 1 mA on VOUT).
    Causes: the ratioed inverter tripped at about 0.25 VIN, and below about
    0.55 V of VIN its low-Vt pull-down's leakage beat the 4 um pull-up, so
    DETB read tripped with VOUT at 0 V. Fix: a trip set by one low-Vt
    device's Vgs at a current fixed by a 4:1 pair over a poly resistor,
    and a supply-good stage that holds the latch reset and the precharge
    off until VIN is high enough: the trip moves 21 mV from VIN 1.0 to
    1.89 V (tt), and RUN rises with VOUT at 477 mV or more on every ramp.
23. **The first supply-good stage read "good" below 0.65 to 0.8 V of VIN**:
    a VIN/3 tap of PMOS diodes passed only picoamps (|Vtp| about 0.8 V).
    Fix: a PMOS sensing against an NMOS pull-down gated by VIN.
24. **A second try sat at mid-rail**: a sensing gate at VIN over an NMOS
    diode could not pull its output below the diode's 0.7 V, so the next
    inverter drew 3.7 uA at tt. Fix: the level shift on the gate, not the
    source.
25. **A third try read "good" at ff_hot at low VIN**: the gate one PMOS
    diode below VIN dropped nothing there, and RUN rose at VIN 0.47 to
    0.54 V with VOUT at 0 on the 10 and 100 us ramps. Fix: the stage of
    entry 23.
26. **Junction coupling on a ramp**: the final stage's output was pulled up
    through its junctions at VIN 0.3 to 0.55 V on the 10 us ramp at ff_hot,
    and RUN rose at VIN 0.5 V. Fix: 130 fF of MIM from that node to VSS
    (it delays release on the 1 us ramp, the safe side).
27. **Mirror kick**: RUN rose at VOUT 245 mV as the supply-good stage
    released at VIN 1.2 V (ff_hot, 10 us ramp): the header-switched
    mirror's gate rested at 0 V and kicked the detector's output up. Fix:
    the switches in the NMOS sources. With VOUT near 0 the pair's leakage
    also read "tripped": fixed by a 65 nA sink copied from the supply-good
    bias.
28. **Latency**: enabling the detector only with the precharge made EN to
    RUN 4.2 to 6.0 ns (1.65 ns before) and raised VOUT at release by about
    25 mV in the benches that start near the operating point. Fix: the
    detector is on whenever RUN is low (it draws nothing with VOUT at 0)
    and its output is held low only while the supply is not good: 1.86 ns
    at tt.
29. **A figure clamped to zero**: the first supply-ramp bench printed the
    time from VIN at 1.71 V to VOUT at 0.78 V as zero when VOUT got there
    first, which would have hidden its sign from the row. Fix: the row
    holds the time from the ramp's start (t78_ns) to 1400 ns, tighter than
    "500 ns after VIN reaches 1.71 V" at every corner (VIN reaches 1.71 V
    at 905 ns or later), and the signed figure is printed beside it.

## Mismatch, tie and event benches

30. **cmp_offset's fine ramp flipped at its start at ff_hot (one sample).**
    Near its trip the comparator's decisions alternate over about 1.5 mV,
    since the kickback on VREF's 500 ohm / 2 pF pin depends on the last
    decision; a fine ramp that started 1.5 mV below the coarse flip already
    saw "above". Fix: the fine ramp starts 4 mV below the coarse flip at
    70 uV a comparison, after three comparisons 8 mV below; the sample reads
    -1.62 mV, and the tt sigma is unchanged at 3.43 mV. cmp_block's fine
    ramp starts the same way; it runs at nominal only and passes, and was
    left as it is.
31. **The first CLK-stop run printed CB's lowest as 1000 mV and no junction
    current**: ngspice read `$k.xcell` as a variable named `k.xcell`, and
    signoff voided the run. Fix: `xu{$k}.xcell`.

## Corners grid and crossings

32. **S3's on-resistance misses its budget hot**: 53.2 ohm at ss, 1.71 V,
    100 C (make crossings, bench unit) against 50 ohm, where ss_cold gives
    42.2 ohm: mobility falls with heat, so the cold CI corner is not S3's
    worst. Not mended yet (signoff/pending, ron-s3-hot).
33. **Light-load firings come in pairs at ss and sf, 1.71 V**, about 1.7 ns
    apart: one packet does not lift VOUT above VREF by the next comparison.
    Bench reg's pre-step mean then covers 1.7 ns, not a light-load period,
    and the undershoot there reads a few mV low. Not mended yet
    (signoff/pending, reg-light-doublets).
34. **The grid's firing count read 1.02 a CK** at sf, 1.71 V, 100 C, with a
    firing at every comparison: the delay from CK to a firing differs by
    about 0.2 ns between units and the window is not aligned with CK.
    Timing each crossing between its two points removed the time-step
    error; one firing (about 0.02 a CK) remains as the resolution.
35. **The crossings script first wrote every unit crossing as failed**:
    `signoff sim` shortens a long figure line to "... and N more", which
    the script did not read. Fixed: the script reads the run's values file
    and its log.
36. **The tree moved under the grid**: the first grid run was stopped after
    eight points when the interleaver was synthesised again, and was run
    again whole; the script now records a digest of each netlist and deck
    as a run starts and lists every file that changed while it ran.

## CI time and the extracted unit

37. **cmp_offset took about 100 s a sample**, 149 core-minutes of the
    68-minute CI run for its 90 samples. Each sample ran two 140 ns ramps
    whole, though it measures one edge in each, the first "above"; the 50
    ps step cap sets most of their 7,800 time points (8.5 ms each at tt),
    and a 200 ps cap moved an offset by 0.21 mV (three fine steps) for 12%
    fewer points. Fix: each ramp stops at its first "above" after 10 ns
    (`stop when` on BELOW and on INN past its 10 ns value: a condition on
    nodes, since a condition on time sets a breakpoint and moves every
    later step); the coarse ramp crosses -40 to -15 mV at 5 mV a
    comparison; the fine ramp keeps its 70 uV grid but enters it 1.35 mV
    below the coarse ramp's last "below" instead of 2.75 mV. Entered 0.35
    mV below, two of 30 samples at ff_hot flipped at the fine ramp's
    start: their first "above" lay 1.47 and 1.54 mV below the coarse flip,
    beyond the 1.25 mV coarse step. 30 samples at each of tt, ss_cold and
    ff_hot: every offset as with the old ramps to 0.13 uV; sigma at tt
    3.428078 mV before and 3.428091 mV after, 3.413197 mV at ss_cold,
    3.519639 mV at ff_hot. At tt 30 samples took 868 s three at a time
    before and 283 s four at a time after (86 and 36 s a sample); the
    nominal sample 77 and 41 s.
38. **A stop on time changed the tie bench's trip by 28 uV** (ss_cold):
    the breakpoint at 10 ns moved the steps after it, and the coarse
    ramp's comparison 60 uV from the trip came out "above" one comparison
    early. Fix: the stop conditions are on nodes only (entry 37). The tie
    run's fine and 1 uV ramps start at the trip with no settled "below",
    so BELOW is often low at 10 ns: they run whole, and only the coarse
    ramp stops (trip -0.0673036 mV before and after at ss_cold; its three
    trip runs 230 and 210 s, run side by side). cmp_block's coarse ramp
    stops the same way and its fine ramp runs whole: every figure
    unchanged at tt, 268 and 219 s.
39. **reg simulated its 120 ns light-load lead-in eight times** and
    stepped after the run's last firing (96 ns at tt, 116 ns at ss_cold),
    though the light load had settled one period or more before: at tt the
    release and two firings that lift VOUT from it come first, then
    periods of 32.1 and 31.9 ns. At ss_cold the last firing was the first
    of a pair, whose second firing answered the first steps (first_fire_ns
    2.19 at the first step). Fix: firings less than two CK cycles apart
    are one event; a gap between events in which VOUT rises above VREF is
    a light-load period; the pre-step mean is over the longest one that
    follows another and ends with a whole event, and the steps come after
    that event's last firing (tt: 64 ns; ss_cold: 88 ns, after a pair;
    ff_hot: 70 ns by a scratch light-load run, as before). This also mends
    the doublet fault of entry 33 (the pre-step mean over a 1.7 ns gap;
    signoff/pending, reg-light-doublets). Before and after, tt:
    first_fire_ns 4.982 and 4.984, undershoot_mv 19.15 and 19.95,
    ripple_mvpp 19.54 and 18.19, vout_mean_mv 797.74 and 797.99, 1036 and
    844 s; ss_cold: 3.938 and 4.849 ns, 24.79 and 25.18 mV, 4.48 and 4.58
    mV, 785.17 and 785.15 mV, 1057 and 849 s. The step now follows another
    light-load period and the 2 mA ripple is sampled from another start;
    at ss_cold the worst first firing rose once no step fell inside a
    pair. On the drawn unit's extracted netlist at tt: 5.214 and 5.021 ns,
    19.56 and 19.30 mV, 20.08 and 19.43 mV, 798.78 and 798.59 mV, 1035 and
    923 s (the steps sample one CK period 0.25 ns apart, and a lead-in
    shorter by 31.9 ns shifts that grid against CK by 0.1 ns).
40. **eff ran to its bound**: 130 firings of the largest packet after 100
    ns, 724 ns at tt, where its measure ends at the 120th firing (516 ns).
    Fix: the run pauses where 60 such firings are due, times the firings
    so far and goes on to two periods past the 120th; the pauses are
    conditions on a node that reads time (a 1 V/s source), which sets no
    breakpoint. tt: efficiency_pct 63.0078 and 63.0094, p_vddc_mw 0.28612
    and 0.28609 (the pause and resume), the 20th and 120th firings at the
    same times; 549 s and 368 s.
41. **unit probed devices by name** (S1's current for egate_pj, S2's and
    S4's junction currents for `cb_jct_*`), which an extracted unit
    renumbers, and an error voids the run. Fix: S1's charge is taken by
    charge balance at CT: the charge that leaves CT through S3 in phase B
    plus the growth of the flying cap's charge over the cycle, at VIN as
    weighted by the unit's VIN current in phase A. egate_pj at tt 1.038
    before and 1.082 after, at ff_hot 1.330 and 1.397: S1's charge is 0.6%
    lower than its channel current's integral (6.521 against 6.558 pC at
    tt), and egate is the difference of two energies 11 times larger. The
    junction figures are dropped (a design check closed on the schematic:
    docs/design.md, "Bottom plate below VSS"); every row figure of the
    bench is unchanged at tt and ff_hot. The bench runs on the drawn
    unit's extracted netlist (egate_pj 1.524 at tt there); clkstop still
    reads the junctions, and runs on the schematic only (--schematic).
42. **startup_load and startup_vin carried their own copies of the rig**,
    startup_load of the all-at-zero initial state, and five decks the
    load-sizing formula. Fix: the rig takes EN's rise time (tren) and the
    supplies' ramp (tsup) as parameters, benches/ic0.sp holds the state
    from rest, benches/load.sp defines lsized() beside the load it sizes,
    and startup_load runs its two loads in one loop. EN under the supply
    ramp now comes from the rig's source, ramped with the supplies behind
    50 ohm, in place of the VIN net itself. startup, idle, enfall and
    startup_ramp at tt: every figure unchanged to the last digit;
    startup_vin at tt: start-up 936.737 and 936.742 ns, release at 583.327
    and 583.323 mV, peak 811.80 and 811.79 mV (EN now from its own
    source).
43. **startup_load's peak at no load moved by one packet** on that change,
    823.5 to 808.0 mV at tt, with start-up 1.3 ps later (54.4365 against
    54.4378 ns); at 2 mA start-up 68.2169 and 68.2182 ns, peak 806.21 mV
    both times. The rig's two 0 V meters at VIN and VDDC alone do it, in
    the old deck too (a scratch run to 110 ns): the extra branches change
    the solver's rounding, and a comparison about 14 ns after VOUT reaches
    0.78 V lies within that of the trip, so one more firing or one fewer
    sets the peak. Not mended: the figure is as exact as that decision;
    the row's 880 mV holds either way.

## The unit drawn and extracted

44. **The first extraction slowed the driver past the dead-time limit**: at
    ss_cold the dead times were 414 ps (A to B) and 496 ps (B to A) against
    400 ps, and PH to the first gate edge 1.00 ns (drawn unit of 16d0e87,
    bench unit, extracted). Cause: the gate nets carried two to three times
    their estimated wire loads (G2 32 fF against 10) and the driver's inner
    nets, which had no estimate, 10 to 25 fF each. Fix: the sensing
    inverters twice their size, the B-to-A path's stages (G3's pull-down,
    the G3 sensor, ARN, G2's pull-up) sized up: 343 and 354 ps.
45. **Sized up, the driver cost the efficiency row at ss_cold**: bench eff
    read 51.7% at ss_cold (limit 52%) on the drawn unit of 825881b, and
    unit_eff 60.2% against 68.1% on the schematic. Cause: at 1.71 V the
    packet is Cu x 0.11 V, the units fire about 430 times a microsecond at
    1.5 mA, and the driver's switching energy per firing (1.47 pJ a toggle
    at ss_cold, bench unit) is the largest loss; halving the driver's inner
    wiring in a copy of the netlist gained 1.9 points of unit efficiency,
    halving the gate nets' 1.3. Fix: the driver drawn again with each
    stage's PMOS over its NMOS in one column (inner nets 191.8 to 128.1 fF),
    then the upsizings that bought least dead time for their energy trimmed
    (G3SP1 24 to 12 um, G3's pull-down 32 to 24 um, the BRN stage back to
    6 um): unit_eff 62.5%, bench eff 53.9% at ss_cold (drawn unit of
    9e8671c).
46. **Magic counted 1.33 pF between the MIM plates that is not there**: with
    a met4 sheet over every top plate, the extraction put 1.46 pF of wiring
    between CT and CB; met4 over capm is counted as coupling to met3 through
    the top plate that shields it. Fix: the top plates strapped by three
    1.5 um met4 stripes a column (0.49 pF, about 0.2 pF of it the same false
    count).
47. **The extracted unit ran the regulator 1.7 times slower**: bench reg at
    tt took 32.6 minutes against about 19 on the schematic, because Magic
    writes every finger as a device (130 for 41). Fix: scripts/
    merge_fingers.py writes parallel fingers back as one device with nf;
    the unit bench then runs in 23 s against 43 s, its figures within 2%.
48. **The layout fault's first build was no catch**: the fault rebuilt the
    simulated netlist (make unit-net), whose extraction refuses a layout
    that does not match, so the build failed before any check. Fix: the
    fault builds only the GDS (make unit-gds); LVS then fails on it.
49. **The redrawn driver is not drawn for every size**: with G2's pull-up at
    20 um (5 um fingers) the redrawn driver shorts G3SX to VIN (LVS). The
    sizes in use draw clean; a size change must be followed by
    `signoff run signoff/unit.toml`, as every change is.
50. **The first device primitive failed li.5 on short fingers**: for 1 and
    2 um fingers, layout/sky130.py's mos() put the end licons of a strip
    0.065 to 0.075 um inside its li, against 0.08 (both DRC decks). Cause:
    the licon field was inset 0.06 from the diffusion's ends, and the li
    strip ends there. Fix: the field is inset 0.08, which also keeps the
    diffusion's 0.06 enclosure.
51. **CI ran 49 minutes with the extracted unit, against 30**: bench reg
    alone was 23 minutes at ss_cold, since each of its eight load steps is a
    run of its own from the start, and the start-up benches ran on for
    300 ns after VOUT was up. Fix, in part: reg's eight step phases in two
    benches side by side (reg: k even and the 2 mA steady state, 609 s at
    tt; reg_b: k odd, 521 s; both from benches/reg_steps.sp), and the
    start-up benches end 200 ns after VOUT first passes 0.78 V (startup
    371 to 247 s, startup_load 634 to 495 s, startup_vin 786 to 564 s at
    tt; `signoff sim signoff/dogtrot.toml B --corner tt`, 2026-12-20). The
    figures held: each of reg_b's steps equal to the same step in the CI
    run of 87ec7ae, the start-up times equal, the start-up peaks equal or
    0.2 mV lower; ripple 19.21 against 19.43 mVpp, its window now starting
    one step phase (0.25 ns) earlier.
52. **The routed interleaver first missed setup at the slow corner**: -0.19
    ns, with the Johnson feedback through a nor4_2 (four PMOS in series)
    after a 0.8 ns clock-to-Q at 1.60 V and 100 C. Fix: nor4_1, nor4_2 and
    nor4_4 in the flow's DONT_USE_CELLS: +0.012 ns. Resizing, tighter
    synthesis targets, larger setup margins, denser placement and synthesis
    against the slow Liberty did not help. A self-correction one gate deep
    in the RTL would give real margin.
53. **The first model read the ripple 87% low at ss_cold**: one exponential
    of each packet into 456 pF, with one delay for both phases. Cause: a
    packet reaches the 200 pF first and the other units' caps only through
    their own Rout (Rout Cu about 2 ns), and toggles into A and into B
    differ (1.60 against 1.33 ns TRIG to firing at ss_cold). Fix: each unit
    its cap behind Rout, the network solved exactly between events, Rout,
    plate fraction and delay taken apart for A and B: 7.7% at ss_cold.
54. **The model bench's transistor window began before ss_cold settled**:
    from 30 ns it read 7.7 mVpp, the settling drift in it (full-rate firing
    settles with about 15 ns). Fix: the window starts at 50 ns (4.36 mVpp).
55. **The model's fine trip ramp found no flip**: it started above the trip,
    since the coarse ramp's step is 2.5 mV. Fix: the fine ramp starts 3 mV
    below the coarse ramp's first "above".
56. **The load steps landed in the ring's first turn after reset**: with
    the interleaver's release one unit a trigger (36e2d3e), a TRIG that
    toggles an odd unit's stage in the first turn fires nothing, and at
    0.2 mA the first turn lasts four light-load events (about 130 ns at
    tt): every step of benches reg and reg_b fell in it, its first trigger
    lost. Bench reg_b at tt read 6.49 ns and 25.4 mV (5.02 ns and 19.3 mV
    before the new reset; `signoff sim signoff/dogtrot.toml reg_b --corner
    tt` on 36e2d3e, schematic blocks, extracted unit). Fix: reg and reg_b
    start VOUT and every cap four packets below 0.805 V (1.4716 - 0.414
    vdd), so that the first turn passes in one burst at full rate; the
    light-load period must start at the fifth firing or later. A first
    start, 1.574 - vdd/2 (four packets below VREF even with the most flying
    capacitance), gave reg_b at tt 4.97 ns and 22.65 mV (the peak steps
    4.97 ns and 19.15 mV), but at ss_1v89 its burst ended 30 mV above VREF
    and the next natural trip came 82 ns later, so bench reg found no
    settled period in 130 ns; the burst now ends within about a packet of
    the trip.
57. **The steps never landed just before a natural trip (R4-6)**: every
    step came just after a firing, at the packet's peak, which is the worst
    case for first firing but the best for undershoot. Fix: two steps a
    bench in the CK period before the comparison that fires the event
    ending the light-load period (found on CK and TRIG in the bench's own
    light-load run): reg_b at tt, trip1 (1.45 ns before that edge) 22.65 mV
    against 19.15 mV for the worst peak step. Their undershoot is taken
    from the light-load run's mean, since the step lands inside the period
    over which the mean is taken. Figures (this branch, 2026-12-20,
    `signoff sim signoff/dogtrot.toml B --corner C`, extracted unit, other
    blocks schematic): reg_b at tt 4.98 ns (step3) and 22.71 mV (trip1;
    worst peak step 19.15 mV), VIN and VDDC on one rail; reg at ss_1v89
    6.76 ns (step4) and 28.19 mV (trip0; worst peak step 22.79 mV), ripple
    28.50 mVpp, mean 803.4 mV. CPU: reg_b at tt 551 s on 36e2d3e (four
    steps, first-turn start) against 723 s now (six steps, +31%: the two
    trip steps; the burst start moves the steps from about 102 to about
    88 ns at tt); reg at ss_1v89 888 s now (not run on 36e2d3e). Shorter
    post-step windows were not taken: a step's lowest point is at times a
    2 mA ripple trough 28 to 39 ns after the step (low_at_ns).
58. **ngspice's .if lost the kit's model parameters**: a `.if (onerail ==
    1)` block in benches/rig.sp chose the supply elements, and every kit
    device then failed with "Undefined parameter [crdlm1]" (ngspice 45;
    the same .if in a deck without the kit works). Fix: the one-rail
    choice is made by the values of three elements (1 mohm tie, 1 Gohm
    and 1 fF on VDDC's own source and cap).
59. **The model's firing run failed on the new reset**: model/params.py
    timed every TRIG from the first PH edge, and the ring's first turn now
    sends TRIGs with no PH edge ("no edge within 2e-09 s after 1.36e-08
    s", bench model at tt on 36e2d3e). Fix: TRIGs are timed from the first
    PH edge into phase B (the second turn, where every TRIG toggles a PH),
    and model/deck_fire.sp runs 46 ns instead of 32 to hold that turn; the
    model itself follows the reset (every unit in B, two synchroniser
    TRIGs, odd units held through their first toggle).
60. **The model's ripple row compared unequal windows (R4-13)**: 1 us of
    the model against 70 ns of the transistors, and ripple alone barely
    moves with Rout or the plate fraction. Fix: the model runs from the
    transistors' initial state and is measured over as many firings,
    from the one nearest theirs that goes the same way; the bench adds the
    firing rate and the efficiency over those windows (rows
    model_fire_rate, model_efficiency). The first such run counted its
    window from the same index in both and the first firings went opposite
    ways (the model's release is one firing apart): hence the alignment by
    direction. The unit tests now give Rout, the plate fraction and the
    TRIG-to-gate delay different values in A and B, and check each
    firing's packet and first slope against its own phase's values; the
    charge-balance test, which assumed settled caps at the run's end and
    failed by 8 pC with them, is now exact at the last event.
61. **The ring in set flops missed setup by 0.44 ns** (make flow, slow
    Liberty, this branch 2026-12-20): the ring had been held inverted in
    dfstp flops so that synthesis could not merge an even stage with its PH
    flop, and dfstp's Q rises 1.18 ns after its clock at the slow corner
    against dfrtp's 0.76. Fix: the ring in reset flops; the PH flops kept
    apart by a reset net of their own (rst_n & run, the same signal).
62. **The gate-level logic bench forced nets that drove nothing**: Yosys
    named the ring's flop outputs d[k+1] (d = {q[6:0], fb}), so forcing q[k]
    left the logic alone and the self-correction test passed trivially
    (worst_correction_triggers 1 against 6 on the RTL). Fix: the next state
    named step, after q, so that the flops keep q's names; the bench forces
    the lookahead flops too (entry 59). Both runs now report 6.
63. **ABC mapped the feedback onto two or4_4 in series**: 1.99 ns at the
    slow corner, setup -1.41 ns, once nor4 was out (entry 52): against the
    SDC's 2 ns at tt it saw room and took small slow gates. Fix: or4, or4b
    and or4bb out too, and ABC_CLOCK_PERIOD_IN_PS = 800.
64. **The feedback stayed three gates deep after a 1 ns clock-to-Q**:
    -0.13 ns with the repair at zero, -0.05 with a 0.3 ns repair margin.
    Fix: the feedback's two reductions (&q[7:1], |q[7:1]) taken a trigger
    ahead from q[6:0] into flops of their own, so that stage 0's input is one
    inverting mux after a flop, and each PH flop's D without the extra AND
    (entry 56): +0.179 ns.
65. **Routed, the SPEF's nets were unread**: OpenROAD writes *NAME_MAP after
    *C_UNIT, and the first reader took names only before it. Fix: the map
    read as its own section.
66. **TRIG's low time was 0.28 ns at ss_cold** (bench cmp_block's set-up at
    40 mV, routed interleaver as load) after the TRIG driver was doubled to
    8 / 2 um for the 23 clock pins: a "below" is cleared only after OA
    precharges once CK falls (SBL falls, then TQB rises through a 0.84 um
    series PMOS into the larger driver, then TRIG falls), so TRIG was high
    1.72 ns of 2. Fix, in part: precharge PMOS 0.6 -> 1 um, TQB's pull-up at
    the rail (XMTA1) 0.84 -> 3 um, TQ's clear (XMTB3) 0.42 -> 1 um: 0.58 ns,
    with CK to TRIG at ff_hot and 1 mV 5 ps later. Still short of the 0.71 ns
    the flops ask at the slow Liberty and TRIG's 0.17 ns fall (row
    flow_min_pulse, -0.130 ns). Larger pull-ups on the set path (XMTA2) or a
    4 um driver NMOS cost 7 to 15 ps of that delay, whose row (at most
    0.3 ns at ff_hot) has about 13 ps left. Open: a "below" cleared sooner
    after CK falls, with no narrow pulse from a late decision.
67. **With the release rule, benches il_block and tie counted the odd
    units' first toggles**, which move no PH from reset (an odd unit leaves
    phase B at its stage's second toggle). Fix: il_block measures from the
    ring's second turn (31 ns), and tie holds INN 1 mV below until every
    stage has toggled once (28 ns) before its 300 comparisons; neither counts
    fewer comparisons than before.
68. **First firing after the load step read 8.88 ns (reg) and 9.13 ns
    (reg_b) at ss_1v89** (`signoff sim signoff/dogtrot.toml reg|reg_b
    --corner ss_1v89`, this branch 2026-12-20, extracted unit, routed
    interleaver), all eight step phases about 2 ns later than before
    (7.39 to 9.13 ns). Cause: the benches start from reset, and in their
    120 ns of light load the ring toggles only five stages (a scratch run
    of reg_b's light-load part at ss_1v89: 7 TRIG rises, the two
    synchroniser edges and five toggles, 3 PH edges). The release rule
    (entry in docs/design.md, "Interleaver") makes an odd stage's first
    toggle move no PH, so the step's first TRIG toggles stage 5 and fires
    nothing: a whole CK period lost (from the step to 260 ns: 30 TRIG rises,
    28 PH edges; in the 2 mA steady state after it every TRIG moved one
    PH, 18 and 18). The routed interleaver itself is not the cause. Open,
    for the design: a regulator stepped within its first 16 triggers after
    start-up (about 0.4 us at 0.2 mA) fires a CK period late; either the
    release wastes no trigger or the benches (and the datasheet) step after
    the ring's first turn.
69. **Two more attempts at TRIG's low time** (row flow_min_pulse; bench
    cmp_block at ss_cold and ff_hot, scratch copies of 1266ea3, 2026-12-20).
    TRIG's pull-down (XMTN) 2 -> 4 um: the low time stayed 0.582 ns at
    ss_cold, so TRIG's fall is not what ends the pulse late; CK to TRIG at
    1 mV went to 0.2975 ns at ff_hot. X's and Y's precharge 0.42 -> 0.84 um
    with it: the latch's NMOS let OA and OB up sooner after CK falls, low
    time 0.662 ns, but CK to TRIG at 1 mV read 0.303 ns at ff_hot, past the
    0.3 ns row. Neither kept. The "below" ends late because OA (OB) is held
    low by its latch NMOS until X (Y) has precharged; the row stays in
    signoff/pending with the three attempts, and the fix left is a TRIG
    latch that CK's fall clears by itself.
70. **Entry 68's cause is closed in the benches, and in the design by
    start-up**: benches reg and reg_b start four packets below 0.805 V, so
    that the ring's first turn passes in one burst (entry 56); on the merged
    tree (commit 1266ea3, routed interleaver) first firing at ss_1v89 is at
    most 7.12 ns (reg) and 6.87 ns (reg_b). In the regulator, start-up takes
    the ring round more than once (11 to 16 packets from the trip to
    0.78 V), and EN no longer resets the interleaver, so a load step meets
    a released ring; only a step within the first turn after a precharge
    would lose one CK period, and a precharge ends below 0.6 V.
71. **The model's efficiency read 10.4 points above the transistors' at
    ss_1v89** (row model_efficiency, at most 3; bench model, `signoff sim
    --corner ss_1v89` on the merged tree, 2026-12-21). Cause, in part: the
    power windows ran from firing to firing, and at 1.89 V the firings come
    in pairs 2 ns apart, so an edge on a pair's second firing took half the
    first one's packet (its charge still flowing, rout Cu about 2.6 ns).
    Fix: each side's power over whole events (model/measure.py,
    event_edges: the edges in the quiet gaps before the events that hold
    the window's first and last firings): 4.27 points at ss_1v89, 2.00 at
    tt. Still open at ss_1v89 (signoff/pending): the transistors draw about
    8% more VIN charge a firing into phase A than the model's packet. The
    first cut of event_edges failed at ss_cold, where the units fire at
    every comparison and all the window's firings are one event (a CI run
    of f04f36f: "firings 13..47 lie in one event", so the bench, and with it
    the locked row model_agreement, failed there): where an edge's firing
    has no quiet gap before its event the edge is the firing itself, and a
    window within one event runs firing to firing, whole periods at full
    rate.
72. **Efficiency at ss_cold fell to 51.0%, under the 52% row** (CI run of
    f04f36f on a clean clone, 2026-12-21, bench eff at ss_cold: VIN 1.856 mW
    as before, VDDC 0.481 mW against 0.33 mW in the first release; 58.4% at
    tt, VDDC 0.367 against 0.28 mW). The VDDC power with no load is as
    before (bench idle, 0.173 mW at tt), so the rise is energy per firing,
    about 0.34 pJ, and at ss_cold the units fire 437 times a microsecond at
    1.5 mA. Cause: TRIG now clocks 23 flops (the ring, a PH flop per stage,
    the release flags, the feedback's lookahead pair and the synchroniser)
    where it clocked 10, through a driver twice the size; each flop's clock
    pin and inner clock nodes swing on every TRIG, whether its stage toggles
    or not. Fix (entry 73): PH from a buffer on each stage (only
    the toggling stage's buffer switches), the odd ones gated by their
    release flag taken from the stage one trigger late (rel <= rel | q: the
    flag rises while the stage holds, so the gate sees one input move at a
    time and cannot glitch), one flag for the ring's first turn in place of
    four, and the lookahead pair only if the flow's setup needs it; then the
    flow, bench il_block, eff at ss_cold and reg at ss_1v89 before CI.
73. **PH from a gate on each stage, not a flop** (entry 72's fix): ph[k] =
    q[k] and run (k even), not q[k] and done and run (k odd), with done set
    a trigger after q[7] rises; 13 flops on TRIG where there were 23. The
    logic bench passes on the RTL and the gates (0 failures, worst
    correction 6) and the plain-Johnson fault still fails it (240). Flow:
    setup +0.150 / +1.203 ns, hold +0.127 / +0.069 ns, violations 0; the
    pulse width row as before (-0.128 ns). A set_max_transition of 0.25 ns
    meant to size the PH gates made the repair add buffer chains (TRIG to PH
    1.61 -> 1.88 ns at the slow Liberty, setup +0.036 ns) and was dropped.
    Bench eff (`signoff sim`, 2026-12-21): 52.86% at ss_cold (VDDC 0.398
    mW), 61.73% at ss_1v89; bench il_block at ss_1v89: TRIG to PH 0.731 ns
    worst, 0.599 ns mean (0.580 and 0.515 with the PH flops). The same
    day, `signoff sim` one bench at a corner on this circuit: first firing
    6.75 ns (reg) and 6.99 ns (reg_b) at ss_1v89, 5.51 and 5.29 ns at
    ss_cold; ripple 37.4 mVpp at ss_1v89; mean VOUT 787.0 mV at ss_cold;
    bench tie 0 bad toggles at ss_cold and ff_hot; bench cmp_block CK to
    TRIG at 1 mV 0.276 ns at ff_hot and 0.446 ns at ss_cold (TRIG's lighter
    load), TRIG's low time 0.573 ns at ss_cold (the SDC still holds the
    0.58 ns measured with 23 clock pins; the pulse width row is pending
    either way), no runt, no CK runt.
74. **The final circuit in a CI run of 23610ee** (clean clone, empty HOME,
    2026-12-21, stopped after 25 minutes, before its last benches, for the
    session's end): efficiency 59.73 / 52.86 / 59.13 / 61.73% (tt,
    ss_cold, ff_hot, ss_1v89), start-up 90.4 / 121.0 / 73.6 / 89.2 ns, flow
    violations 0 and setup / hold +0.150 / +0.069 ns, logic bench 0
    failures, idle controller power 0.173 mW at tt; the model's ripple
    within 4.02 / 1.86 / 2.23 / 17.66% of the transistors' (row at most
    20%: thin at ss_1v89), its efficiency 11.06 points apart at ff_hot
    (pending).
75. **The model's efficiency 11 points off at ff_hot: two slips in the
    bench's books.** The model counted VIN's charge of a phase A at its
    end, so a window that held seven firings into A and five into B
    counted five packets from VIN (1.956 mW against the transistors'
    2.382 mW at ff_hot); and the transistors' firing direction was read
    from G1 high, which is S1 off, so the model's window started one
    firing away from the transistors' (the same index, the other
    direction). Fix: VIN's charge over the window itself, Cu times each
    phase A cap's fall inside it (a new unit test: it adds up over a split
    window and lies between 0.6 and 1 packet after a firing into A), and
    the units in phase A counted as those with G1 low. Bench model
    (`signoff sim`, 2026-12-21): efficiency_diff_points 1.61 / 0.14 / 0.71
    / 2.64 (tt, ss_cold, ff_hot, ss_1v89; row at most 3), ripple_error_pct
    4.02 / 13.25 / 2.23 / 17.23 (the windows moved with the direction).
76. **The redrawn unit's gate tracks doubled their wiring** (2026-12-21). To fit the floorplan's 150 x 165 um the driver moved
    beside the switch row, both over one channel; the gate tracks then run
    about 60 um where they ran 2 to 25 um, and in met3 0.6 um apart they
    added 22 fF to G1, G2 and G4 (30.4, 37.2, 22.0 fF against 23.5,
    29.1, 14.9) and took bench unit_eff at ss_cold from 62.46 to 61.74%
    and the dead times there from 301.7 and 374.3 to 310.8 and 380.9 ps. Cause: side coupling between the tracks
    and the gate energy of the longer wire. Fix: the gate tracks 1.5 um
    apart, then in met4 (27.5, 33.0, 26.3, 18.4 fF for G1 to G4): unit_eff
    62.02% and dead times 306.1 and 377.0 ps at ss_cold (extracted,
    `signoff sim`, 2026-12-21). What is left of the cost is the length,
    which side by side placement sets.
77. **The array's p+ ring under the sheet's edge loaded the bottom plate**
    (2026-12-21): drawn under the met3 sheet's outer 0.5 um,
    its li and met1 added 25 fF to CB's 248 fF to VSS in the extraction.
    Fix: the ring 0.3 um outside the sheet (the unit 149.86 um wide): 18.5
    fF remain (the same layout without the ring reads 249.6 fF), Magic's
    fringe from the sheet's edge to the ring's metal; about 0.1 point of
    unit efficiency at ss_cold, the ring's price.
78. **RUN pulled down by EN on the drawn start-up block** (layout/startup.py,
    2026-12-21). The first drawing put EN's and RUN's tracks side
    by side in the channel, both running on to the left edge (about 50 um
    together); EN's 100 ps fall coupled into RUN, which dipped to 1.562 V at
    tt (bench startup_block, extracted; 1.800 V on the schematic) and with
    the logic still 100 um from its PMOS to 1.726 V: row
    startup_en_low_holds (RUN above 90% of VIN) was 0 in the first run and
    thin after. Fix: the logic's NMOS and PMOS at one x, and RUN's track
    between VSS's and VIN's, away from EN's: 1.7985 V at tt, 1.709 V at
    ss_cold, 1.889 V at ff_hot (rows met).
79. **A track a net made the drawn clock tree slow** (layout/clktree.py, 2026-12-21). With one channel track for each of its 24 nets the
    channel was 18 um tall and every column crossed it: CLKB carried 26 fF of
    wire, CLKI 21 fF, and CLK to CK was 541 ps at tt (extracted) against
    160 ps on the schematic. Fix: nets that lie in separate stretches of x
    share a height (seven heights, listed in the script and checked by
    Rows.finish), and the Schmitt trigger first, so that CLKB and CLKI start
    by the latches: 403 ps. What is left is the wire of nets that span the
    two latches, 17 to 20 fF each.
80. **CK fell later than it rose on the drawn clock tree** (2026-12-21). CLKI's 0.5 um pull-down and the gating NAND's 0.84 um PMOS,
    sized for 1 fF of estimated wire, drove 17 fF and 7 fF of drawn wire:
    CK fell 163 ps later after CLK than it rose (tt), CK was high 1163 ps
    and low 837 ps of 2 ns, and the comparator's precharge shrank. Bench
    cmp_block on the extracted clock tree: at ss_cold 55 TRIGs from
    comparisons 1 mV above the trip (row cmp_trig_above), TRIG's low time
    0.435 ns; at ff_hot one comparison 1 mV below with no TRIG (row
    cmp_trig_missing); both rows met on the schematic clock tree the same
    day. Fix: MI2N 0.5 to 1 um and MG1P, MG2P 0.84 to 1.68 um (schematic
    and layout script): CK high 992 ps at tt, 974 to 994 ps at the other
    corners; cmp_block met every row at ss_cold and ff_hot (CK to TRIG at
    1 mV 0.4199 and 0.2715 ns).
81. **Open: bench tie fails on the drawn clock tree, and the ripple at tt
    doubles** (2026-12-21, `signoff sim signoff/dogtrot.toml`,
    extracted unit, clock tree and start-up block, schematic comparator).
    Bench tie at ss_cold: 4 bad toggles, 4 order errors, 10 PH runts (row
    tie_toggles, at most 0: **missed**), CK to TRIG at a tie at most
    0.780 ns and TRIG to PH at most 5.2 ns; with the schematic clock tree
    (the sizes of 80, no wire load) the same day 0 bad toggles, at most
    0.634 ns. Cause, as far as traced: the drawn clock tree's slower CK
    rise (86 ps 10-90% at ss_cold against about 60 ps), which makes a
    decision near a tie later against CK falling. Bench reg at tt: ripple
    46.9 mVpp and undershoot 51.2 mV on the drawn blocks against 23.1 mVpp
    and 20.0 mV with both blocks schematic (rows met: at most 60 and 120);
    with only the clock tree drawn 48.7 mVpp, so the clock tree's is the
    change (CK to TRIG at the natural trip 0.380 against 0.341 ns). One
    attempt, not kept: MG1N and MG2N 1.5 to 3 um and MOP 4 to 6 um (CK
    rise 62 ps at ss_cold, CK to TRIG at 1 mV 0.2635 ns at ff_hot, every
    cmp_block row met there) moved the comparator's trip to -0.82 mV and
    CK's high time to 1065 ps, and bench tie at ss_cold stopped with "no
    flip in the 1 uV ramp" (a run that gives no figure). Left: CK's edge and
    its high time together (the driver and the NAND sized with the drawn
    CKB and CK, or CKB kept off the channel), then ties at ss_cold and
    ff_hot and reg at tt again.
    For this the clock tree's drawing (79, 80) is not in the tree: the
    regulator simulates the clock tree's schematic at its earlier sizes
    with its estimated wire loads (signoff/pending, clktree-drawn).
82. **Each drawn block takes from the efficiency margin at ss_cold.** Bench
    eff at ss_cold (`signoff sim`, 2026-12-21): 52.86% with the unit as
    first drawn and every other block schematic, 52.33% on the unit redrawn
    by placement (its gate tracks and PH and RUN longer, 76), 52.09% with
    the start-up block drawn as well, against the 52% row. A drawn
    comparator or clock tree adds wire on CK and on the nodes it switches
    every cycle, where VDDC's power at 1.71 V is already a fifth of the
    losses: each must come with bench eff at ss_cold.
83. **The model bench's windows on the drawn start-up block.** With the
    start-up block drawn, the regulator's first firing comes 8 ns later
    (td 6 to 9 ns, the detector's wire), and at ss_cold VOUT was still
    rising through the window that started at 50 ns: 39.1 mVpp of
    "ripple" against the model's 26.3 (row model_agreement, 32.6%). And at
    tt the power window, widened to the quiet gaps around its events,
    chained back into the settling where firings come 2 to 4 ns apart:
    the transistors' efficiency read 51.4% (8.1 points from the model's).
    Fix: the transistor run 160 ns and its window from the first firing
    after 90 ns (the 10 ns mean at ss_cold is then within 1.4 mV of its
    end), and each side's power firing to firing (the model's VIN charge is
    taken over its window, 75). Bench model (`signoff sim`, 2026-12-21):
    ripple within 2.3 / 17.2 / 6.3 / 17.0%, efficiency within 0.23 / 0.01 /
    0.70 / 1.57 points (tt, ss_cold, ff_hot, ss_1v89).
84. **Open: a comparison decided wrong between coarse time steps.** With
    the clock tree drawn (a first drawing, resized for its wire, not in this
    tree), bench reg at tt found no settled light-load period. Tracing the
    deck that `signoff sim` wrote, run alone with every node saved: at
    `tran 20p ... 200p` ngspice crossed CK's rise and the decision in steps
    of about 65 ps, and the comparison at 70.59 ns decided "below" while
    VOUT stayed 4 to 7 mV above VREF's node through the whole decision (two
    comparisons earlier, 1 to 3 mV above had given "above"). So a trip
    fired twice and the 2 mA ripple read 47 mVpp; with a 25 ps cap the same
    deck fires once at each trip and reads 23.03 mVpp (23 minutes on one
    core against about 13). Which trips go wrong depends on where the time
    points land on CK's edge, so any change to CK moves them. At ss_1v89 on
    this tree (the deck that the CI run of af7a69b simulated for bench reg,
    run again alone with both `tran` caps at 25 ps, 2026-12-21, about 16
    minutes on one core): ripple 29.37 mVpp against 35.89, worst first
    firing 6.73 ns against 7.24 (the step two phases after the packet's
    peak: 5.27 against 7.24 ns, one CK period), undershoot 29.19 against
    28.86 mV, mean VOUT 802.3 mV. The same at tt: ripple 24.89 against
    21.55 mVpp, first firing 5.04 against 5.49 ns, undershoot 23.48
    against 23.04 mV; at ss_cold (full rate) 4.96 against 4.90 mVpp, 5.48
    against 5.44 ns, 29.69 against 29.83 mV. So the 200 ps cap errs both
    ways: high at ss_1v89, low by 3.3 mVpp of ripple and 0.4 mV of
    undershoot at tt (the ff_hot run was not finished at the session's
    end). Every row still holds at 25 ps at these three corners
    (signoff/pending, reg-step-cap).

85. **First firing after a light-load pair: 11.69 ns at ss_1v89** (bench
    reg_pair, `signoff sim signoff/dogtrot.toml reg_pair --corner ss_1v89`
    on the circuit of 4cbcd12, 2026-12-21, the bench as first written with
    its light run up to 1200 ns, which fc7b58d bounds at 1000 ns; row
    first_fire_pair, at most 8 ns).
    At 0.2 mA VOUT falls about 0.9 mV a comparison and most trips fire one
    unit. When a trip's comparison has almost no overdrive its decision
    comes late, the packet has not reached VOUT by the next CK rise, and
    that comparison, seeing VOUT lower still, fires a second unit one CK
    period after the first: VOUT then peaks two packets up (822 to 832 mV)
    and a step waits about 8.5 ns for 2 mA to bring it back to VREF, then
    the comparator, the next CK edge, the interleaver and the driver. The
    budget's first term assumed one packet. Benches reg and reg_b step
    after the event that ends their longest light-load period of 130 ns,
    at ss_1v89 one firing, and at a 200 ps step cap (84). Bench reg_pair
    runs 0.2 mA at a 25 ps cap until the first pair (at most 1000 ns) and
    steps 1.6 and 2.6 ns after its second TRIG. The run found a pair at 794.9 and 796.9 ns (16 events), and the step
    1.6 ns after it: VOUT 822.2 mV at the step, back at 0.80 V 8.61 ns
    later, first TRIG at 10.38 ns, first PH edge at 11.03 ns, first firing
    11.69 ns. The run was stopped by the bench's 45 minute time-out
    during the 2.6 ns step (the run is about 52 minutes with a pair at
    800 ns: the bench's time-out is now 75 minutes).
86. **Note 85, attempt 1: a threshold shift for the comparison after a lone
    trip, clocked; efficiency at ss_cold 51.79%.** A comparison right after
    a "below" that followed an "above" (a lone trip) comes before that
    trip's packet reaches VOUT; it should fire for a 2 mA step (VOUT falls
    about 9 mV a comparison) but not for a light-load drift (0.9 mV). A
    bench of the comparator alone (decisions after a lone trip against
    after "above"s, 0.5 mV steps, ss_1v89) measured the shift. A 0.42 /
    0.35 um slice of the INN side's device switched onto the tail gave
    2.0 mV (with the switch on Y's side, not the tail's, the sign turned:
    the switched node added load to Y); 1 / 0.35 um gave 3.0 mV at ss_1v89,
    2.5 at ss_cold, 4.5 at ff_hot. HOLD came from three set-reset stages
    clocked by RST, CK and RST (a trip's low phase, the next high phase,
    the low phase after). Bench eff at ss_cold (`signoff sim`, 2026-12-21):
    51.79% against 52.09% on the same day's circuit without it (VDDC 0.415
    against 0.403 mW, VIN 1.890 against 1.885 mW, mean VOUT 797.7 against
    797.1 mV): the clocked stages, the slices on X and Y and a slice's
    gate on VREF's pin (kickback, the mean up 0.5 mV and with it the
    firings 1% more) cost the row. Not kept.
87. **Note 85, attempt 2: the INP side's slice cut off instead, sequenced
    from TQB; a steady input near the trip fired every other comparison.**
    To take the slices' load off X and Y and VREF's pin, the last 1 um of
    each side's 14 um input device went on the tail through a switch, the
    INP side's opened for the comparison after a lone trip (4.0 mV at
    ss_1v89, the comparator bench of 86), and HOLD came from two stages set
    from TQB's two levels (ARM once the trip's TRIG has ended, DONE at the
    next TRIG), two minimum gates switching at each firing. Bench eff at
    ss_cold: 52.03% (VDDC 0.420 mW, VIN 1.865 mW, mean VOUT 796.2 mV,
    434 firings a us against 441). Bench cmp_block at ff_hot: 50
    comparisons 1 mV below with no TRIG and 55 TRIGs 1 mV above (rows
    cmp_trig_missing and cmp_trig_above, at most 0): with the input held
    within the shift below the trip, the comparison after each lone trip
    decided "above" and the next was a lone trip again, so the comparator
    fired every other comparison; and the fine trip ramp, which starts
    1.5 mV below, stopped at such an "above" and read the trip 1.3 mV
    low. The same would hold for any rule that acts on the comparison
    after every lone trip, the hold-off among them. Not kept.
88. **Note 85, attempt 3: the shift only in a run that follows two
    "above"s.** Attempt 2's rule acted wherever a "below" followed an
    "above"; at light load a trip follows 25 or so "above"s, at 1.5 mA and
    1.71 V mostly one. A first form kept 2's ARM and DONE and set ARM only
    after two "above"s (AA): 4 mV fell to 2.5 mV at ss_1v89, since ARM,
    set once the trip's TRIG has ended, cut the slice only about 0.1 ns
    before the next CK rise, and bench eff at ss_cold read 51.99% (VDDC
    0.408 mW; TQB's two gates switch at every firing). Kept: HOLDB =
    NAND(BELOW, AA), AA "the last two decisions were above", set and
    cleared at each SAB from A1 (BELOW low, latched once the SAB has
    ended), so that the slice is cut from the trip's decision until the
    next "above", and nothing switches at a firing. The comparator bench
    at ss_1v89: 4.0 mV after "above, above, below", none after "below,
    above, below" or in a run entered from one "above". Bench eff at
    ss_cold: 52.08% (VDDC 0.408 mW, VIN 1.883 mW, mean VOUT 797.4 mV, 441
    firings a us; 52.09% without the shift the same day). Row
    first_fire_pair met: 6.57 ns at ss_1v89 and 6.47 ns at ff_hot, each
    light run holding no pair in 1000 ns (18 events), so each stepped
    after its trip nearest a tie (CK to TRIG 0.447 and 0.322 ns). Benches
    reg and reg_b at ss_1v89: first firing at most 6.99 ns (5.76 ns at
    k = 0, where the comparison after the trip now decides "above"),
    undershoot at most 28.9 mV, ripple 29.5 mVpp; reg at ss_cold: mean
    VOUT 786.9 mV at 2 mA, ripple 4.9 mVpp; cmp_block met every row at
    ff_hot and ss_cold, tie at ss_cold (0 bad toggles); the flow's pulse
    width slack -0.132 ns at TRIG's 0.576 ns low time (-0.128 before).
    All `signoff sim`, 2026-12-21, on 42015e5. Bench model without the
    shift in the model: at ss_1v89 ripple within 6.24%, firing rate
    7.17%, efficiency 2.96 points (rows at most 20%, 10%, 3 points); at
    ff_hot 47.6%, 3.0% and 6.81 points (the transistors 19.3 mVpp and
    67.2% at 2 mA, the model 28.4 mVpp and 60.3%). With the shift in the
    model (4 mV, the same at every corner): tt 3.74%, 2.83%, 1.22 points;
    ss_1v89 0.37%, 8.61%, 1.85 points; ff_hot 8.83%, 3.03%, 4.82 points (the model's mean VOUT
    793.4 mV against the transistors' 799.1 mV): row model_efficiency
    missed at ff_hot (signoff/pending). Also met on 42015e5: reg at tt
    (first firing 5.51 ns, ripple 22.6 mVpp) and ff_hot (6.76 ns,
    19.2 mVpp), eff at ff_hot 58.26%, idle at tt 0.177 mW.

89. **Efficiency at 1.71 V and 100 C under 52%; bench eff's window
    lopsided.** At 1.71 V each firing moves only Cu x 0.11 V, so at 1.5 mA
    the units fire about 440 times a microsecond and every firing pays the
    driver's gate energy, the bottom plate's charge and the controller's
    energy a firing; hot, the off switches leak, and the fast corner's gate
    energy is the largest. Bench eff ran only at the CI corners, and its
    window (the 20th to the 120th firing, 6.25 turns of the ring at ss_cold)
    ended with the units in another state than it began and VOUT 3.1 mV
    lower. Fix of the bench: the window is 8 whole turns of the ring (PH0
    rising to PH0 rising, 128 firings) from PH0's first rise after 150 ns,
    the energy that VOUT's 456 pF gave up over it taken out of the output's,
    and a 20 ps step cap (the 200 ps cap can decide a comparison wrong, 84).
    New rows: a project corner ff_1v71_100c (ff, 1.71 V, 100 C, low
    passives), where every row runs, and row efficiency_ss_hot (ss_cold at
    100 C). On the circuit of 4cbcd12 (`signoff sim` of bench eff,
    2026-12-21, about 18 minutes a corner on one core): 49.16% at
    ff_1v71_100c (VIN 1.978, VDDC 0.445 mW, 438 firings a microsecond),
    51.03% at ss_cold and 100 C (VIN 1.913, VDDC 0.417 mW), 51.70% at
    ss_cold (VIN 1.903, VDDC 0.404 mW), against 52%. The driver's energy a
    toggle (its VIN pins split by stage in a copy of the extracted unit,
    bench unit's cycle) is 1.48 pJ at ff_1v71_100c and 1.29 pJ at ss_cold:
    the finals of G1 and G2 0.25 and 0.23 pJ, G3 and G4 0.13 and 0.10 pJ,
    the inner stages BRN, ARN, NP, G3S, A1 0.16, 0.14, 0.14, 0.12, 0.08 pJ
    and the sensing inverters 0.14 pJ together; each near its nodes'
    capacitance times VIN squared, with little crowbar. Leakage is small
    beside it (the whole IP's VIN current at the operating point 23 uA at
    ff_1v71_100c), and the bottom plate's charge costs about 4% of the
    output's charge at every corner.
90. **Efficiency at 1.71 V, attempt 1 (kept): the driver's off-path stages
    and the switches trimmed to the rows' margins.** A scan of bench unit on
    copies of the extracted unit with one stage at a time at 0.7 of its
    width (ff_1v71_100c, ss_cold, ff_hot, ss_1v89) found no stage that buys
    more than 0.026 pJ a toggle of the 1.54 pJ at ff_1v71_100c, and every
    stage on the path from PH to the first switch of the new phase, or on
    the B-to-A dead time (377 of 400 ps at ss_cold), costs time there. Kept
    are the stages off both: G1's final 20/6 to 14/4.2 um (S2 turns on
    before S1, and S1's turn-off is not the A-to-B path's end), G3's final
    10/16.8 um (G3N 24 to 16 um with its 4 um fingers, the height of its
    slot; 16.8 um with 2.8 um fingers put G3N's source bus into the VOUT
    riser's via field, DRC via.1a_b and via.2), the sensing inverters G1S,
    G1D, G2S at 0.7, and S1 and S4 to about 46 ohm at their worst corner,
    84 and 22.5 um (each switch's diffusion now starts at the row's bottom
    whatever its finger width, layout/sc_cell.py). S2 and S3 stay at 96 and
    60 um: at 90 and 54 um (drawn, extracted, bench unit) they read 50.9 and
    59.3 ohm at ss, 1.71 V, 100 C, their worst point (47.6 and 53.5 ohm at
    96 and 60 um), for about 0.1 point of efficiency. On a scaled copy with
    S2 and S3 narrowed too: 1.43 pJ a toggle at ff_1v71_100c, 1.23 at ss_cold;
    dead times 309.5 / 386.1 ps at ss_cold, 183.5 / 172.7 ps at ff_hot;
    PH to the first switch at ss_1v89 0.668 / 0.599 ns (0.670 / 0.609
    before); bench eff (the decks of note 89 with the copy in the unit's
    place, run alone): 49.83% at ff_1v71_100c, 51.68% at ss_cold and 100 C,
    52.51% at ss_cold. Drawn and extracted as kept (05c3ae9, `signoff sim`,
    2026-12-21): bench unit 1.43 pJ a toggle at ff_1v71_100c (1.54), 1.23
    at ss_cold (1.32), 1.44 at tt, 1.85 at ff_hot; dead times 305.0 / 387.6
    ps at ss_cold, 180.7 / 171.6 ps at ff_hot; PH to the first switch at
    ss_1v89 0.665 / 0.600 ns; bench eff 49.85% at ff_1v71_100c (VIN 1.943,
    VDDC 0.449 mW), 51.97% at ss_cold and 100 C (VIN 1.893, VDDC 0.421 mW),
    52.54% at ss_cold (VIN 1.864, VDDC 0.404 mW); with a 1.5 mA current
    source in place of the resistor 49.91% at ff_1v71_100c. Bench reg at
    ss_cold: mean VOUT at 2 mA 786.7 mV (786.9 in the CI run of af7a69b),
    undershoot 30.6 mV, first firing 4.93 ns, ripple 4.5 mVpp; at ss_1v89
    first firing 6.77 ns (7.24 in the CI run of af7a69b), ripple 29.5 mVpp,
    undershoot 29.0 mV, mean VOUT 801.9 mV (bench reg's 200 ps cap). The rows
    efficiency (at ff_1v71_100c) and efficiency_ss_hot stay missed
    (signoff/pending).
91. **Attempt 2 (not kept): the switches to the ron rows' limit.** On top of
    91, S1 80, S2 85, S3 52.5, S4 21 um and G2's and G4's finals at 0.875
    of their width: about 1.39 pJ a toggle at ff_1v71_100c; bench eff
    (scaled copy, run alone) 50.19% at ff_1v71_100c and 51.98% at ss_cold
    and 100 C. S1 and S2 then sit at about 50 ohm at ss_cold (50.3 and 50.9
    ohm at 78 and 84 um), with no margin for the drawn wiring: not kept.
92. **Attempt 3 (not kept): every stage of the driver at 0.8 as well**, the
    ceiling of sizing within this driver: 1.30 pJ a toggle at
    ff_1v71_100c, but the B-to-A dead time 413 ps at ss_cold (limit 400)
    and PH to the first switch at ss_1v89 0.702 / 0.643 ns (slower); bench
    eff (scaled copy, run alone) 51.02% at ff_1v71_100c, still under 52%.
    So sizes alone do not bring ff_1v71_100c to 52%. What is left there:
    VDDC's energy a firing (0.445 mW at 438 firings a microsecond against
    0.17 mW at rest, about 0.62 pJ a firing, in the comparator, clock tree
    and interleaver), the driver's own gate charge (a driver that returns
    part of it to VOUT, as G3's final does), and the bottom plate's charge
    (about 4% of the output's). Attempts 1 to 3 leave the interleaver's
    TRIG and its pulse width slack (-0.128 ns) as they were: none touches
    the comparator, the clock tree or the interleaver.
93. **The comparator's benches met the shift's history latch in either
    state.** The clean-clone CI run of 610eded (2026-12-21, 48 minutes,
    exit 2) found: bench cmp_offset with no flip in its fine ramp in 8 of
    30 samples at tt and 9 of 60 at the extremes; cmp_block the same at
    tt; cmp_noise quitting at every corner; the fault cmp_tail_long's
    patch not applying; and the model's comparator run reading an offset
    of -6.2 mV and a negative VDDC energy a firing at ff_hot. Cause: the
    trip ramps rise through a run of "below"s, and the shift's history
    latch (AA, spice/cmp.sp) comes out of the operating point in either
    state, so a coarse ramp and the fine one after it could meet the trip
    with and without the 4 mV shift; cmp_noise's check that the listed
    devices' noise adds up to the whole left out the input slices and
    their switches; the patch's context was the comparator before the
    slices. Fix: the three ramp decks (benches cmp_offset and cmp_block,
    model/deck_cmp.sp) start AA clear with an .ic, so that every ramp
    meets the plain trip, the trip of a lone light-load trip; cmp_noise
    lists XM1S, XM2S, XMS1 and XMS2; the patch is made on the comparator
    as it is. `signoff sim` at tt, 2026-12-21: offset_sigma 4.28 mV over
    30 samples, every cmp_block row met, cmp_noise 551 uV rms. The same
    run found the model's rows missed at several corners (signoff/pending,
    the model's rows): the comparator's shift and the unit's trim of this
    round changed the transistors' firing pattern at 2 mA (at tt 0.614
    firings a comparison against the model's 0.560, and 23.5 against
    16.8 mVpp of ripple, with the fixed trip ramp), which the model does
    not follow yet.

## The model against the transistors at 2 mA (model/)

94. **The model missed its ripple row after the comparator's shift and the
    unit's trim.** In the CI run of 0f98c65 (2026-12-21) bench model read
    the ripple 28.7% off at tt, 34.1% at ff_hot and 22.0% at ff_1v71_100c,
    the firing rate 10.8% and the efficiency 6.61 points off at ss_1v89.
    Cause, found by driving the model with the transistors' own firing
    instants (each firing of the transistor run, in ring order, through the
    model's network; an analysis outside the project on the runs of
    bench model, 2026-12-22): with the transistors' firings the model's
    ripple is within 4% at every corner (23.73 against 23.53 mVpp at tt,
    3.91 against 4.07 at ff_1v71_100c), so the packets were right and the
    firing instants wrong. Four of the model's timing terms were not the
    circuit's: (a) one TRIG-to-firing delay a direction, where the routed
    interleaver's stages differ by up to 0.3 ns (stage 6's PH rises 0.2 ns
    late; at full rate, ff_1v71_100c and ss_cold, the firing pattern
    repeats every 16 firings with it); the mean into A also took a stage
    slower than one CK period (2.15 ns at ss_cold) from the wrong TRIG;
    (b) CK at a fixed 0.5 ns, where the clock tree's delay is 0.156 ns at
    ff_hot and 0.225 at ss_cold; (c) the trip shift at a constant 4.0 mV
    from ss_1v89, where it is 3.8 mV at tt, 5.1 at ff_hot and -2.9 at
    ss_cold; (d) a packet that starts at the firing, where the switches
    turn on over a few hundred ps and the packet runs 0.06 to 0.23 ns
    behind the exponential. Bench model's transistor run itself caps the
    step at 200 ps, and at a near tie that decides: at ff_hot the same
    deck run alone with a 20 ps cap reads 18.72 against 29.85 mVpp in the
    same window (signoff/pending, reg-step-cap).
95. **Attempt 1 (not kept): each stage's delay, CK from the clock tree, the
    shift measured at the corner, a lag from the packet's centroid.**
    model/deck_fire.sp runs the ring's third turn (64 ns) so that every
    stage is timed both ways, and measure.fit_firing times each firing from
    its own PH edge's TRIG; the clock tree's delay comes from the same run;
    model/deck_cmp.sp gains a run for the shifted trip (a ramp from 10 mV
    under the trip, 0.25 mV a comparison); the lag was the packet's
    centroid after the firing less Rout Cu (benches/unit.sp). `signoff sim
    ... model --corner C` on the working tree, 2026-12-22: ripple 20.7% at
    tt, 35.7% at ff_hot, 5.5% at ss_1v89, 1.2% at ss_cold, 7.1% at
    ff_1v71_100c; firing rate at most 8.8% (tt); efficiency 3.24 points at
    tt, at most 0.25 elsewhere. The centroid weighs the packet's tail,
    where the 2 to 5 ns fit of Rout does not hold, and read the lag
    negative at ss_1v89 (-0.015 and -0.036 ns); the shift's ramp found no
    flip at ss_cold, whose shift is negative.
96. **Attempt 2 (kept): the lag from the packet's half-charge time, the
    shift's ramp up to 3 mV over the trip.** The lag is the time from the
    firing to half the packet's charge less Rout Cu ln 2: 0.13 and 0.14 ns
    at tt, 0.06 to 0.23 ns at every corner. The shift's ramp runs from 8 mV
    under the trip to 3 mV over it. Bench model on bb4372f (`signoff sim
    signoff/dogtrot.toml model --corner C`, 2026-12-22): ripple 7.9% at tt,
    35.3% at ff_hot, 6.0% at ss_1v89, 0.9% at ss_cold, 5.2% at
    ff_1v71_100c; firing rate 8.8% at tt, 3.1% at ff_hot, under 0.03%
    elsewhere; efficiency 3.23 points at tt, 0.21 at ff_hot, 0.20 at
    ss_1v89. Against the transistor deck run alone with a 20 ps cap the
    model reads at tt 9.4%, 5.9% and 1.49 points, at ff_hot 3.1%, 3.1% and
    0.25 points. Still missed in the bench: ripple at ff_hot and efficiency
    at tt (2.99 before), both in windows of 19 and 13 firings whose
    transistor side turns on a near tie (entry 94).
97. **Attempt 3 (not kept): the comparator's aperture and its slower
    decision near a tie.** A ramp through the trip at 7.5 and -15 mV/ns
    across CK's edge (a deck outside the project, tt and ff_hot) put the
    comparator's sampling about 58 ps after CK's mid-edge; CK to TRIG grows
    from 0.319 ns at 4 mV of overdrive to 0.348 ns at 0.1 mV at tt
    (model/deck_fire.sp at vod 0.1 to 8 mV). Both in the model, on
    bb4372f's parameters (outside signoff): ripple 21.0% at tt and 35.6% at
    ff_hot, efficiency 3.20 points at tt; neither row gained, and the 20 ps
    transistor run already follows the model's decision rule within
    0.2 mV without them, so neither was kept. Nor was a start-up release in
    the model: the start-up block alone comes out of its operating point
    with RUN high at ff_hot, so its release time cannot be taken from a
    block run.
98. **Attempt 4 (kept): the VDDC energy of a decision unlike the one
    before.** The model's VDDC power at tt and 1.5 mA was 0.321 mW against
    bench eff's 0.342 (CI run of 7cca1b2), 6% low, and 5% low at ss_1v89:
    the firing run behind the energy a firing sends a TRIG at every
    comparison, so BELOW and the trip shift's history latches (A1, AA,
    HOLDB, spice/cmp.sp) never toggle there, while in the regulator they
    toggle at every change of decision. model/deck_cmp.sp now also runs the
    comparator all "below" and "below" and "above" in turn with RUN high
    (the input's square wave a smooth B-source, so that its other runs keep
    their time steps and figures); over the mean of all "above" and all
    "below", the alternating run's power is a transition at every 2 ns:
    0.062 pJ at tt, 0.025 at ss_cold to 0.086 at ss_1v89. The model counts
    the decisions in a window that differ from the one before. At tt and
    1.5 mA its VDDC power is 0.336 mW and its efficiency 59.5% against
    59.01% (`make model-plots`). Bench model on 8350753 (`signoff sim`,
    2026-12-22): efficiency 2.89 points at tt (3.23 before), 0.48 at
    ff_hot, 0.59 at ss_1v89, 0.09 at ss_cold, 0.01 at ff_1v71_100c, now
    met at every corner; ripple and firing rate as in entry 96, the ripple
    at ff_hot still 35.3%.
99. **First firing after a light-load pair: 11.65 ns at slow transistors,
    1.89 V, 0 C** (bench reg_pair, row first_fire_pair_cold: ss_1v89 run
    at 0 C, at most 8 ns; `signoff sim signoff/dogtrot.toml reg_pair
    --corner ss_1v89 --at temp=0` on 6d77821's circuit, 2026-12-22). The
    light run found a pair after 15 events (TRIGs 1.97 ns apart, the
    second 0.372 ns after its CK); VOUT was 833.4 mV at the step, and the
    first firing came 11.65 ns after the step 1.6 ns after the pair and
    10.68 ns after the one 2.6 ns after it. Row first_fire_pair runs at
    ss_1v89 (100 C) and ff_hot, where the shift held. Cause: the shift's
    history latches set by ratio. A1 rose through two minimum PMOS in
    series against a 0.42 / 2 um NMOS keeper, AA through two minimum NMOS
    against 0.42 / 0.5 um PMOS. With slow transistors cold A1 stalled at
    0.81 V (1.89 V) and 0.60 V (1.71 V), under its inverter's threshold,
    so AA never set and HOLDB stayed high: no shift (the model's shifted
    ramp printed at each CK, a copy of model/deck_cmp.sp outside the
    project). A bench of
    episodes (benches/cmp_shift.sp: two firings, four "above"s, a trip,
    a test comparison; its first form, which began at the operating
    point's A1 and so found the shift at every corner, was changed to
    clear the latches first) read 0.19 mV at ss, 1.89 V, 0 C, 0.50 mV at
    ss_cold and 3.95 mV at tt on that circuit. The "reversed" shift of
    -2.9 mV that the model's ramp read at ss_cold was no shift and a plain
    trip read 2.75 mV under the coarse ramp's: the fine ramp met an
    "above" at its second comparison after 10 ns. Fix (first attempt,
    kept): both latches as clocked inverters with clocked keepers, SAB
    and an inverter on it as their clock, the clocked device of each
    stack at its output; nothing ratioed. Bench cmp_shift at the twelve
    crossings of tt, ss and ff with 1.71 and 1.89 V, 0 and 100 C: 3.07 mV
    (ss, 1.89 V, 0 C) to 5.36 mV (ff, 1.89 V, 100 C) (`signoff sim` on
    cdac182, 2026-12-22); the model's ramp at ss_cold then reads a plain
    trip of -0.22 mV and a shift of 2.83 mV. Bench reg_pair at ss, 1.89 V,
    0 C on cdac182: no pair in 1000 ns (18 events), first firing 6.67 ns
    after the step that follows the trip nearest a tie. Bench eff on
    cdac182 (`signoff sim`): 49.73% at ff_1v71_100c and 51.86% at ss,
    1.71 V, 100 C, against 49.74% and 51.83% before.
100. **The model's ripple row missed at tt after note 99: 25.6%** (bench
    model, `signoff sim signoff/dogtrot.toml model --corner tt` on
    69efc7b, 2026-12-22; at most 20%, 7.9% before). The transistor run's
    window read 18.08 mVpp against the model's 22.71 (23.53 before). The
    same deck, run alone with ngspice's step capped at 20 ps instead of
    200 ps, read 22.20 mVpp at tt and 18.82 at ff_hot, 2.3% and 2.6% from
    the model: at 200 ps a near tie in the 19-firing window had gone the
    other way, as at ff_hot before (entry 94, signoff/pending reg-step-cap).
    Fix (kept): model/deck_steady.sp caps the step at 20 ps, as bench eff
    does; the transistor run takes about 140 s a corner run alone against
    about 90. Bench model on the fix (`signoff sim`, 2026-12-22): ripple
    2.28% at tt, 1.94% at ss_cold, 2.57% at ff_hot, 5.69% at ss_1v89,
    3.76% at ff_1v71_100c; firing rate within 3.1% and efficiency within
    0.72 points at every corner. Row model_agreement is met at every
    corner, ff_hot included (35.3% there before, four attempts in entries
    94 to 98).
101. **Bench tie failed at ss_cold after note 99: no flip in its 1 uV
    ramp** (the CI run of bfeb89e, 2026-12-22). The bench starts from the
    operating point, which at ss_cold now held AA high: the latches set
    there since note 99, where the ratioed ones never did. Its ramps rise
    through runs of "below"s, so the shift lowered the trip by about
    3 mV for the whole of the ramp of +-40 uV. The regulator leaves
    this state at its first "above" (AA then takes A1, low after the
    "below"s of start-up). Fix: bench tie and the model's firing run
    start with AA low (.ic), as benches cmp_block and cmp_offset and the
    model's comparator run already did; the firing run's operating point
    held AA high at ss_1v89 as well. Bench model on the fix (`signoff
    sim`, 2026-12-22): every row met, the ripple 14.8% at tt against
    2.3% before, from stage delays that moved by up to 18 ps (the model's
    19-firing window, like the transistors', turns on near ties).
