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

The design is in `docs/design.md` (conditions, blocks, ports, operation,
budgets, bench conventions); the findings of its reviews, each with the test
or run that shows it, are in `docs/review.md`; the corners grid and the
crossed corners are in `docs/corners.md`; design failures met on the way,
with cause and fix, are in `docs/design-notes.md`.

## Results

**The tree as it stands** differs from the first release in this: the
interleaver is routed with no clock tree and simulated as routed, with PH
from a gate on each stage; the start-up block leaves RUN high when EN falls
and is drawn (`layout/startup.py`, docs/startup_layout.png) and simulated
extracted; the unit is redrawn by placement alone, 149.86 x 162.51 um with
a p+ ring around its MIM array, and a check over its GDS shows every well
and ring tied (row rings_tied); the load-step benches step before the
natural trip too, and reg_b runs on one rail; the model's power is taken
over the window itself. The comparator and the clock tree are still
simulated as schematics: their first drawings were too slow for their rows
(signoff/pending). Figures of this tree, one bench at one corner with
`signoff sim` (2026-12-21): efficiency 52.09% at ss_cold (bench eff; the
row's 52% leaves 0.09 points, docs/design-notes.md 82); first firing 6.75 ns at ss_1v89 (bench
reg); start-up 99.4 ns at tt and 162.8 ns at 2 mA at ss_cold on the drawn
start-up block (benches startup, startup_load); EN low 1.39 uA at tt (bench
enlow); EN falling at ff_hot at most 818 mV with no load (bench
enfall_0ma); the model within 0.23, 0.01, 0.70 and 1.57 points of the
transistors' efficiency and within 2.3, 17.2, 6.3 and 17.0% of their
ripple (bench model, tt, ss_cold, ff_hot, ss_1v89). The 16-point grid ran on commit dcc8a7f (the unit as
drawn before, the start-up block's schematic): every row met at every
point, first firing at most 7.50 ns (docs/corners.md). What is open is in
signoff/pending. The table below is the first release's.

All figures below are from one run: `make test` (`signoff run` on
signoff/dogtrot.toml and signoff/unit.toml) on a clean clone of commit
17736a2, 2026-12-20, 39 minutes on 8 cores, exit 0: **SIGNOFF PASS** on
both configurations (an earlier run of f6957d1 gave the same figures). The unit (driver and 2:1 cell) is drawn
(layout/unit.py, docs/unit.png), passes DRC in the kit's KLayout deck and in
Magic and matches its schematic in LVS, and every bench that instantiates it
simulates its **extracted** netlist (Magic, capacitance only, fingers merged
into devices); the comparator, clock tree, interleaver and start-up block
are **schematic** (SPICE with junction areas). So each whole-regulator
figure below is "extracted unit, other blocks schematic"; the logic rows
come from Icarus, the flow rows from OpenROAD on the routed interleaver, and
the model row from the numpy model against the transistors. Corners: tt
(1.80 V, 27 C), ss_cold (ss, 1.71 V, 0 C, res and cap low), ff_hot (ff,
1.89 V, 100 C, res and cap high) and the project's ss_1v89 (ss, 1.89 V,
100 C, res and cap high). The datasheet, `docs/datasheet.md`, has every row
with its figures and its plots.

| row | limit | tt | worst (corner) | netlist | state |
|---|---|---|---|---|---|
| ripple at 2 mA | at most 60 mVpp | 19.2 | 28.5 (ss_1v89) | extracted unit | met |
| undershoot, 0.2 to 2 mA step, 100 ps edge (even step phases; odd phases, project row) | at most 120 mV | 18.3; 19.3 | 29.8; 30.1 (ss_1v89) | extracted unit | met |
| first unit firing after that step (even step phases; odd phases, project row) | at most 8 ns | 4.76; 5.02 | 6.90; 7.15 (ss_1v89) | extracted unit | met |
| efficiency at 0.80 V and 1.5 mA, all power from VIN and VDDC | at least 52% | 60.4 | 53.9 (ss_cold) | extracted unit | met |
| start-up from 0 V to 0.78 V at 1 mA | at most 500 ns | 61.5 | 90.1 (ss_cold) | extracted unit | met |
| comparator offset sigma, 30 fixed-seed mismatch samples | at most 8 mV | 3.45 | 3.52 (ff_hot, project row) | schematic | met |
| comparator, clock tree and interleaver power, no load | at most 0.6 mW | 0.170 | (tt only) | schematic | met |
| mean VOUT at 2 mA (main function), tt alone | 760 to 840 mV | 798.5 | (tt only) | extracted unit | met |
| mean VOUT at 2 mA (main function), every corner | 760 to 840 mV | 798.5 | 787.0 (ss_cold) | extracted unit | met |
| model against transistors, ripple at 2 mA | at most 20% | 2.4 | 8.7 (ss_1v89) | model and extracted unit | met |
| efficiency, stretch | at least 66% | 60.4 | (tt only) | extracted unit | missed (stretch, gates nothing) |
| first firing, stretch | at most 4 ns | 4.76 | (tt only) | extracted unit | missed (stretch, gates nothing) |
| interleaver bench failures (RTL and gates) | 0 | 0 | | Icarus | met |
| interleaver reset test, unknown outputs | 0 | 0 | | Icarus | met |
| routed interleaver: routing DRC and antenna violations | 0 | 0 | | OpenROAD | met |
| routed interleaver: worst setup / hold slack, slow and fast Liberty, 5% derate | at least 0 ns | +0.012 / +0.022 | | OpenROAD | met, thin |
| comparator input noise, an estimate from .noise (project row) | at most 1000 uV rms | 547 | 715 (ff_hot) | schematic | met |
| unit alone at 31.25 MHz, VOUT held at 0.80 V (signoff/unit.toml) | at least 52% | 70.3 | 62.5 (ss_cold) | extracted unit | met |
| unit: DRC (KLayout deck and Magic), LVS (signoff/unit.toml) | zero errors; match | | | layout | met; unit 148.6 x 179.8 um |

