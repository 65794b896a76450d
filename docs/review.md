# dogtrot: the review table

Each finding of dogtrot's design reviews, with the test or run that shows it
and its state: shown (with the figure and the run that made it) or pending
(with the part of the work that brings it). DR-1 to DR-9 came from reading
the plan before any circuit existed, checked against the kit's models; R2-1
to R2-3 from reading the plan and the specification, with nothing simulated;
R3-1 to R3-7 from the first whole circuit and its runs; R4-1 to R4-18
from the first release (every part of the specification built), read with
short runs at one corner. Figures are schematic simulations, but where a row says the unit was extracted.
"CI run" means `signoff run signoff/dogtrot.toml`, as `make test` runs it.

## First review of the plan

| id | fault | test or run that shows it | state |
|---|---|---|---|
| DR-1 | S2, S3, S4 at threshold with the gate domains of the first plan | bench `unit` prints each switch's on-resistance at its real terminal voltages; rows ron_s1..ron_s4 hold them to 50 ohm at every corner; eff and startup run at all three corners | shown: worst on-resistance 40.0 (S1), 42.2 (S2), 42.0 (S3) ohm at ss_cold, 40.3 (S4) at ss_1v89, against 50; efficiency at least 55.8% and start-up within 81 ns at every corner (CI run of 0048f05) |
| DR-2 | packet budget on the favourable MIM corner | reg at ss_cold (cap low) and ff_hot (cap high) in CI; `make corners` at 1.71 and 1.89 V for every process, each paired with its hurting MIM corner | shown: Cu = 32 pF; on the extracted unit, worst first firing 7.34 ns (fs, 1.89 V, 0 C; the worst of eight step phases), ripple at most 30.8 mVpp and lowest mean VOUT at 2 mA 787.0 mV (1.71 V) over the 16 points, every row met (make corners on 5c9226a, 2026-12-20, docs/corners.md); on the schematic before, 7.01 ns and 785.2 mV |
| DR-3 | a runt TRIG or an illegal state leaves three or more units toggling | logic bench from all 256 start states and its reset test, rows logic_bench and logic_reset; TRIG runts at a near-tie in bench `cmp_block`; bench tie at ss_cold (rows tie_toggles, tie_decisions) | shown: logic bench 0 failures, reset test 0 unknown outputs, worst 6 triggers to the legal ring (tests/logic); no TRIG runt at any corner with INN 1 uV from INP (row cmp_runts); at ss_cold, 300 comparisons within 10 uV of the trip gave 254 TRIG pulses and 46 "above", each TRIG toggling exactly one PH (bad_toggles 0; bench tie, 2026-12-20) |
| DR-4 | one release threshold without a latch stalls start-up at 1 mA | bench `startup_block` (slow VOUT ramp up and back down): rows startup_trip, startup_latch_holds, startup_en_clears, startup_static; bench `startup` at 1 mA; bench `startup_load` at 0 and 2 mA with a 50 ns EN edge | shown: with the start-up block of docs/design.md, "Start-up", the detector trips at 438.5 to 564.9 mV, RUN holds as VOUT falls back, EN clears it; start-up at 1 mA within 45.1 to 91.1 ns at every CI corner; at 0 and 2 mA within 39.7 to 118.4 ns at tt, ss_cold and ff_hot (benches startup and startup_load, 2026-12-20) |
| DR-5 | reset phases dump VIN into empty flying caps at EN | bench `startup` prints VOUT at release, peak VOUT (row startup_peak, at most 880 mV) and the lowest CB | shown: VOUT at release 506 to 555 mV, peak VOUT at most 827 mV (ss_1v89), lowest CB -203 mV (ff_hot) (CI run of 0048f05); CB's dip below VSS is closed on its junction current (R3-3) |
| DR-6 | four steps at arbitrary phases miss the worst first firing | bench `reg` places eight steps at the light-load firing plus 0.05 + k x 0.25 ns and prints each step's latency and undershoot | shown: worst first firing 4.76 ns at tt and 6.30 ns at ss_1v89, with each step's figures in bench reg's log (CI run of 0048f05) |
| DR-7 | res_generic_po's temperature coefficient makes the load light | benches `reg`, `eff`, `startup` size their segments from replicas at 0.80 V at the corner and print the load and its error; rows reg_load, eff_load, startup_load hold it to 1% | shown: load error at most 0.17% at every corner (CI run of 0048f05) |
| DR-8 | the model fires a unit after the comparator delay alone | the model's fifth parameter, TRIG to gate, from a controller run firing eight extracted units at the corner (model/deck_fire.sp), taken apart for toggles into phase A and into phase B | shown: TRIG to gate 1.14 ns into A and 1.04 ns into B at tt, beside a comparator delay of 0.34 ns; the model's ripple within 2.4 to 8.7% of the transistors' at the four CI corners (bench model, `signoff sim signoff/dogtrot.toml model --corner C`, 2026-12-20; docs/design.md, "Model") |
| DR-9 | gate energy a toggle under-budgeted | bench `unit` prints egate_pj; eff at all three corners | shown: gate energy 1.04 pJ a toggle at tt, 0.88 at ss_cold, 1.33 at ff_hot (bench unit); efficiency 55.8 to 63.0% over the four corners (CI run of 0048f05) |

