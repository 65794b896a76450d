startup block: trip, currents, latch hold, EN low and EN rising again
.include spice/startup.sp

* VIN from {vdd} behind 1 ohm onto 1 nF
Vsup vsup 0 {vdd}
Rsup vsup vin 1
Csup vin 0 1n
* EN: low to 20 ns, high to 5.6 us, low to 6.7 us (VOUT at 0.8 V), high to
* 7.2 us, low to 7.6 us (VOUT at 0.3 V), high; 100 ps edges behind 100 ohm
Ven  ens 0 PWL(0 0 20n 0 20.1n {vdd} 5.6u {vdd} 5.6001u 0 6.7u 0 6.7001u {vdd}
+ 7.2u {vdd} 7.2001u 0 7.6u 0 7.6001u {vdd})
Ren  ens en 100
* VOUT (bench source): 0 V, to 0.8 V at 0.5 mV/ns, hold, 0.9 V, down to
* 0.3 V; back to 0.8 V with EN low; 0.3 V with EN low again; held there as
* EN rises (the precharge runs into this source); up to 0.8 V at 0.5 mV/ns
Vout vout 0 PWL(0 0 200n 0 1.8u 0.8 2.4u 0.8 2.6u 0.9 3u 0.9 5u 0.3
+ 6.0u 0.3 6.2u 0.8 7.25u 0.8 7.45u 0.3 7.9u 0.3 8.9u 0.8)
Xdut vin 0 vout en run startup
* RUN's load: eight gate drivers' RUN inputs, the interleaver's run, wire
Crun run 0 50f
* the started latch as power-up leaves it (VIN is at {vdd} from the start
* here; startup_ramp and startup_vin show it from a supply ramp)
.ic v(xdut.s)=0

.csparam vdds={vdd}
.control
set num_threads=1
save v(vout) v(run) v(en) i(Vsup) i(Vout) v(xdut.det) v(xdut.ed) v(xdut.q) v(xdut.pg) v(xdut.ft)
tran 1n 9.2u 0 1n
let h = vdds/2
let hi = 0.9*vdds
let lo = 0.1*vdds
* power-up: RUN low with EN low before any trip
meas tran r0 max v(run) from=1n to=19n
let run_low_powerup = r0 lt lo
echo "run_low_powerup = $&run_low_powerup"
* threshold: VOUT where RUN rises
meas tran trun when v(run)=$&h rise=1
meas tran vt find v(vout) at=trun
let vtrip_mv = 1000*vt
echo "vtrip_mv = $&vtrip_mv"
* precharge current at VOUT = 0.2 V on the way up (flows into the VOUT source)
meas tran tp when v(vout)=0.2 rise=1
meas tran ip find i(Vout) at=tp
let iprech_ma = 1000*ip
echo "iprech_ma = $&iprech_ma"
* after the trip, VOUT held at 0.8 V: current into VOUT and from VIN
meas tran ia avg i(Vout) from=2.0u to=2.4u
meas tran is avg i(Vsup) from=2.0u to=2.4u
let iprech_after_ua = 1e6*ia
let istatic_ua = -1e6*is
echo "iprech_after_ua = $&iprech_after_ua"
echo "istatic_ua = $&istatic_ua"
* RUN must stay high from the trip through the fall to 0.3 V and the hold
meas tran rmin min v(run) from=1.8u to=5.5u
let run_holds = (rmin gt hi) and (trun lt 1.8u)
echo "run_low_min_v = $&rmin"
echo "run_holds = $&run_holds"
* EN low at 5.6 us (VOUT 0.3 V): the trip latch clears, the detector's
* footers and the precharge are off, RUN stays high (the units hold)
meas tran qend find v(xdut.q) at=5.9u
meas tran ftmax max v(xdut.ft) from=5.65u to=6.7u
meas tran pgmin1 min v(xdut.pg) from=5.5u to=6.7u
meas tran rmin2 min v(run) from=5.5u to=6.7u
let en_clears = (qend lt lo) and (ftmax lt lo) and (pgmin1 gt hi)
let run_en_low_holds = rmin2 gt hi
echo "en_clears = $&en_clears"
echo "run_en_low_holds = $&run_en_low_holds"
* EN low, VOUT back at 0.8 V: the block's VIN current
meas tran il avg i(Vsup) from=6.4u to=6.65u
let ienlow_ua = -1e6*il
echo "ienlow_ua = $&ienlow_ua"
* EN rising at 6.7 us with VOUT at 0.8 V: the detector decides before ED
* rises, so neither RUN nor PG moves
meas tran te1 when v(en)=$&h rise=2
meas tran tdet when v(xdut.det)=$&h rise=2
meas tran ted when v(xdut.ed)=$&h rise=2
let detect_ns = 1e9*(tdet - te1)
let td_ns = 1e9*(ted - te1)
let td_margin_ns = td_ns - detect_ns
echo "detect_ns = $&detect_ns"
echo "td_ns = $&td_ns"
echo "td_margin_ns = $&td_margin_ns"
meas tran rmin3 min v(run) from=6.6u to=7.15u
meas tran pgmin3 min v(xdut.pg) from=6.6u to=7.15u
let run_reenable_holds = (rmin3 gt hi) and (pgmin3 gt hi)
echo "run_reenable_min_v = $&rmin3"
echo "pg_reenable_min_v = $&pgmin3"
echo "run_reenable_holds = $&run_reenable_holds"
* EN rising at 7.6 us with VOUT at 0.3 V: hold and precharge (RUN low, PG
* low) until VOUT passes the trip again
meas tran rlow4 max v(run) from=7.7u to=7.9u
meas tran ip4 avg i(Vout) from=7.7u to=7.9u
let iprech_again_ma = 1000*ip4
meas tran trun4 when v(run)=$&h rise=last
meas tran vt4 find v(vout) at=trun4
let vtrip_again_mv = 1000*vt4
meas tran rend4 find v(run) at=9.1u
let run_reenable_low = (rlow4 lt lo) and (ip4 gt 1m) and (rend4 gt hi) and (trun4 gt 7.9u)
echo "iprech_again_ma = $&iprech_again_ma"
echo "vtrip_again_mv = $&vtrip_again_mv"
echo "run_reenable_low = $&run_reenable_low"
.endc
.end
