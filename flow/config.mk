# Interleaver flow configuration
# The interleaver in OpenROAD-flow-scripts on sky130hd (flow/run.sh passes it as DESIGN_CONFIG).
FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
PDK_ROOT     ?= /opt/pdk
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = interleaver
export DESIGN_NICKNAME = interleaver
export PLATFORM        = sky130hd

# The RTL as committed, read by Yosys' built-in slang frontend (SystemVerilog:
# logic, always_ff); synthesis maps it onto the platform's tt Liberty.
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/interleaver.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the CTS step; post_cts.tcl reads the SDC by this name.
export INTERLEAVER_SDC    = $(FLOW_DIR)/constraint.sdc

# Timing and repair at the kit's two Liberty extremes, not at the platform's
# tt alone: slow = ss, 1.60 V, 100 C; fast = ff, 1.95 V, -40 C. Both lie
# beyond VDDC's 1.71 to 1.89 V range.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# No nor4 and no or4: four series PMOS make them the slowest gates of the
# Johnson feedback at the slow corner (q[k] to q[0]: nor4_2 0.48 to 0.56 ns,
# setup slack -0.19 ns routed; with the 22 flops of the PH and release
# flops, two or4_4 in series took 1.99 ns, slack -1.41 ns). Added to the
# platform's list.
export DONT_USE_CELLS += sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__nor4_2 sky130_fd_sc_hd__nor4_4
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or4_2 sky130_fd_sc_hd__or4_4
export DONT_USE_CELLS += sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__or4b_2 sky130_fd_sc_hd__or4b_4
export DONT_USE_CELLS += sky130_fd_sc_hd__or4bb_1 sky130_fd_sc_hd__or4bb_2 sky130_fd_sc_hd__or4bb_4
# ABC maps on the tt Liberty against the SDC's 2 ns, which the feedback meets
# there with room, so it picks small slow gates; 0.8 ns makes it map the
# feedback for speed, which is what the kit's slow corner needs.
export ABC_CLOCK_PERIOD_IN_PS = 800

# 23 flip-flops and 25 other cells, about 740 um2 after the flow (repair
# buffers included): a 40 x 40 um core is under half full, with room for the
# tie cell's padding and the 14 um tap columns; 5 um rings the core for the
# pins. One pair of met4 and met5 straps (27.1 and 27.2 um pitch) falls
# inside.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.40
# No port buffers (the stock flow puts a buffer on every port before global
# placement: clkdlybuf4s15_1 here, 0.12 ns and more on each PH and on TRIG).
# TRIG goes straight to the flops' clock pins and each PH straight from its
# flop: both are in the first-firing budget (docs/design.md, Budgets).
export DONT_BUFFER_PORTS = 1
# PH[7:0] leave at the top edge, towards the eight units; TRIG and RUN come
# in at the bottom, from the comparator and the start-up block.
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

# Hold repaired 50 ps past zero at both corners. The resizer adds no delay
# to the removal checks at the stages' RESET_B (sync[1] to q[k]), the
# tightest hold-side checks at the fast corner: they stay as placed.
export HOLD_SLACK_MARGIN = 0.05
# Setup repaired 0.3 ns past zero: the repair works on estimated wires
# (placement, then global routing), and the routed wires at the kit's max RC
# took the last 0.13 ns of a repair to zero (slow corner, q[6] through the
# feedback to ph[0]).
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT   = 100
# Timing repair after the tree runs in post_cts.tcl, with the SDC read again
# once the tree is built (the clocks propagated).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# conb_1 (the synchroniser's tie-high) beside some cells breaks the kit's
# npc.2 rule: padded before each legalisation (detailed placement, the
# clock tree step and global routing's repair).
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_tie.tcl

# Fixed seed for the detailed router.
export OR_SEED = 1
# The flow's own `make lvs` fails as installed: run.sh leaves it out.