The load step's eight phases run as two benches side by side: reg (the
even phases and the 2 mA steady state; the locked rows) and reg_b (the odd
phases; the project's rows first_fire_odd and undershoot_odd, at the same
limits). The efficiency fell from 57.3% (ss_cold, schematic with estimated
wire loads) to 53.9% once the unit was drawn: the drawn gate and driver nets
carry two to three times their estimates, and at 1.71 V the driver's
switching energy per firing is the largest loss (docs/design.md, "Layout").
Planted faults caught in the same run: two in circuits (the comparator's
tail drawn long, caught by the comparator's delay row; the start-up mirror
drawn narrow, caught by the start-up trip row), the logic fault (by the
logic bench) and the layout fault (by LVS).

The project's own rows (load sizing, switch on-resistance, dead times and
their mismatch, the start-up detector and its mismatch, start-up under
supply ramps and at 0 and 2 mA, the comparator's delay, runts and noise
estimate, offset sigma at ss_cold and ff_hot, the tie run, the odd step
phases) are in `signoff/dogtrot.toml`; all were met in the same run, those
on the unit on its extracted netlist (dead times 172 to 374 ps, 169.2 ps the
lowest of 30 mismatch samples at ff_hot; on-resistance at most 43.0 ohm).
Beyond the CI corners, `make corners` ran benches reg and reg_b at the 16
points of the specification's range on the extracted unit (commit 5c9226a,
2026-12-20, 57 minutes on 8 cores): every row met at every point, first
firing at most 7.34 ns (fs, 1.89 V, 0 C), ripple at most 30.8 mVpp, mean
VOUT 787.0 to 803.7 mV (docs/corners.md). What is still open (CI time over
its 30-minute aim, and design findings) is in `signoff/pending`.

## Commands

    make typ     # the whole regulator on transistors at typical, load stepped 0.2 -> 2 mA
    make corners # the same at ss ff sf fs, 1.71 and 1.89 V, 0 and 100 C (docs/corners.md)
    make crossings  # each block bench at the range's crossings (docs/corners.md)
    make unit-gds unit-pex  # the unit drawn by klayout.db (build/gds/unit.gds), signoff's
                 # DRC and LVS on it, extracted, and bench reg at tt with the
                 # extracted unit in every unit's place
    make unit-png  # docs/unit.png, the drawn unit rendered from its GDS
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

`make test` is the project's test command; `.ci/run` calls it. While
designing, `make bench B=eff C=ss_cold` runs one bench at one corner.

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
- `layout/` the unit's klayout.db scripts: `sky130.py` (primitives),
  `sc_cell.py` (switches and MIM array), `gdrv.py` (driver), `unit.py` (the
  two joined; `make unit-gds`) and `render.py` (docs/unit.png). GDS and
  extraction output are built, never committed.
- `benches/` plain ngspice decks: reg and reg_b (one body,
  `reg_steps.sp`), eff, startup, startup_vin, startup_load, idle, clkstop,
  enfall, wave_step and wave_startup (the whole regulator; `rig.sp`,
  `load.sp` and `ic.sp` are their shared set-up), cmp_offset, cmp_noise, tie
  and the block benches unit, unit_eff, startup_block, startup_ramp,
  cmp_block and il_block (docs/design.md, "Bench conventions").
- `scripts/datasheet_table.py` writes the datasheet's table from a run's
  signoff results; `scripts/plot_datasheet.py` its transistor plots.
- `model/` the event-driven numpy model (`dogtrot_model.py`), its
  measurements (`measure.py`), the block decks and the command bench
  (`bench.py`) that takes its parameters at the corner; `plots.py` writes
  its records (docs/model_*.png).
- `flow/` the interleaver's OpenROAD script (`run.sh`), its configuration
  and constraints.
- `signoff/` the sign-off configurations (dogtrot.toml for the regulator,
  unit.toml for the unit alone), the locked limits (unchanged copies of the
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
  the minimum width, which moves the start-up trip below 400 mV), the logic
  fault (a plain Johnson feedback with no self-correction, which the logic
  bench must catch) and the layout fault (the driver's G3 pull-down drawn
  without its deep n-well, which LVS must catch).
