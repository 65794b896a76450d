dogtrot reg_b: load steps 0.2 -> 2 mA at the four odd phases (whole regulator)
.param ten = 0.5n
.param ibase = 0.2m
.param istep = 1.8m
.param tstep = 1
* VOUT once RUN releases four units to phase A (benches/ic.sp)
.param vrel = 0.79
* the odd step phases (k = 1, 3, 5, 7); bench reg takes the even ones and
* the 2 mA steady state
.param kodd = 1
.include benches/reg_steps.sp
