dogtrot reg: load steps 0.2 -> 2 mA at four phases (k even), then 2 mA steady state (whole regulator)
.param ten = 0.5n
.param ibase = 0.2m
.param istep = 1.8m
.param tstep = 1
* VOUT once RUN releases four units to phase A (benches/ic.sp)
.param vrel = 0.79
* the even step phases (k = 0, 2, 4, 6) and the steady state
.param kodd = 0
.include benches/reg_steps.sp
