# dogtrot: the review table

Each finding of dogtrot's design reviews, with the test or run that shows it
and its state: shown (with the figure and the run that made it) or pending
(with the part of the work that brings it). DR-1 to DR-9 came from reading
the plan before any circuit existed, checked against the kit's models; R2-1
to R2-3 from reading the plan and the specification, with nothing simulated;
R3-1 to R3-6 from the first whole circuit and its runs. Figures are schematic simulations.
"CI run" means `signoff run signoff/dogtrot.toml`, as `make test` runs it.

## First review of the plan

| id | fault | test or run that shows it | state |
|---|---|---|---|
| DR-1 | S2, S3, S4 at threshold with the gate domains of the first plan | bench `unit` prints each switch's on-resistance at its real terminal voltages; rows ron_s1..ron_s4 hold them to 50 ohm at every corner; eff and startup run at all three corners | shown: worst on-resistance 40.0 (S1), 42.2 (S2), 42.0 (S3) ohm at ss_cold, 40.3 (S4) at ss_1v89, against 50; efficiency at least 55.8% and start-up within 81 ns at every corner (CI run of 0048f05) |
| DR-2 | packet budget on the favourable MIM corner | reg at ss_cold (cap low) and ff_hot (cap high) in CI; `make corners` at 1.71 and 1.89 V for every process | pending: `make corners` and the packet's own check belong to the corners work (signoff/pending, corners-target) |
| DR-3 | a runt TRIG or an illegal state leaves three or more units toggling | logic bench from all 256 start states (worst 6 triggers to the legal ring) and its reset test, rows logic_bench and logic_reset; TRIG runts at a near-tie in bench `cmp_block` | shown in part: logic bench 0 failures, reset test 0 unknown outputs, worst 6 triggers to the legal ring (tests/logic, CI run of 0048f05); no TRIG runt at any corner with INN 1 uV from INP (row cmp_runts). Not run yet: a transistor run counting PH toggles per TRIG at the tie |
| DR-4 | one release threshold without a latch stalls start-up at 1 mA | bench `startup_block` (slow VOUT ramp up and back down): rows startup_trip, startup_latch_holds, startup_en_clears, startup_static; bench `startup` at 1 mA | shown in part: the detector trips at 428 to 476 mV, RUN holds as VOUT falls back, EN clears it, static current at most 0.52 uA; start-up at 1 mA within 41.8 to 81.2 ns at every corner (CI run of 0048f05). Not run yet: start-up at 0 and 2 mA with a slow EN edge |
| DR-5 | reset phases dump VIN into empty flying caps at EN | bench `startup` prints VOUT at release, peak VOUT (row startup_peak, at most 880 mV) and the lowest CB | shown: VOUT at release 506 to 555 mV, peak VOUT at most 827 mV (ss_1v89), lowest CB -203 mV (ff_hot) (CI run of 0048f05); CB's dip below VSS is listed in signoff/pending (cb-below-vss) |
| DR-6 | four steps at arbitrary phases miss the worst first firing | bench `reg` places eight steps at the light-load firing plus 0.05 + k x 0.25 ns and prints each step's latency and undershoot | shown: worst first firing 4.76 ns at tt and 6.30 ns at ss_1v89, with each step's figures in bench reg's log (CI run of 0048f05) |
| DR-7 | res_generic_po's temperature coefficient makes the load light | benches `reg`, `eff`, `startup` size their segments from replicas at 0.80 V at the corner and print the load and its error; rows reg_load, eff_load, startup_load hold it to 1% | shown: load error at most 0.17% at every corner (CI run of 0048f05) |
| DR-8 | the model fires a unit after the comparator delay alone | the model's fifth parameter, TRIG to gate | pending: the model is not built yet (signoff/pending, model) |
| DR-9 | gate energy a toggle under-budgeted | bench `unit` prints egate_pj; eff at all three corners | shown: gate energy 1.04 pJ a toggle at tt, 0.88 at ss_cold, 1.33 at ff_hot (bench unit); efficiency 55.8 to 63.0% over the four corners (CI run of 0048f05) |

## Second review of the plan

| id | case | test or run | state |
|---|---|---|---|
| R2-1 | first firing at ss transistors, 1.89 V and high MIM: a packet as large as at ff_hot with slow logic, a corner no CI corner covers | the project's fourth corner ss_1v89 (ss, 1.89 V, 100 C, res and cap high) in signoff/dogtrot.toml, where every locked row must hold, and the named row first_fire_ss_1v89 | fixed: the corner and its row are in CI; first firing 6.30 ns there against 8, ff_hot 6.28 ns (CI run of 0048f05); the split unit was not needed |
| R2-2 | S2's body on CB is driven above VOUT at start-up release and forward-biases | S2's body is on VSS (spice/sc_cell.sp), a low-threshold nfet for drive: ron_s2 in bench `unit` | fixed: S2 is an nfet_01v8_lvt with its body on VSS; ron_s2 21.7 ohm at tt (`signoff sim signoff/dogtrot.toml unit --corner tt`) |
| R2-3 | the model's efficiency curve leaves out gate-drive and controller power | the model's efficiency against bench eff at 0.80 V and 1.5 mA | not built yet: the rule (gate energy a toggle, VDDC power and static VIN current from block runs at the corner) is written into the model's row of signoff/pending |
