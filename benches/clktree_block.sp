clktree_block: the clock tree alone into the comparator, EN gating CK
.include spice/clktree.sp
.include spice/cmp.sp

* ---- supplies: VDDC from {vdd} behind 1 ohm onto 1 nF
Vdd vddr 0 {vdd}
Rdd vddr vddc 1
Cdd vddc 0 1n

* ---- CLK: 500 MHz, 100 ps edges, behind 50 ohm
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
* ---- EN behind 50 ohm: high, then edges at phases 0, 0.37, 0.71, 0.13,
* ---- 0.9, 0.55, 0.33, 0.77 of the 2 ns period after 10 ns, with 0.1, 3
* ---- and 20 ns edges (as cmp_block's run 5)
.param ten=10n
Ven ens 0 PWL(0 {vdd} {ten} {vdd} {ten+0.1n} 0
+ {ten+13.37n} 0 {ten+13.47n} {vdd}
+ {ten+25.71n} {vdd} {ten+28.71n} 0
+ {ten+40.13n} 0 {ten+43.13n} {vdd}
+ {ten+54.9n} {vdd} {ten+55.0n} 0
+ {ten+65.55n} 0 {ten+85.55n} {vdd}
+ {ten+94.33n} {vdd} {ten+114.33n} 0
+ {ten+122.77n} 0 {ten+122.87n} {vdd})
Ren ens en 50

* ---- the next stage: the comparator, INN 1 mV below VREF (a TRIG every CK)
Vref refs 0 0.8
Rref refs inp 500
Cref inp 0 2p
Vinn inns 0 0.799
Rinn inns inn 1
Cinn inn 0 456p

Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
* the comparator's own loads: a kit inverter on each output and TRIG's 6 fF
* of route to the interleaver
Cw_trig trig 0 6f
Xit trig 0 0 vddc vddc trigb sky130_fd_sc_hd__inv_1
Xib below 0 0 vddc vddc belowb sky130_fd_sc_hd__inv_1

.csparam vh={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}

.control
set num_threads=1
save v(ck) v(en) v(clk)
let wfull = 0.4e-9
tran 10p 140n
* CK's edges with EN high (before 10 ns): 10-90% of VDDC, the second pulse
meas tran tr1 when v(ck)=$&vlo rise=2
meas tran tr2 when v(ck)=$&vhi rise=2
meas tran tf1 when v(ck)=$&vhi fall=2
meas tran tf2 when v(ck)=$&vlo fall=2
let ck_rise_ps = 1e12*(tr2 - tr1)
let ck_fall_ps = 1e12*(tf2 - tf1)
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
* CLK to CK (50% each): CLK's third rise and fall to CK's next, and CK's
* high time (a CK that falls later than it rises shortens the comparator's
* precharge)
meas tran tc when v(clk)=$&vh rise=3
meas tran tk when v(ck)=$&vh rise=1 from=tc
meas tran tcf when v(clk)=$&vh fall=1 from=tc
meas tran tkf when v(ck)=$&vh fall=1 from=tk
let clk_to_ck_ps = 1e12*(tk - tc)
let clk_to_ck_fall_ps = 1e12*(tkf - tcf)
let ck_high_ps = 1e12*(tkf - tk)
echo "clk_to_ck_ps = $&clk_to_ck_ps"
echo "clk_to_ck_fall_ps = $&clk_to_ck_fall_ps"
echo "ck_high_ps = $&ck_high_ps"
* runts while EN toggles: a CK pulse narrower than 400 ps, or one that
* passes 10% and not 90% of VDDC (cmp_block's count)
let sig = v(ck)
let ta = 9e-9
let tb = 139e-9
let win = (time gt ta) * (time lt tb)
let h5 = (sig gt vh) * win
let n = length(h5)
let d5 = (h5[1,n-1] - h5[0,n-2]) * win[0,n-2]
let n50 = mean(d5 gt 0)*(n-1)
let np = 0
let nnar = 0
let k = 1
while k <= n50
  let tr = -1
  meas tran tr when sig=$&vh rise=$&k from=$&ta to=$&tb > /dev/null
  let tf = -1
  meas tran tf when sig=$&vh fall=1 from=$&tr > /dev/null
  if tf > 0
    let w = tf - tr
    if w < wfull
      let nnar = nnar + 1
    end
  end
  let np = np + 1
  let k = k + 1
end
let lo = (sig gt vlo) * win
let hi = (sig gt vhi) * win
let n = length(lo)
let dl = (lo[1,n-1] - lo[0,n-2]) * win[0,n-2]
let dh = (hi[1,n-1] - hi[0,n-2]) * win[0,n-2]
let namp = mean(dl gt 0)*(n-1) - mean(dh gt 0)*(n-1)
let ck_pulses = np
let ck_runts = nnar + namp
echo "ck_pulses = $&ck_pulses"
echo "ck_runts = $&ck_runts"
* CK while EN has been low for more than two periods
meas tran c1 max v(ck) from=14.1n to=23.37n
meas tran c2 max v(ck) from=42.71n to=50.13n
meas tran c3 max v(ck) from=69.0n to=75.55n
meas tran c4 max v(ck) from=128.33n to=132.77n
let cm = c1
if c2 > cm
  let cm = c2
end
if c3 > cm
  let cm = c3
end
if c4 > cm
  let cm = c4
end
let ck_off_max_v = cm
echo "ck_off_max_v = $&ck_off_max_v"
.endc
.end