## Second review of the plan

| id | case | test or run | state |
|---|---|---|---|
| R2-1 | first firing at ss transistors, 1.89 V and high MIM: a packet as large as at ff_hot with slow logic, a corner no CI corner covers | the project's fourth corner ss_1v89 (ss, 1.89 V, 100 C, res and cap high) in signoff/dogtrot.toml, where every locked row must hold, and the named row first_fire_ss_1v89 | fixed: the corner and its row are in CI; first firing 6.30 ns there against 8, ff_hot 6.28 ns (CI run of 0048f05); the split unit was not needed |
| R2-2 | S2's body on CB is driven above VOUT at start-up release and forward-biases | S2's body is on VSS (spice/sc_cell.sp), a low-threshold nfet for drive: ron_s2 in bench `unit` | fixed: S2 is an nfet_01v8_lvt with its body on VSS; ron_s2 21.7 ohm at tt (`signoff sim signoff/dogtrot.toml unit --corner tt`) |
| R2-3 | the model's efficiency curve leaves out gate-drive and controller power | the model's efficiency against bench eff at 0.80 V and 1.5 mA | shown: the model takes the gate energy a toggle, S1's charge ratio, the controller's static VDDC power and its energy a firing, and the static VIN current from block runs at the corner; it gives 61.0% at tt against 60.4% from bench eff (`signoff sim signoff/dogtrot.toml eff --corner tt`, 2026-12-20); the curve from 0.70 to 0.85 V is docs/model_efficiency.png (`make model-plots`) |

## Review of the first circuit

