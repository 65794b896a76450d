dogtrot il_block: interleaver, TRIG to PH
.include spice/gdrv.sp

* VDDC and VIN from {vdd} behind 1 ohm onto 1 nF
Vdc  vdcs 0 {vdd}
Rdc  vdcs vddc 1
Cdc  vddc 0 1n
Vvin vins 0 {vdd}
Rvin vins vin 1
Cvin vin 0 1n
* VOUT for the drivers' G3 stage
Vvo  vout 0 0.8

* TRIG: 1 ns pulses every 2 ns from the rail through a kit inv_2 into the
* comparator's own TRIG driver (spice/cmp.sp: 8 um PMOS, 2 um NMOS), then
* the floorplan's 6 fF of route to the block (its own route is in the routed
* netlist); RUN high at 10 ns
Vtr  trs 0 PULSE({vdd} 0 1n 100p 100p 0.9n 2n)
XTB  trs 0 0 vddc vddc tqb sky130_fd_sc_hd__inv_2
XMTP trig tqb vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMTN trig tqb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ctw  trig 0 6f
Vrn  rns 0 PWL(0 0 10n 0 10.1n {vdd})
XRB  rns 0 0 vddc vddc runb sky130_fd_sc_hd__inv_2
XRB2 runb 0 0 vddc vddc run sky130_fd_sc_hd__inv_2

XIL vddc 0 trig run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 interleaver
* each PH into its unit's driver, the floorplan's 26 fF of route (260 um
* to the farthest driver)
XD0 vin vout 0 ph0 run g10 g20 g30 g40 gdrv
XD1 vin vout 0 ph1 run g11 g21 g31 g41 gdrv
XD2 vin vout 0 ph2 run g12 g22 g32 g42 gdrv
XD3 vin vout 0 ph3 run g13 g23 g33 g43 gdrv
XD4 vin vout 0 ph4 run g14 g24 g34 g44 gdrv
XD5 vin vout 0 ph5 run g15 g25 g35 g45 gdrv
XD6 vin vout 0 ph6 run g16 g26 g36 g46 gdrv
XD7 vin vout 0 ph7 run g17 g27 g37 g47 gdrv
Cw0 ph0 0 26f
Cw1 ph1 0 26f
Cw2 ph2 0 26f
Cw3 ph3 0 26f
Cw4 ph4 0 26f
Cw5 ph5 0 26f
Cw6 ph6 0 26f
Cw7 ph7 0 26f

.csparam vdds={vdd}
.control
set num_threads=1
save v(trig) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
tran 10p 64n 0 20p
* triggers from 31 ns on: 16 of them, two toggles of each unit. The ring's
* first toggle is at 15 ns (RUN at 10 ns, two synchroniser edges), but from
* reset an odd unit's PH stays low through its stage's first toggle (15 to
* 29 ns) and moves from its second on; from 31 ns every trigger moves one PH.
* A trigger whose PH edge is missing voids the run (failed measure)
let h = vdds/2
let dmax = 0
let dsum = 0
let n = 0
let k = 0
repeat 16
  let tt0 = 30.5n + k*2n
  meas tran ttr when v(trig)=$&h rise=1 td=$&tt0
  let u = k - 8*floor(k/8)
  if u = 0
    meas tran tp when v(ph0)=$&h cross=1 td=$&ttr
  end
  if u = 1
    meas tran tp when v(ph1)=$&h cross=1 td=$&ttr
  end
  if u = 2
    meas tran tp when v(ph2)=$&h cross=1 td=$&ttr
  end
  if u = 3
    meas tran tp when v(ph3)=$&h cross=1 td=$&ttr
  end
  if u = 4
    meas tran tp when v(ph4)=$&h cross=1 td=$&ttr
  end
  if u = 5
    meas tran tp when v(ph5)=$&h cross=1 td=$&ttr
  end
  if u = 6
    meas tran tp when v(ph6)=$&h cross=1 td=$&ttr
  end
  if u = 7
    meas tran tp when v(ph7)=$&h cross=1 td=$&ttr
  end
  let d = tp - ttr
  let dsum = dsum + d
  if d > dmax
    let dmax = d
  end
  let k = k + 1
end
let trig_to_ph_ns = dmax*1e9
let trig_to_ph_mean_ns = dsum/16*1e9
echo "trig_to_ph_ns = $&trig_to_ph_ns"
echo "trig_to_ph_mean_ns = $&trig_to_ph_mean_ns"
.endc
.end
