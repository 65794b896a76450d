Model deck: start-up static current
* Static VIN current of the start-up block, RUN high.
* The start-up block as in benches/startup_block.sp, VOUT forced from 0 to
* 0.80 V in 300 ns so that its detector trips and RUN latches high, then
* held: the mean VIN current from 400 to 500 ns is what the block draws from
* VIN in operation (its supply-good stage stays on by design).

.include spice/startup.sp

* VIN from {vdd} behind 1 ohm onto 1 nF
Vsup vsup 0 {vdd}
Rsup vsup vin 1
Csup vin 0 1n
* EN high from 20 ns, 100 ps edge behind 100 ohm
Ven  ens 0 PWL(0 0 20n 0 20.1n {vdd})
Ren  ens en 100
* VOUT from the bench's source
Vout vout 0 PWL(0 0 50n 0 350n 0.8)
Xdut vin 0 vout en run startup
* RUN's load: eight gate drivers' RUN inputs, the interleaver's run, wire
Crun run 0 50f

.csparam vdds={vdd}
.control
set num_threads=1
save v(run) i(Vsup)
tran 1n 500n
meas tran rmin min v(run) from=400n to=500n
if rmin < 0.9*vdds
  echo "static: RUN is not high at VOUT 0.80 V"
  quit 1
end
meas tran is avg i(Vsup) from=400n to=500n
let i_vin_static_ua = -1e6*is
echo "i_vin_static_ua = $&i_vin_static_ua"
.endc
.end
