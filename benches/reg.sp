dogtrot reg: load steps 0.2 -> 2 mA at six phases (four at the packet's peak, k even; two just before the next natural trip, j even), then 2 mA steady state (whole regulator)
.param ten = 0.5n
.param ibase = 0.2m
.param istep = 1.8m
.param tstep = 1
* VOUT and every flying cap at the start, all units in phase B: low enough
* that the ring's first turn after reset, in which the odd units stay in
* phase B through their stage's first toggle, passes in one burst at full
* rate (four packets from here stay below VREF at 1.89 V with the most
* flying capacitance), so that every step lands on a released ring
.param vrel = {1.574 - vdd/2}
* the even step phases (k = 0, 2, 4, 6; j = 0, 2) and the steady state
.param kodd = 0
.include benches/rig.sp
* VIN and VDDC from separate sources (bench reg_b feeds them from one rail)
.param onerail = 0
.include benches/reg_steps.sp
