# dogtrot: the review table

Each finding of dogtrot's design reviews, with the test or run that shows it
and its state: shown (with the figure and the run that made it) or pending
(with the part of the work that brings it). DR-1 to DR-9 came from reading
the plan before any circuit existed, checked against the kit's models; R2-1
to R2-3 from reading the plan and the specification, with nothing simulated;
R3-1 to R3-7 from the first whole circuit and its runs. Figures are schematic simulations, but where a row says the unit was extracted.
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

## Crossed corners

| case | test or run | state |
|---|---|---|
| slow transistors hot at 1.71 V; fast transistors hot at 1.71 V; slow and cold at 1.89 V; each CI transistor corner against the opposite passive corner; tt against both | `make crossings`: benches cmp_block, unit, startup_block, cmp_offset (nominal) and unit_eff at eight crossings; `make corners` for the whole regulator at the 16 points; docs/corners.md | every row met but one: S3's on-resistance 53.2 ohm at ss, 1.71 V, 100 C against the project's 50 ohm (S2 47.3 ohm), listed in signoff/pending (ron-s3-hot); the whole regulator meets every row at that point |
