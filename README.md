# dogtrot

dogtrot is an 8-phase interleaved 2:1 switched-capacitor regulator IP on
SKY130. From a 1.8 V rail it holds the 0.80 V domain of a CDR's digital loop
within 60 mVpp of ripple at 2 mA, with no decoupling capacitor beyond the
domain's own 200 pF.

Its technique is comparator-triggered interleaving. A clocked StrongARM
comparator compares VOUT with VREF every 2 ns (500 MHz). Each comparison that
finds VOUT low sends one TRIG pulse to a self-correcting 8-stage Johnson
shift register, which toggles exactly one of its outputs: the next of eight
unit converters fires, with every second output inverted so that half the
units sit in each phase. A unit's toggle moves one packet,
q = Cu (VIN - 2 VOUT), into VOUT; a unit switches at most at
ftrig / (2 N) = 31.25 MHz.

```
            VDDC                                         VIN
             |                                            |
 CLK --[clktree]--CK--> [cmp] --TRIG--> [interleaver] --PH[7:0]--> 8 x [unit] --> VOUT
 EN  ----'  (EN gates CK)  ^  INP=VREF   (self-correcting Johnson,  (gdrv + sc_cell)    |
                           |  INN=VOUT    odd outputs inverted)      ^ RUN              |
 VREF ---------------------'                ^ run                    |                  |
 EN  ---> [startup] --RUN-------------------'------------------------'  PMOS precharge VIN->VOUT
```

| block | file | what it is |
|---|---|---|
| clktree | spice/clktree.sp | buffers CLK to CK; EN gates it with no runt, and its input stage stops with EN |
| cmp | spice/cmp.sp | StrongARM, SR latch (BELOW), full-width TRIG |
| interleaver | rtl/interleaver.sv | self-correcting Johnson ring, PH from a gate on each stage, every unit in phase B from reset and released one a trigger; routed by the kit's stock OpenROAD flow with no clock tree and no port buffer, and simulated as routed (`make routed`) |
| gdrv | spice/gdrv.sp | non-overlap driver on VIN, G3 level-shifted to VOUT..VIN, phase B while RUN is low |
| sc_cell | spice/sc_cell.sp | series-parallel 2:1 cell, four switches, 32 pF of cap_mim_m3_1 |
| unit | spice/unit.sp | gdrv and sc_cell: the core, drawn by `layout/unit.py` (docs/unit.png) |
| startup | spice/startup.sp | PMOS precharge, trip detector and latches, RUN; EN low stops the detector and leaves RUN high, so that the units hold their phases; drawn by `layout/startup.py` (docs/startup_layout.png) |
| dogtrot | spice/dogtrot.sp | the top |

![The drawn unit, 149.86 x 162.51 um: the 4 x 5 MIM array in its p+ ring over the switch row and the upturned driver side by side, the channel's tracks along the bottom edge (docs/unit.png, made by `make unit-png` from build/gds/unit.gds)](docs/unit.png)

You will find the design in `docs/design.md` (conditions, blocks, ports,
operation, budgets, bench conventions), what you need to integrate the IP
in `docs/datasheet.md`, the findings of its reviews, each with the test or
run that shows it, in `docs/review.md`, the corners grid and the crossed
corners in `docs/corners.md`, and the design failures met on the way, with
cause and fix, in `docs/design-notes.md`.

## Results

All figures below are from one run: `make test` (`.ci/run`: `signoff run`
on signoff/dogtrot.toml, signoff/startup.toml and signoff/unit.toml) on a
clean clone of commit ec696d3 with an empty HOME, 2026-12-22, 59 minutes on
8 cores, exit 0. **SIGNOFF PASS** on signoff/unit.toml and
signoff/startup.toml; **SIGNOFF OPEN** on signoff/dogtrot.toml: 73 of its
76 rows met. The three that are not stand in `signoff/pending`, so the
regulator is not signed off:
- **efficiency fails at 1.71 V and 100 C**: 49.73% with fast transistors
  (corner ff_1v71_100c) and 51.86% with slow ones (row efficiency_ss_hot),
  against 52%, after three attempts at the unit's sizes;
- the routed interleaver's minimum pulse width, -0.132 ns at the kit's slow
  Liberty, with its three attempts.

What is drawn: the unit (driver and 2:1 cell, `layout/unit.py`, placed by
the script alone, with a p+ ring around its MIM array) and the start-up
block (`layout/startup.py`, 277.1 x 53.9 um). Each passes DRC in the kit's
KLayout deck and in Magic and matches its schematic in LVS, and every bench
that instantiates it simulates its **extracted** netlist (Magic,
capacitance only). The comparator and the clock tree are **schematic**
(SPICE with junction areas and estimated wire loads): their first drawings
missed their rows (signoff/pending). The interleaver is the routed block
from the kit's stock OpenROAD flow, simulated as routed. Corners: tt
(1.80 V, 27 C), ss_cold (ss, 1.71 V, 0 C, res and cap low), ff_hot (ff,
1.89 V, 100 C, res and cap high) and the project's ss_1v89 (ss, 1.89 V,
100 C, res and cap high) and ff_1v71_100c (ff, 1.71 V, 100 C, res and cap
low). The datasheet, `docs/datasheet.md`, has every row with its figures.

