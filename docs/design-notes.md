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
