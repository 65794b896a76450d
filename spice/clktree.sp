* clktree: clock buffer with glitch-free enable

.subckt clktree VDDC VSS CLK EN CK

* ---- clock input -------------------------------------------------------------
* Small first stage: light load on the 50 ohm source; CLKB drives CLKI's
* inverter and four latch clock gates. CLKB = NAND(CLK, CEN): while EN is
* low and CK has stopped, CEN is low and the input stage, the latches' clock
* gates and the NAND stop toggling with the outside CLK (they drew 9.6 uA
* from VDDC at tt with EN low, bench enlow, C V^2 f of about 11 fF at
* 500 MHz). CEN = ENS or ENL: it rises with the Schmitt output, before the
* master can sample EN, and falls only after ENL, when CK is already held
* low, so a CLK edge cut by CEN is never a CK edge.
XMI1P CLKB CLK VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input NAND, CLK side, about 3.5 fF input
XMI1Q CLKB CEN VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds CLKB high while CEN is low; minimum
XMI1N CLKB CLK NI1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series pair at twice the old inverter's 0.5 um: same pull-down
XMI1M NI1 CEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series, the rarely switching input at the rail
* CEN = NAND(ENSB, S) = ENS or ENL (S is the slave's node, not ENL); minimum
XMCEP1 CEN ENSB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ CEN rises with ENS
XMCEP2 CEN S VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ holds CEN while ENL is high
XMCEN1 CEN ENSB NCE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ series pull-down
XMCEN2 NCE S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ series pull-down
XMI2P CLKI CLKB VDDC VDDC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ CLKI: NAND input and four latch clock gates
XMI2N CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ CLKI pull-down: as strong as the pull-up, for the drawn CLKI (17 fF of wire: at 0.5 um CK fell 160 ps later than it rose, tt)

* ---- EN Schmitt trigger (inverting) -------------------------------------------
* Minimum devices: EN is static; hysteresis set by the feedback pair.
XMS1P ESP EN VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ Schmitt PMOS stack
XMS2P ENSB EN ESP VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ Schmitt PMOS stack
XMS2N ENSB EN ESN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ Schmitt NMOS stack
XMS1N ESN EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ Schmitt NMOS stack
XMS3P ESP ENSB VSS VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ feedback: holds ESP low while ENSB is low, so EN must fall further (hysteresis)
XMS3N ESN ENSB VDDC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ feedback: holds ESN high while ENSB is high, so EN must rise further (hysteresis)
XMS4P ENS ENSB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ restore polarity, minimum
XMS4N ENS ENSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ restore polarity, minimum

* ---- master latch, transparent while CLK high: M follows ENS ------------------
* Minimum transmission gate and keeper: only EN's rare edges pass.
XMMTN ENS CLKI M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ TG on while CLK high
XMMTP ENS CLKB M VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ TG on while CLK high
XMMIP MB M VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ master inverter
XMMIN MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ master inverter
* keeper: clocked inverter MB -> M, on while CLK low
XMMK1 MK1 MB VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper, minimum
XMMK2 M CLKI MK1 VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper enable (CLK low)
XMMK3 M CLKB MK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper enable (CLK low)
XMMK4 MK2 MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper, minimum

* ---- slave latch, transparent while CLK low: S follows MB, ENL = NOT S ---------
XMLTN MB CLKB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ TG on while CLK low
XMLTP MB CLKI S VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ TG on while CLK low
XMLIP ENL S VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ slave inverter, drives one NAND input
XMLIN ENL S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ slave inverter
* keeper: clocked inverter ENL -> S, on while CLK high
XMLK1 LK1 ENL VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper, minimum
XMLK2 S CLKB LK1 VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper enable (CLK high)
XMLK3 S CLKI LK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper enable (CLK high)
XMLK4 LK2 ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper, minimum

* ---- gate and output buffer: CKB = NAND(CLKI, ENL), CK = NOT CKB ---------------
XMG1P CKB CLKI VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ NAND PMOS, drives the CK inverter: 1.68 um so that CKB rises (CK falls) as fast as it falls through the series NMOS with the drawn wire
XMG2P CKB ENL VDDC VDDC sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ NAND PMOS, as MG1P
XMG1N CKB CLKI GN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NAND series NMOS: CKB falls fast (CK rise times the comparator)
XMG2N GN ENL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ NAND series NMOS
* CK driver: about 20 fF (comparator plus route); 4 um PMOS gives a CK edge
* of about 50 ps at tt, so the StrongARM tail turns on sharply (a 2 um
* driver's 110 ps edge cost about 25 ps of comparator delay at ff_hot).
XMOP CK CKB VDDC VDDC sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ CK rise: sets comparator start
XMON CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ CK fall: precharge start

.ends clktree