| id | finding | test or run that shows it | state |
|---|---|---|---|
| R3-1 | the project did not stand alone: README and this table sent the reader outside the project | `docs/design.md` holds the design (conditions, blocks, ports, operation, budgets, bench conventions); no project file names a place outside the project | fixed |
| R3-2 | source files opened with long summaries | each file under spice/, benches/ and rtl/ and the logic bench opens with a title line; the summaries moved to `docs/design.md` | fixed |
| R3-3 | CB dips to -203 mV (ff_hot, start-up) and -159 mV (ff_hot, bench unit) below VSS | bench unit printed S2's and S4's drain-junction current and charge (cb_jct_peak_na, cb_jct_q_fc) on the schematic; the figures left the bench when it came to run on the extracted unit, which has no device probes | closed on its figure: 2.5 nA peak and 0.0025 fC a toggle at ff_hot against a 10.5 pC packet (bench unit, schematic, 2026-12-20); docs/design.md, "Bottom plate below VSS" |
| R3-4 | the start-up block released RUN with VOUT far below its trip on slow supply ramps with EN tied to VIN | benches startup_ramp (block, 1, 10 and 100 us ramps, rows startup_ramp_*), startup_vin (whole regulator, 1 us ramp, rows startup_vin and startup_vin_peak at tt, ss_cold, ff_hot), startup_load (0 and 2 mA, 50 ns EN edge, rows at tt and ss_cold), startup_trip_mismatch (30 samples at three corners) | fixed: a trip set by a device threshold and a supply-good gate; RUN rises with VOUT at 477 mV or more on every ramp at tt, ss_cold and ff_hot; VOUT at 0.78 V 936.7, 1051.5, 860.5 ns from the ramp's start (VIN at 1.71 V at 950, 1000, 905 ns); docs/design.md, "Start-up" |
| R3-5 | at 1.71 V and 2 mA the loop is saturated and regulation held by 16 mV | `make corners` prints the firing rate beside the mean VOUT; docs/design.md, "The packet" and "Capacity at 1.71 V" | fixed in part: Cu from 28 to 32 pF; every 1.71 V point at 787.0 to 787.5 mV on the extracted unit, 27 mV inside the window (make corners on 5c9226a, 2026-12-20; 785.2 to 785.6 mV on the schematic before); the loop is still saturated there (1.00 firing a comparison), as capacity sets it |
| R3-6 | CLK stopped for 200 ns at 2 mA pulls CB to -0.61 V; EN falling at 2 mA kicks VOUT | benches clkstop and enfall at tt and ff_hot (run by hand; no row) | shown: CB -692 mV and 542 uA for 2.8 ns (0.2 pC) at ff_hot, tolerable with tap and guard rings around S2 and S4 in the layout, which the drawn unit has (S2 and S4 in a p+ ring on VSS inside an n-well ring on VIN, layout/sc_cell.py); EN falling kicks VOUT to 878 mV at ff_hot; docs/design.md, "Events outside normal operation" |
| R3-7 | the extracted unit slows the whole-regulator benches, and CI's time was already over its aim | the CI run's bench times (build/signoff/dogtrot/spec) | open: Magic writes each finger as a device, which made bench reg 1.7 times slower (32.6 against about 19 minutes at tt); scripts/merge_fingers.py merges them (unit bench 23 against 43 s, figures within 2%). Bench reg's eight step phases then ran as two benches (reg and reg_b), the start-up benches end 200 ns after VOUT passes 0.78 V and cmp_offset's fine ramp is 141 uV: make test took 39 minutes on 8 cores with the model and flow benches added (clean clone of 17736a2, 2026-12-20, about 270 core-minutes of benches), against 49 minutes for 87ec7ae without them; listed in signoff/pending (ci-time) |

## Review of the first release

Figures marked "CI run" are from the run that the README names; others
name their own run. "Extracted unit" means the unit's extracted netlist with
the other blocks schematic and the interleaver as the flow routes it.

