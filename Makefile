# dogtrot: build and sign-off.
#   make typ     the whole regulator on transistors at typical, load stepped
#                from 0.2 to 2 mA (bench reg), printing its figures
#   make rtl     the interleaver synthesised onto sky130_fd_sc_hd by Yosys
#                (build/rtl/: its gates for the Icarus logic bench)
#   make routed  the interleaver as make flow builds it (routed, its wires
#                extracted at nominal RC), written as a SPICE netlist
#                (build/routed/interleaver.sp): the netlist every bench
#                simulates for the interleaver
#   make test    everything built from source, the unit tests of the model's
#                and the datasheet's code, then `signoff run` whole on each
#                configuration in signoff/, then the open items
#   make bench B=eff C=ss_cold   one bench at one corner while designing
#   make corners  benches reg and reg_b at the specification's 16 corners (ss ff sf fs,
#                1.71 and 1.89 V, 0 and 100 C), JOBS=8 at a time, into
#                docs/corners.md; outside CI (57 minutes on 8 cores, 2026-12-20)
#   make crossings  each block bench at the range's crossings beyond the CI
#                corners and the grid, into docs/corners.md
#   make unit-gds  the unit (driver and 2:1 cell) drawn by layout/unit.py into
#                build/gds/unit.gds
#   make unit-net  the unit extracted by signoff (Magic, capacitance only),
#                its fingers merged into devices (scripts/merge_fingers.py):
#                build/extracted/unit_merged.spice, the netlist every bench
#                simulates for the unit
#   make unit-pex  signoff's DRC (the kit's KLayout deck and Magic) and LVS on
#                the drawn unit, then unit-net, then bench reg at tt with the
#                extracted unit in every unit's place (the same run as make typ)
#   make unit-png  docs/unit.png, the drawn unit rendered from its GDS
#   make unit-ties the ring tie check on the drawn unit (layout/ring_ties.py:
#                every well and tap ring reaches VIN, VOUT or VSS in metal)
#   make startup-gds  the start-up block drawn by layout/startup.py into
#                build/gds/startup.gds; make controller-gds draws the
#                controller's drawn blocks (the start-up block so far), make
#                controller-net extracts them (build/extracted/BLOCK.spice,
#                for the model's own decks)
#   make startup-png  docs/startup_layout.png
#   make flow    the interleaver through the kit's stock OpenROAD flow
#                (flow/run.sh, into build/flow/), its violations and slack
SHELL := /bin/bash
.DEFAULT_GOAL := typ
export TMPDIR := /tmp

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
B ?= reg
C ?= tt

