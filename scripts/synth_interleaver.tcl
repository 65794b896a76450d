# Synthesis of rtl/interleaver.sv onto sky130_fd_sc_hd (tt, 25 C, 1.80 V).
# Run from the project's root:  TMPDIR=/tmp yosys -c scripts/synth_interleaver.tcl
# Writes build/rtl/interleaver.json (for scripts/netlist_to_spice.py) and
# build/rtl/interleaver.v (for the gate-level Icarus run).
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# Cells the flow does not use (probes, low-power flow, ties and fills, sleep
# cells), so that abc picks only ordinary logic.
set dont_use {*probe* *lpflow* *fill* *tap* *decap* *diode* *conb* *dlygate* *dlymetal* *sdf* *sed* *edf* *dlx* *dlr* *buf_16* *clkdly*}

file mkdir build/rtl
read_liberty -lib $lib
read_verilog -sv rtl/interleaver.sv
hierarchy -check -top interleaver
# The logic bench loads a state by forcing the ring's and the lookahead
# flops' nets by name (tests/logic/interleaver_tb.sv), so they are kept here
# whether or not the feedback uses them.
setattr -set keep 1 w:q w:all1 w:any1 w:done
synth -top interleaver -flatten
set du {}
foreach p $dont_use { lappend du -dont_use $p }
dfflibmap -liberty $lib {*}$du
opt
abc -liberty $lib {*}$du
# stages and odd-output inverters one size up: TRIG to PH into the units'
# drivers, 0.414 -> 0.315 ns at ff_hot (bench il_block)
chtype -map sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__clkinv_2
chtype -map sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtp_2
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $lib
write_json build/rtl/interleaver.json
write_verilog -noattr build/rtl/interleaver.v
