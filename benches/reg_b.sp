dogtrot reg_b: load steps 0.2 -> 2 mA at six phases (four at the packet's peak, k odd; two just before the next natural trip, j odd), VIN and VDDC on one rail (whole regulator)
.param ten = 0.5n
.param ibase = 0.2m
.param istep = 1.8m
.param tstep = 1
* VOUT and every flying cap at the start, all units in phase B: as bench reg
.param vrel = {1.4716 - 0.414*vdd}
* the odd step phases (k = 1, 3, 5, 7; j = 1, 3); bench reg takes the even
* ones and the 2 mA steady state
.param kodd = 1
.include benches/rig.sp
* VIN and VDDC on one rail: one source behind the rail's 1 ohm and 1 nF
* feeds both pins, as the datasheet asks, so that the comparator, clock tree
* and interleaver see VIN's packet steps; a 0 V source at each pin still
* reads its own current (i(vavin), i(vavddc))
.param onerail = 1
.include benches/reg_steps.sp