RTL_NETLIST := build/rtl/interleaver.sp
# The interleaver the benches simulate: the routed block of make flow. It
# lives outside build/flow/, which every run of the flow empties first (the
# flow bench of signoff run among them).
ROUTED_NET  := build/routed/interleaver.sp
FLOW_SRC    := rtl/interleaver.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh flow/*.py)
UNIT_GDS    := build/gds/unit.gds
UNIT_NET    := build/extracted/unit_merged.spice
# the Python that has the klayout module
PYTHON_EXE  ?= /opt/eda/bin/python3

.PHONY: typ rtl routed logic test bench tools pending clean corners crossings unit-gds unit-net unit-pex unit-png unit-ties \
  startup-gds controller-gds controller-net startup-png

# A missing tool or kit stops here with a plain message.
tools:
	@for t in ngspice yosys iverilog openroad signoff python3; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README, Tools)"; exit 1; }; done
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing: the klayout module in $(PYTHON_EXE) (see README, Tools)"; exit 1; }
	@test -f "$(KIT_LIB)" || { echo "missing kit file: $(KIT_LIB) (PDK_ROOT=$(PDK_ROOT))"; exit 1; }
	@test -f "$(KIT_SPICE)" || { echo "missing kit file: $(KIT_SPICE) (PDK_ROOT=$(PDK_ROOT))"; exit 1; }

rtl: $(RTL_NETLIST)

$(RTL_NETLIST): rtl/interleaver.sv scripts/synth_interleaver.tcl scripts/netlist_to_spice.py | tools
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c scripts/synth_interleaver.tcl
	python3 scripts/netlist_to_spice.py build/rtl/interleaver.json $@

routed: $(ROUTED_NET)

# The flow (flow/run.sh, about 2.5 minutes on one core), then its final
# Verilog and nominal SPEF into build/routed/ and the SPICE netlist from them.
$(ROUTED_NET): $(FLOW_SRC) | tools
	bash flow/run.sh
	@mkdir -p build/routed
	cp build/flow/routed/interleaver_final.v build/flow/routed/interleaver_nom.spef build/routed/
	python3 flow/routed_to_spice.py build/routed/interleaver_final.v build/routed/interleaver_nom.spef $@

# The interleaver's self-checking Icarus bench with its reset test, on the RTL
# and on the synthesised gates (the kit's cell models); each prints
# failures = N and unknown_outputs = N, which signoff's logic bench reads.
KIT_V := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
logic: rtl
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_rtl tests/logic/interleaver_tb.sv rtl/interleaver.sv
	vvp -n build/logic/tb_rtl
	iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/logic/tb_gates \
	  tests/logic/interleaver_tb.sv build/rtl/interleaver.v $(KIT_V)/primitives.v $(KIT_V)/sky130_fd_sc_hd.v
	vvp -n build/logic/tb_gates

unit-gds: $(UNIT_GDS)

$(UNIT_GDS): layout/unit.py layout/sc_cell.py layout/gdrv.py layout/sky130.py spice/gdrv.sp | tools
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/unit.py $@

unit-net: $(UNIT_NET)

$(UNIT_NET): $(UNIT_GDS) spice/unit.sp spice/gdrv.sp spice/sc_cell.sp scripts/merge_fingers.py
	signoff extract signoff/unit.toml -D unit_net= unit
	python3 scripts/merge_fingers.py build/extracted/unit.spice $@

# DRC and LVS first: the drawn unit is checked before it is extracted and run
# back in the regulator
unit-pex: unit-gds
	signoff run signoff/unit.toml --only drc,lvs
	$(MAKE) --no-print-directory typ

unit-png: unit-gds
	$(PYTHON_EXE) layout/render.py $(UNIT_GDS) docs/unit.png 900

unit-ties: unit-gds
	$(PYTHON_EXE) layout/ring_ties.py $(UNIT_GDS) VIN VOUT VSS

# The controller's drawn blocks (the channel between the two rows of units)
STARTUP_GDS := build/gds/startup.gds

startup-gds: $(STARTUP_GDS)

$(STARTUP_GDS): layout/startup.py layout/sky130.py spice/startup.sp | tools
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/startup.py $@

controller-gds: startup-gds

# the drawn controller blocks extracted by signoff (Magic, capacitance), for
# the model's own decks (model/decks.py), which include their blocks by file
CONTROLLER_NET := build/extracted/startup.spice
controller-net: $(CONTROLLER_NET)

$(CONTROLLER_NET): $(STARTUP_GDS) spice/startup.sp
	signoff extract signoff/dogtrot.toml startup

# docs/startup.png is the datasheet's start-up plot: the drawn block is
# docs/startup_layout.png
startup-png: startup-gds
	$(PYTHON_EXE) layout/render.py $(STARTUP_GDS) docs/startup_layout.png 1400

typ: routed unit-net controller-gds
	signoff sim signoff/dogtrot.toml reg --corner tt

bench: routed unit-net controller-gds
	signoff sim signoff/dogtrot.toml $(B) --corner $(C)

corners: JOBS ?= 8
corners: routed unit-net controller-gds
	python3 scripts/corners.py grid --jobs $(JOBS)

crossings: JOBS ?= 8
crossings: routed unit-net controller-gds
	python3 scripts/corners.py crossings --jobs $(JOBS)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: rtl routed unit-net controller-gds controller-net test-model test-datasheet
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c =="; \
	  signoff run $$c || rc=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$rc

clean:
	rm -rf build

# The interleaver through the kit's stock OpenROAD flow on sky130hd
# (flow/run.sh, into build/flow/): routed, then timed at the kit's slow and
# fast Liberty corners; prints violations, setup_slack_ns, hold_slack_ns and
# min_pulse_slack_ns, and writes the routed block's Verilog and nominal SPEF
# for make routed (docs/design.md, "Interleaver flow"). About 2 minutes on
# one core.
.PHONY: flow
flow:
	@bash flow/run.sh

# The event-driven model (model/dogtrot_model.py) and its bench.
#   make model LOAD=2m [CORNER=tt]  bench model at the corner through signoff
#                (block runs, the model's parameters, the transistor ripple
#                at 2 mA against the model's), then the model at LOAD:
#                ripple, mean VOUT, first firing after a 0.2 to 2 mA step,
#                efficiency. About 4 minutes on one core.
#   make model-plots  docs/model_efficiency.png, model_ripple.png and
#                model_spectrum.png from the model at tt (model/plots.py),
#                matplotlib in a venv under build/; outside CI
#   make test-model  the model's and its measurements' unit tests
LOAD ?= 2m
CORNER ?= tt
MODEL_OUT := build/model
MODEL_PARAMS = $(MODEL_OUT)/$(1)/spec/model/$(1)/params.json
VENV_PY := build/venv/bin/python

.PHONY: model model-plots test-model

model: $(ROUTED_NET) $(UNIT_NET) $(STARTUP_GDS) $(CONTROLLER_NET)
	signoff sim signoff/dogtrot.toml model --corner $(CORNER) -j 1 --out $(MODEL_OUT)/$(CORNER)
	python3 model/dogtrot_model.py $(call MODEL_PARAMS,$(CORNER)) --load $(LOAD)

MODEL_BLOCKS := model/bench.py model/params.py model/decks.py model/measure.py \
  $(wildcard model/deck_*.sp) benches/unit.sp benches/rig.sp benches/load.sp benches/ic.sp
$(call MODEL_PARAMS,tt): $(ROUTED_NET) $(UNIT_NET) $(STARTUP_GDS) $(CONTROLLER_NET) $(MODEL_BLOCKS)
	signoff sim signoff/dogtrot.toml model --corner tt -j 1 --out $(MODEL_OUT)/tt

$(VENV_PY):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib numpy

model-plots: $(call MODEL_PARAMS,tt) $(VENV_PY)
	$(VENV_PY) model/plots.py $(call MODEL_PARAMS,tt) docs \
	  $$(sed -n 's/^ripple_tran_mvpp = //p' $(MODEL_OUT)/tt/spec/model/tt/command.log)

test-model:
	python3 -m unittest discover -s tests/model

# The datasheet (docs/datasheet.md): its transistor-level plots and its table.
#   make datasheet-plots  docs/load_step.png, docs/startup.png and
#                docs/cmp_offset.png (scripts/plot_datasheet.py) from benches
#                wave_step, wave_startup (no rows) and cmp_offset's 30 mismatch
#                samples at tt, run into build/plots/; matplotlib in the venv
#                under build/; about 3 + 3 + 15 minutes on two cores
#   make datasheet-table RUN="make test on a clean clone of 1a2b3c4, 2026-12-21"
#                the table of every row in docs/datasheet.md, rewritten from
#                build/signoff/ as that run left it (scripts/datasheet_table.py)
#   make test-datasheet  the table script's unit tests
DS_OUT    := build/plots
DS_JOBS   ?= 2
DS_PY     := build/venv/bin/python
DS_VENV   := build/venv/.datasheet-plots
DS_STEP   := $(DS_OUT)/wave_step/spec/wave_step/tt
DS_START  := $(DS_OUT)/wave_startup/spec/wave_startup/tt
DS_OFFSET := $(DS_OUT)/cmp_offset/spec/cmp_offset
DS_RIG    := $(ROUTED_NET) $(UNIT_NET) $(STARTUP_GDS) benches/rig.sp benches/load.sp spice/dogtrot.sp \
             spice/clktree.sp spice/cmp.sp spice/startup.sp

.PHONY: datasheet-plots datasheet-table test-datasheet

datasheet-plots: docs/load_step.png docs/startup.png docs/cmp_offset.png

# the same venv as the model's plots; a stamp of its own, so that either
# target may make it first
$(DS_VENV):
	test -x $(DS_PY) || python3 -m venv build/venv
	$(DS_PY) -m pip install --quiet matplotlib numpy
	touch $@

$(DS_STEP)/wave_step.txt: benches/wave_step.sp benches/ic.sp $(DS_RIG)
	signoff sim signoff/dogtrot.toml wave_step --corner tt -j 1 --out $(DS_OUT)/wave_step

$(DS_START)/wave_startup.txt: benches/wave_startup.sp benches/ic0.sp $(DS_RIG)
	signoff sim signoff/dogtrot.toml wave_startup --corner tt -j 1 --out $(DS_OUT)/wave_startup

$(DS_OFFSET)/tt_sample_30/run.log: benches/cmp_offset.sp spice/clktree.sp spice/cmp.sp
	signoff sim signoff/dogtrot.toml cmp_offset --corner tt -j $(DS_JOBS) --out $(DS_OUT)/cmp_offset

docs/load_step.png: $(DS_STEP)/wave_step.txt scripts/plot_datasheet.py $(DS_VENV)
	$(DS_PY) scripts/plot_datasheet.py step $(DS_STEP) $@ \
	  --source "signoff sim signoff/dogtrot.toml wave_step --corner tt"

docs/startup.png: $(DS_START)/wave_startup.txt scripts/plot_datasheet.py $(DS_VENV)
	$(DS_PY) scripts/plot_datasheet.py startup $(DS_START) $@ \
	  --source "signoff sim signoff/dogtrot.toml wave_startup --corner tt"

docs/cmp_offset.png: $(DS_OFFSET)/tt_sample_30/run.log scripts/plot_datasheet.py $(DS_VENV)
	$(DS_PY) scripts/plot_datasheet.py offset $(DS_OFFSET) $@ \
	  --source "signoff sim signoff/dogtrot.toml cmp_offset --corner tt"

datasheet-table:
	@test -n "$(RUN)" || { echo 'name the run: make datasheet-table RUN="make test on a clean clone of COMMIT, DATE"'; exit 1; }
	python3 scripts/datasheet_table.py --run "$(RUN)"

test-datasheet:
	python3 -m unittest discover -s tests/datasheet