| row | limit | tt | worst (corner) | netlist | state |
|---|---|---|---|---|---|
| ripple at 2 mA | at most 60 mVpp | 22.2 (read at a 200 ps step cap, which can decide a near tie wrongly: 24.89 at 25 ps on the deck of af7a69b) | 29.1 (ss_1v89) | extracted unit and start-up block | met |
| undershoot, 0.2 to 2 mA step, 100 ps edge (reg's steps; reg_b's, project row) | at most 120 mV | 24.0; 22.0 | 29.4; 27.6 (ss_1v89) | extracted unit and start-up block | met |
| first unit firing after that step (reg's steps; reg_b's, project row) | at most 8 ns | 4.98; 5.23 | 6.79 (ff_hot); 6.54 (ff_hot) | extracted unit and start-up block | met |
| first firing, step 1.6 and 2.6 ns after a light-load pair (project rows, 25 ps step cap; ss_1v89 and ff_hot, and ss_1v89 at 0 C) | at most 8 ns | (1.89 V corners) | 6.60 (ss_1v89); 6.67 (ss, 1.89 V, 0 C) | extracted unit and start-up block | met |
| efficiency at 0.80 V and 1.5 mA, all power from VIN and VDDC | at least 52% | 59.2 | 49.73 (ff_1v71_100c); 51.86 (ss, 1.71 V, 100 C); 52.30 (ss_cold) | extracted unit and start-up block | **missed** at 1.71 V, 100 C (pending) |
| start-up from 0 V to 0.78 V at 1 mA | at most 500 ns | 99.4 | 132 (ss_cold) | extracted unit and start-up block | met |
| comparator offset sigma, 30 fixed-seed mismatch samples | at most 8 mV | 4.29 | (tt only) | schematic | met |
| comparator, clock tree and interleaver power, no load | at most 0.6 mW | 0.183 | (tt only) | schematic blocks, routed interleaver | met |
| mean VOUT at 2 mA (main function), every corner | 760 to 840 mV | 797.2 | 786.7 (ss_cold) | extracted unit and start-up block | met |
| model against transistors at 2 mA: ripple; firing rate; efficiency | at most 20%; 10%; 3 points | 14.8; 2.95; 0.01 | 14.8 (tt); 3.09 (ff_hot); 0.75 (ss_1v89) | model and transistors | met |
| efficiency, stretch | at least 66% | 59.2 | (tt only) | extracted unit and start-up block | missed (stretch, gates nothing) |
| first firing, stretch | at most 4 ns | 4.98 | (tt only) | extracted unit and start-up block | missed (stretch, gates nothing) |
| routed interleaver: minimum pulse width slack of TRIG | at least 0 ns | -0.132 | | OpenROAD | **missed** (pending) |
| EN low, VOUT held at 0.80 V: VIN and VDDC current (project row) | at most 5 uA | 1.39 | (tt only) | extracted unit and start-up block | met |
| unit: DRC (KLayout deck and Magic), LVS; wells and rings tied (signoff/unit.toml) | zero errors; match; 0 untied | | | layout | met |
| start-up block: DRC, LVS, trip (signoff/startup.toml) | zero errors; match; 400 to 600 mV | | | extracted start-up block | met |

The other rows (logic bench, routing, setup and hold slack, dead times,
EN events, start-up variants, comparator delay, trip shift and noise) are met in the
same run; the datasheet lists each.

Planted faults caught in the same run: the comparator's tail drawn long
(row cmp_delay_ff), the start-up mirror drawn narrow in the schematic and
the layout (row startup_trip), the plain-Johnson feedback (the logic
bench), the G3 pull-down without its deep n-well (LVS) and the unit's
n-well guard ring untied from VIN (row rings_tied).

Beyond the CI corners, `make corners` ran benches reg and reg_b at the 16
points of the specification's range (commit dcc8a7f, 2026-12-21: the unit
as drawn before its redraw, the start-up block's schematic): every row met
at every point, first firing at most 7.50 ns (fs, 1.89 V, 0 C), ripple at
most 37.4 mVpp (docs/corners.md); it was not run again on this tree. What
is still open (the pulse width row, CI time over its 30-minute aim, the
comparator's and clock tree's drawings, and design findings) is in
`signoff/pending`.

