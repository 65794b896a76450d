dogtrot reg: load steps 0.2 -> 2 mA at six phases (four at the packet's peak, k even; two just before the next natural trip, j even), then 2 mA steady state (whole regulator)
.param ten = 0.5n
.param ibase = 0.2m
.param istep = 1.8m
.param tstep = 1
* VOUT and every flying cap at the start, all units in phase B: four
* packets below 0.805 V, vdd/2 - (vdd/2 - 0.805) / (1 - 2 Cu/C)^4 with
* Cu/C = 33.3/467 (0.689 V at 1.89 V, 0.726 V at 1.80 V), so that the
* ring's first turn after reset, in which the odd units stay in phase B
* through their stage's first toggle, passes in one burst at full rate
* and ends within about a packet of the trip: every step lands on a
* released ring, and the light-load period comes early
.param vrel = {1.4716 - 0.414*vdd}
* the even step phases (k = 0, 2, 4, 6; j = 0, 2) and the steady state
.param kodd = 0
.include benches/rig.sp
* VIN and VDDC from separate sources (bench reg_b feeds them from one rail)
.param onerail = 0
.include benches/reg_steps.sp
