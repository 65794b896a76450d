dogtrot enfall: EN falls at 2 mA, and rises again 100 ns later
.param enload = 2
.include benches/enfall_body.sp
