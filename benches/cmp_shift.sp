cmp_shift: the comparator's trip shift after a light-load trip
* The comparison that follows a trip after two or more "above"s (a
* light-load trip) must not fire a second unit while the first one's packet
* is on its way (spice/cmp.sp, "threshold shift"). Each run is one episode
* from the operating point: two comparisons 20 mV below the trip (firings:
* the history latches then start clear whatever the operating point held),
* four 20 mV above it ("above"s, as at light load), then comparison 7 at
* INN = vt and comparison 8 at INN = vx.
*   plain trip: the level of comparison 7 at which it turns "below" (vt
*     = vx; a bisection of 10 runs over -10 to +10 mV)
*   shifted trip: comparison 7 at 2 mV under the plain trip (a "below", a
*     light-load trip), comparison 8's level at which it turns "below"
*     (a bisection of 10 runs over 12 mV under to 2 mV over the plain trip)
*   shift_mv = plain trip - shifted trip
* Clock tree, comparator and loads as in benches/cmp_block.sp. INN's source
* is stiff (0.1 ohm onto the 456 pF): each level settles within 0.1 ns of
* its step, 1 ns before the CK edge that compares it.

.include spice/clktree.sp
.include spice/cmp.sp

* INN - 0.8 V: vb for comparisons 1 and 2, va for 3 to 6, vt for 7, vx for 8
.param vb=-20m va=20m vt=0 vx=0

* ---- supplies
Vdd vddr 0 {vdd}
Rdd vddr vddc 1
Cdd vddc 0 1n
Vld vldr 0 {vdd}
Rld vldr vld 1
Cld vld 0 1n

* ---- clock (CK's rises about 1.3 + 2k ns) and enable
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
Ven en 0 {vdd}

* ---- inputs: INN steps 1 ns after CK's second, sixth and seventh falls
Vref refs 0 0.8
Rref refs inp 500
Cref inp 0 2p
Vinn inns 0 PWL(0 {0.8+vb} 4.4n {0.8+vb} 4.5n {0.8+va} 12.4n {0.8+va}
+ 12.5n {0.8+vt} 14.4n {0.8+vt} 14.5n {0.8+vx})
Rinn inns inn 0.1
Cinn inn 0 456p

* ---- the block, and its loads as in benches/cmp_block.sp
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
Cw_trig trig 0 6f
Xil vld 0 trig 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 interleaver
Xinv below 0 0 vld vld belowb sky130_fd_sc_hd__inv_1

.csparam vh={vdd/2}

.control
set num_threads=1
save v(ck) v(below)
* each tran makes a new plot: the bisection's bounds and the trips are kept
* in variables (set), which every plot sees

* ---- plain trip: comparison 7 at vt = vx; BELOW read 0.9 ns after its CK
* ---- edge (decided within 0.6 ns at every corner, bench cmp_block)
set lo = -10e-3
set hi = 10e-3
let n = 0
while n < 10
  let mid = ($lo + $hi)/2
  set mid_s = "$&mid"
  alterparam vt = $mid_s
  alterparam vx = $mid_s
  reset
  tran 20p 14.4n 0 50p
  meas tran tc7 when v(ck)=$&vh rise=1 from=12.6n
  let tr7 = tc7 + 0.9n
  meas tran b7 find v(below) at=$&tr7
  if b7 > vh
    set lo = $mid_s
  else
    set hi = $mid_s
  end
  let n = n + 1
end
* the last "below" level and the first "above" level bracket the trip
let vplain = ($lo + $hi)/2
set vplain_s = "$&vplain"
let trip_mv = vplain*1000
echo "trip_mv = $&trip_mv"

* ---- shifted trip: comparison 7 at 2 mV under the plain trip, then
* ---- comparison 8 at vx
let vb7 = $vplain_s - 20e-3
let va7 = $vplain_s + 20e-3
let vt7 = $vplain_s - 2e-3
alterparam vb = $&vb7
alterparam va = $&va7
alterparam vt = $&vt7
let lo0 = $vplain_s - 12e-3
let hi0 = $vplain_s + 2e-3
set lo = "$&lo0"
set hi = "$&hi0"
set bad7 = 0
let n = 0
while n < 10
  let mid = ($lo + $hi)/2
  set mid_s = "$&mid"
  alterparam vx = $mid_s
  reset
  tran 20p 16.4n 0 50p
  meas tran tc7 when v(ck)=$&vh rise=1 from=12.6n
  meas tran tc8 when v(ck)=$&vh rise=1 from=14.6n
  let tr7 = tc7 + 0.9n
  let tr8 = tc8 + 0.9n
  meas tran b7 find v(below) at=$&tr7
  meas tran b8 find v(below) at=$&tr8
  if b7 < vh
    let nb = $bad7 + 1
    set bad7 = "$&nb"
  end
  if b8 > vh
    set lo = $mid_s
  else
    set hi = $mid_s
  end
  let n = n + 1
end
* a trip that did not read "below" is no light-load trip: the figure fails
if $bad7 > 0
  echo "cmp_shift: comparison 7 read above in $bad7 runs"
  quit 1
end
let shift_mv = ($vplain_s - ($lo + $hi)/2)*1000
echo "shift_mv = $&shift_mv"
.endc
.end
