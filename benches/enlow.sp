dogtrot enlow: VIN and VDDC current with EN low after the IP has run
* No load. The domain holds VOUT at 0.80 V through a source behind 100 ohm
* onto its own 200 pF (the rig's Cdom), as a domain supplied from elsewhere
* while the IP is disabled would. The IP runs from EN rising at 0.5 ns
* (VOUT from 0.78 V, so that units fire and leave phase B), EN falls at
* 80 ns, and the pin currents are averaged from 200 to 400 ns.
.param ten = 0.5n
.param vrel = 0.78
.include benches/rig.sp
.include benches/ic.sp
Vhold vhold_s 0 0.8
Rhold vhold_s vout 100
.csparam vsup={vdd}

.control
set num_threads=1
alter @ven[pwl] = [ 0 0 0.5e-9 0 0.6e-9 $&vsup 80e-9 $&vsup 80.1e-9 0 ]
save v(vout) v(en) v(xdut.run) v(xdut.ck) i(vavin) i(vavddc) i(vhold)
tran 20p 400n 0 200p
let hi = 0.9*vsup
let lo = 0.1*vsup
* the IP ran: RUN rose before EN fell
meas tran trun when v(xdut.run)=$&hi rise=1
* EN low: RUN stays high (the units hold their phases), CK stays low
meas tran rmin min v(xdut.run) from=79n to=400n
meas tran ckmax max v(xdut.ck) from=85n to=400n
let run_held = (trun lt 79n) and (rmin gt hi) and (ckmax lt lo)
echo "run_low_min_v = $&rmin"
echo "ck_max_v = $&ckmax"
echo "run_held = $&run_held"
meas tran iv avg i(vavin) from=200n to=400n
meas tran ic avg i(vavddc) from=200n to=400n
meas tran ih avg i(vhold) from=200n to=400n
meas tran vm avg v(vout) from=200n to=400n
let i_vin_ua = iv * 1e6
let i_vddc_ua = ic * 1e6
let i_enlow_ua = (iv + ic) * 1e6
let i_hold_ua = -ih * 1e6
let vout_mv = vm * 1e3
echo "i_vin_ua = $&i_vin_ua"
echo "i_vddc_ua = $&i_vddc_ua"
echo "i_enlow_ua = $&i_enlow_ua"
echo "i_hold_ua = $&i_hold_ua"
echo "vout_mv = $&vout_mv"
.endc
.end