## Commands

    make typ     # the whole regulator on transistors at typical, load stepped 0.2 -> 2 mA
    make corners # the same at ss ff sf fs, 1.71 and 1.89 V, 0 and 100 C (docs/corners.md)
    make crossings  # each block bench at the range's crossings (docs/corners.md)
    make unit-gds unit-pex  # the unit drawn by klayout.db (build/gds/unit.gds), signoff's
                 # DRC and LVS on it, extracted, and bench reg at tt with the
                 # extracted unit in every unit's place
    make unit-png  # docs/unit.png, the drawn unit rendered from its GDS
    make unit-ties # the ring tie check over the drawn unit's GDS
    make startup-gds startup-png  # the start-up block drawn by layout/startup.py
                 # (build/gds/startup.gds) and rendered (docs/startup_layout.png)
    make controller-gds controller-net  # the controller's drawn blocks (the
                 # start-up block so far) and their extractions for the model
    make model LOAD=2m [CORNER=tt]  # the model's block runs at the corner, then
                 # the numpy model at LOAD: ripple, mean VOUT, first firing, efficiency
    make model-plots  # the model's records at tt: docs/model_*.png
    make flow    # the interleaver through the kit's stock OpenROAD flow
    make routed  # the routed interleaver as SPICE with its wire capacitance
                 # (build/routed/interleaver.sp), the netlist every bench simulates
    make rtl     # the interleaver synthesised by Yosys, for the Icarus gate-level bench
    make datasheet-plots  # the datasheet's transistor plots (docs/load_step.png,
                 # startup.png, cmp_offset.png), about 15 minutes on two cores
    make datasheet-table RUN="make test on a clean clone of COMMIT, DATE"
                 # the datasheet's table of every row, from that run's build/signoff/
    make test    # builds everything from source, runs `signoff run` on each
                 # configuration in signoff/, then prints signoff/pending

`make test` is the project's test command; `.ci/run` calls it. While you
design, `make bench B=eff C=ss_cold` runs one bench at one corner.

## Tools

The project needs, on the machine: `signoff` (the project's sign-off tool),
ngspice, Yosys (with its Liberty reader and its slang frontend), Icarus
Verilog, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow), python3 with numpy, a Python
with KLayout's `klayout` module (`$PYTHON_EXE`, default /opt/eda/bin/python3)
and the SKY130 kit under `$PDK_ROOT` (sky130A: sky130_fd_pr models,
sky130_fd_sc_hd and the kit's KLayout and Magic set-up, which signoff's DRC,
LVS and extraction use). `signoff run`'s last line is its verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

- `spice/` one block a file; `rtl/` the interleaver; `scripts/` its synthesis,
  the generator of its SPICE netlist (build/rtl/, not committed),
  `merge_fingers.py` (the extracted unit's fingers merged into devices,
  build/extracted/, not committed) and `corners.py`, which runs `make
  corners` and `make crossings` and writes `docs/corners.md`.
- `layout/` the klayout.db scripts, each placing every device and wire at
  coordinates it states: `sky130.py` (primitives), `sc_cell.py` (switches
  and MIM array), `gdrv.py` (driver), `unit.py` (the two joined; `make
  unit-gds`), `startup.py` (the start-up block), `ring_ties.py` (the check
  that every well and ring reaches a supply) and `render.py` (the PNGs). GDS
  and extraction output are built, never committed.
- `benches/` plain ngspice decks: reg and reg_b (one body,
  `reg_steps.sp`), eff, startup, startup_vin, startup_load, idle, clkstop,
  enlow, enfall, enfall_0ma, wave_step and wave_startup (the whole regulator; `rig.sp`,
  `load.sp` and `ic.sp` are their shared set-up), cmp_offset, cmp_noise, tie
  and the block benches unit, unit_eff, startup_block, startup_ramp,
  cmp_block, il_block and pins (docs/design.md, "Bench conventions").
- `scripts/datasheet_table.py` writes the datasheet's table from a run's
  signoff results; `scripts/plot_datasheet.py` its transistor plots.
- `model/` the event-driven numpy model (`dogtrot_model.py`), its
  measurements (`measure.py`), the block decks and the command bench
  (`bench.py`) that takes its parameters at the corner; `plots.py` writes
  its records (docs/model_*.png).
- `flow/` the interleaver's OpenROAD script (`run.sh`), its configuration
  and constraints.
- `signoff/` the sign-off configurations (dogtrot.toml for the regulator,
  unit.toml for the unit alone, startup.toml for the start-up block alone), the locked limits (unchanged copies of the
  specification's lock) and `pending`, the open items.
- `docs/` the design document, the datasheet and its plots, the review
  table, the corners and the design notes.
- `tests/logic/` the interleaver's Icarus bench; `tests/model/` and
  `tests/datasheet/` the unit tests of the model's measurements and of the
  datasheet's table (`make test` runs them first); `tests/cases/` test
  inputs the project writes; `tests/faults/` planted faults, each a patch
  that signoff applies to a copy: two in circuits (the comparator's tail
  switch drawn at 0.5 um, which moves the model's comparator delay and fails
  the comparator's delay row at ff_hot; the start-up mirror's diode drawn at
  the minimum width in the schematic and the layout, which moves the start-up trip below 400 mV), the logic
  fault (a plain Johnson feedback with no self-correction, which the logic
  bench must catch) and two layout faults (the driver's G3 pull-down drawn
  without its deep n-well, which LVS must catch; the unit's n-well guard
  ring untied from VIN, which row rings_tied must catch).
