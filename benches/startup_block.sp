startup block: trip, currents, latch hold, clear
.include spice/startup.sp

* VIN from {vdd} behind 1 ohm onto 1 nF
Vsup vsup 0 {vdd}
Rsup vsup vin 1
Csup vin 0 1n
* EN: low to 20 ns, high to 5.6 us; 100 ps edges behind 100 ohm
Ven  ens 0 PWL(0 0 20n 0 20.1n {vdd} 5.6u {vdd} 5.6001u 0)
Ren  ens en 100
* VOUT: 0 V, to 0.8 V at 0.5 mV/ns, hold, 0.9 V, down to 0.3 V (bench source)
Vout vout 0 PWL(0 0 200n 0 1.8u 0.8 2.4u 0.8 2.6u 0.9 3u 0.9 5u 0.3)
Xdut vin 0 vout en run startup
* RUN's load: eight gate drivers' RUN inputs, the interleaver's run, wire
Crun run 0 50f

.csparam vdds={vdd}
.control
set num_threads=1
save v(vout) v(run) i(Vsup) i(Vout)
tran 1n 6u
let h = vdds/2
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
let run_holds = (rmin gt 0.9*vdds) and (trun lt 1.8u)
echo "run_low_min_v = $&rmin"
echo "run_holds = $&run_holds"
* EN low at 5.6 us clears RUN
meas tran rend find v(run) at=5.9u
let en_clears = rend lt 0.1*vdds
echo "en_clears = $&en_clears"
.endc
.end