| id | finding | test or run that shows it | state |
|---|---|---|---|
| R4-1 | the regulator's benches simulated the synthesised interleaver, while the flow built a two-level clock tree and port buffers (TRIG to PH 0.78 to 0.97 ns routed at tt against 0.32 to 0.48 ns simulated) | the flow builds no clock tree (flow/pre_cts.tcl) and no port buffer (DONT_BUFFER_PORTS); PH from a gate on each stage, so that the ring's flops keep light loads; `make routed` writes the routed block with its wire capacitance (flow/routed_to_spice.py), and every bench and model deck simulates it; bench il_block on it; reg and reg_b at every CI corner; `make corners` | fixed: on the routed block with a PH flop per stage, TRIG to PH 0.46 ns at ff_hot and 0.58 ns at ss_1v89 (bench il_block, 2026-12-20) and first firing at most 7.12 ns at ss_1v89 (commit 1266ea3, `signoff sim`), the grid's latest 7.54 ns (docs/corners.md); with PH from gates (the final circuit), the figures in docs/design.md, "Interleaver flow", and the README |
| R4-2 | the flow loaded PH with gate area only, took no uncertainty from the comparator and checked no pulse width | flow/constraint.sdc: PH 47 fF (26 fF of route, 21 fF of driver input), setup uncertainty 0.08 ns from bench cmp_block's CK-to-TRIG spread (1 mV against 40 mV), TRIG's measured edges, its low time and narrowest pulse in minimum pulse width checks (row flow_min_pulse) | fixed for the locked rows: violations 0, setup +0.179 / +1.386 ns, hold +0.236 / +0.092 ns at the slow / fast Liberty (make flow, 2026-12-20); open: the pulse width check at the slow Liberty, -0.130 ns (TRIG low 0.58 ns against 0.71 ns), with three attempts in signoff/pending (flow_min_pulse) |
| R4-3 | with EN low and VOUT held at 0.80 V the start-up detector drew 150 uA | the detector's footers on only while EN and the supply are good and the trip latch is not set; the clock tree's input stage stopped with EN; bench enlow (VOUT held at 0.80 V through 1 ohm onto the 200 pF), row enlow_current at tt, figure at every corner | fixed: 1.37 uA at tt (VIN 1.31, VDDC 0.06), 33.8 uA at ff_hot, leakage at 100 C (bench enlow, `signoff sim`, 2026-12-20); the CI run's figures in the datasheet |
| R4-4 | EN falling forced the four phase-A units into phase B at once (878 mV at ff_hot and 2 mA, about 0.89 V with no load); EN rising again with VOUT at 0.80 V stepped units to phase A together | RUN no longer falls with EN: CK stops and every unit and the interleaver hold their state; a precharge enable delayed past the detector's decision, so EN rising again above the trip moves nothing; the interleaver releases the units from phase B one a trigger; benches enfall (2 mA) and enfall_0ma (no load), four fall points each, EN rising again 100 ns later: rows enfall_peak_*, enfall_reenable_* at every CI corner | fixed: at ff_hot peak 818.0 mV (no load) and 819.1 mV (2 mA, was 878); at 2 mA VOUT is at 0.78 V 16.0 ns after EN rises again (ff_hot), 34.2 ns (tt) and 62.5 ns (ss_cold) after sagging to 0.45 to 0.48 V (benches enfall, `signoff sim`, 2026-12-20); the CI run at the four corners |
| R4-5 | the README and datasheet quoted the even step phases' first firing and undershoot as the worst | the documents give the worse of benches reg and reg_b | fixed: the README's and datasheet's rows name both benches' worst |
| R4-6 | every step landed at the packet's peak, the best case for undershoot | two steps a bench in the CK period before the next natural trip (found from TRIG and CK in the bench's own run), beside the four at the peak | fixed: the trip steps give the worst undershoot, 22.7 against 19.2 mV at tt (reg_b) and 28.2 against 22.8 mV at ss_1v89 (reg), branch runs of 2026-12-20; the CI run's figures in the README |
| R4-7 | S2 and S3 were sized at ss_cold, while their worst is hot (53.2 ohm for S3 at ss, 1.71 V, 100 C) | bench unit at that crossing on the extracted unit; the budget derived again from settling (docs/design.md, "Switch on-resistance at its worst corner") | closed on its figure: rout 91.7 ohm, rout Cu = 2.64 ns against 3.2 ns, S3 53.5 and S4 43.5 ohm (phase B's pair 97.1 ohm); rows ron_s1..s4 at the CI corners unchanged; widening S2 and S3 would cost about 1 of the 1.9 points of efficiency margin at ss_cold |
| R4-8 | signoff simulates the nominal wiring at every corner; Magic's cap-high rules add about a third on met1 and met3 | a 'tool:' row in signoff/pending (wiring-cap-high); scripts/unit_cap_high.py, and benches reg and eff on its netlist at ss_1v89 and ff_hot | shown: docs/design.md, "Wiring at cap high" |
| R4-9 | the driver's layout placed by search and routed by a channel router, the unit's track order searched | the redraw by placement alone | fixed for the unit: layout/gdrv.py states each slot's x, each channel net's track and its stubs (the same GDS as the search drew), layout/unit.py its tracks' order; DRC zero in both decks and LVS match (`signoff run signoff/unit.toml`, this branch, 2026-12-21) |
| R4-10 | `make unit-gds unit-pex` ran no DRC and no LVS | `make unit-pex` runs `signoff run signoff/unit.toml --only drc,lvs` before the regulator bench | fixed |
| R4-11 | untying the unit's n-well guard ring passes DRC and LVS | a planted layout fault and a connectivity check of the rings over the GDS | fixed: layout/ring_ties.py (bench ring_ties, row rings_tied of signoff/unit.toml, at most 0): 11 wells and rings, 0 untied; fault layout_nwell_ring_untied reads 1 and fails the row |
| R4-12 | VDDC had its own source in every bench | bench reg_b with VIN and VDDC on one source behind the rail's 1 ohm and 1 nF (rig parameter onerail); its rows at the binding limits | fixed: reg_b at tt on one rail, first firing 4.98 ns, undershoot 22.7 mV (branch run of 2026-12-20); the CI run at every corner |
| R4-13 | the model's agreement on ripple alone could not tell a wrong model; unequal windows | equal windows (the model over the transistors' own firings); project rows model_fire_rate (at most 10%) and model_efficiency (at most 3 points); unit tests with unequal phase-A and phase-B values | fixed: VIN's charge over the window itself, the transistors' firing direction read from G1 low, each side's power firing to firing and the window after 90 ns (docs/design-notes.md, 75 and 83); efficiency 0.23 / 0.01 / 0.70 / 1.57 points apart, fire rate 0.06 / 0.08 / 0.06 / 2.91%, ripple 2.29 / 17.24 / 6.30 / 17.01% (tt, ss_cold, ff_hot, ss_1v89; bench model, `signoff sim`, 2026-12-21, unit redrawn, start-up block drawn); the CI run at every corner |
| R4-14 | documents disagreed with their runs; missing integrator sections | the datasheet regenerated from its runs | in part: the figures this work moved are regenerated (EN, EN-low current, steps, start-up); the datasheet gives the capacitance at CLK, EN and VREF (bench pins at tt), the drawn unit's and start-up block's areas and the IP's floorplan estimate, says that no absolute maximum rating is characterised and that 500 MHz, 50% and 100 ps edges are the only CLK simulated; the results table is still the first release's |
| R4-15 | files under model/ and flow/ opened with summaries; documents did not address the reader; long pending rows | title-only openings, user-guide documents | in part: every file under model/ and flow/ opens with a title a few words long; the README and the design document do not yet address the reader as "you" throughout |
| R4-16 | the comparator-tail fault claimed to move the model's comparator delay with no run showing it | the fault applied once and run through bench model at tt | shown: the model's comparator delay 0.358 -> 0.484 ns and the transistors' ripple 19.27 -> 24.31 mVpp; the model follows (its rows stay met), and the fault is caught by row cmp_delay_ff (scratch copy, 2026-12-20) |
| R4-17 | a fifth of the unit empty, the IP's area stated nowhere, no tap ring round the MIM array | compacted unit with a tap ring, the area in the datasheet | fixed: the driver beside the switch row, a p+ ring on VSS round the array; the unit 149.86 x 162.51 um, 24354 um2 (unit.area_um2), in docs/datasheet.md |
| R4-18 | after a light-load pair of firings, a step first fired 11.69 ns later (ss_1v89) | bench reg_pair, row first_fire_pair; comparator shift after a light-load trip | fixed: 6.57 ns at ss_1v89, 6.47 ns at ff_hot (design notes 85 to 88) |
| R4-19 | the model missed its ripple row (28.7% at tt) | per-stage delays, measured clock tree, shift, packet lag, VDDC per changed decision; the transistor run's step capped at 20 ps | fixed: every model row met at every corner, ripple within 14.8%, the CI run of ec696d3 (design notes 94 to 98, 100, 101) |
| R4-20 | step after a light-load pair fired 10.7 ns late at ss, 1.89 V, 0 C: ratioed history latches stalled cold | clocked latches; bench cmp_shift at twelve crossings; row first_fire_pair_cold | fixed: shift 3.07 to 5.36 mV, 6.67 ns (design note 99) |

## Crossed corners

| case | test or run | state |
|---|---|---|
| slow transistors hot at 1.71 V; fast transistors hot at 1.71 V; slow and cold at 1.89 V; each CI transistor corner against the opposite passive corner; tt against both | `make crossings`: benches cmp_block, unit, startup_block, cmp_offset (nominal) and unit_eff at eight crossings; `make corners` for the whole regulator at the 16 points; docs/corners.md | every row met but one: S3's on-resistance 53.2 ohm at ss, 1.71 V, 100 C against the project's 50 ohm (S2 47.3 ohm), listed in signoff/pending (ron-s3-hot); the whole regulator meets every row at that point |
| efficiency at 1.71 V and 100 C, whole regulator | bench eff over whole turns of the ring at ff_1v71_100c and ss, 100 C (rows efficiency, efficiency_ss_hot) | missed after three attempts: 49.85% and 51.97% against 52% (05c3ae9; docs/design-notes.md, 89 to 92); pending |
