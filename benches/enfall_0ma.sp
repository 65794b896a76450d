dogtrot enfall_0ma: EN falls at no load, and rises again 100 ns later
.param enload = 0
.include benches/enfall_body.sp
