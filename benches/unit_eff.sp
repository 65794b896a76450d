dogtrot unit_eff: one unit alone, VOUT held at 0.80 V

.param vo = 0.80

* VIN from {vdd} behind 1 ohm onto 1 nF; Vmi reads the unit's VIN current
VVIN vins 0 {vdd}
RVIN vins vin 1
CVIN vin 0 1n
Vmi vin vinu 0

* VOUT held at 0.80 V behind 1 ohm onto 200 pF; Vmo reads the unit's current
* into VOUT
VVO vos 0 {vo}
RVO vos vout 1
CVO vout 0 200p
Vmo voutu vout 0

* PH: 31.25 MHz square, 100 ps edges, through a kit inverter on its own rail
Vlr vlr 0 {vdd}
VPHS phs 0 PULSE({vdd} 0 8n 100p 100p 15.9n 32n)
XPHI phs 0 0 vlr vlr ph sky130_fd_sc_hd__inv_1

* RUN high
VRUN run 0 {vdd}

XU vinu voutu 0 ph run unit

* flying cap in phase B at VOUT, as the start-up leaves it
.ic v(xu.ct)={vo} v(xu.cb)=0 v(vout)={vo}

.control
set num_threads=1
save v(vinu) v(voutu) i(vmi) i(vmo) v(ph)
tran 20p 328n 0 100p
let pin = v(vinu) * i(vmi)
let pout = v(voutu) * i(vmo)
meas tran pinm avg pin from=200n to=328n
meas tran poutm avg pout from=200n to=328n
meas tran ioutm avg i(vmo) from=200n to=328n
meas tran tph1 when v(ph)=0.9 rise=7
meas tran tph2 when v(ph)=0.9 rise=9
let efficiency_pct = 100 * poutm / pinm
let p_in_uw = pinm * 1e6
let p_out_uw = poutm * 1e6
let iout_ua = ioutm * 1e6
let ph_freq_mhz = 2 / (tph2 - tph1) / 1e6
echo "efficiency_pct = $&efficiency_pct"
echo "p_in_uw = $&p_in_uw"
echo "p_out_uw = $&p_out_uw"
echo "iout_ua = $&iout_ua"
echo "ph_freq_mhz = $&ph_freq_mhz"
.endc
.end
