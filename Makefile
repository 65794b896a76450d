# dogtrot: build and sign-off.
#   make typ     the whole regulator on transistors at typical, load stepped
#                from 0.2 to 2 mA (bench reg), printing its figures
#   make rtl     the interleaver synthesised onto sky130_fd_sc_hd and written
#                as a SPICE netlist (build/rtl/interleaver.sp)
#   make test    everything built from source, then `signoff run` whole on
#                each configuration in signoff/, then the open items
#   make bench B=eff C=ss_cold   one bench at one corner while designing
#   make corners  bench reg at the specification's 16 corners (ss ff sf fs,
#                1.71 and 1.89 V, 0 and 100 C), JOBS=8 at a time, into
#                docs/corners.md; outside CI (about 20 minutes a point)
#   make crossings  each block bench at the range's crossings beyond the CI
#                corners and the grid, into docs/corners.md
#   make unit-gds  the unit (driver and 2:1 cell) drawn by layout/unit.py into
#                build/gds/unit.gds
#   make unit-net  the unit extracted by signoff (Magic, capacitance only),
#                its fingers merged into devices (scripts/merge_fingers.py):
#                build/extracted/unit_merged.spice, the netlist every bench
#                simulates for the unit
#   make unit-pex  unit-net, then bench reg at tt with the extracted unit in
#                every unit's place (the same run as make typ)
#   make unit-png  docs/unit.png, the drawn unit rendered from its GDS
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
UNIT_GDS    := build/gds/unit.gds
UNIT_NET    := build/extracted/unit_merged.spice
# the Python that has the klayout module
PYTHON_EXE  ?= /opt/eda/bin/python3

.PHONY: typ rtl logic test bench tools pending clean corners crossings unit-gds unit-net unit-pex unit-png

# A missing tool or kit stops here with a plain message.
tools:
	@for t in ngspice yosys iverilog signoff python3; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README, Tools)"; exit 1; }; done
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "missing: the klayout module in $(PYTHON_EXE) (see README, Tools)"; exit 1; }
	@test -f "$(KIT_LIB)" || { echo "missing kit file: $(KIT_LIB) (PDK_ROOT=$(PDK_ROOT))"; exit 1; }
	@test -f "$(KIT_SPICE)" || { echo "missing kit file: $(KIT_SPICE) (PDK_ROOT=$(PDK_ROOT))"; exit 1; }

rtl: $(RTL_NETLIST)

$(RTL_NETLIST): rtl/interleaver.sv scripts/synth_interleaver.tcl scripts/netlist_to_spice.py | tools
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c scripts/synth_interleaver.tcl
	python3 scripts/netlist_to_spice.py build/rtl/interleaver.json $@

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

unit-pex: typ

unit-png: unit-gds
	$(PYTHON_EXE) layout/render.py $(UNIT_GDS) docs/unit.png 900

typ: rtl unit-net
	signoff sim signoff/dogtrot.toml reg --corner tt

bench: rtl unit-net
	signoff sim signoff/dogtrot.toml $(B) --corner $(C)

corners: JOBS ?= 8
corners: rtl unit-net
	python3 scripts/corners.py grid --jobs $(JOBS)

crossings: JOBS ?= 8
crossings: rtl unit-net
	python3 scripts/corners.py crossings --jobs $(JOBS)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

test: rtl unit-net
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
# fast Liberty corners; prints violations, setup_slack_ns and hold_slack_ns
# (docs/design.md, "Interleaver flow"). About 2.5 minutes on one core.
.PHONY: flow
flow:
	@bash flow/run.sh
