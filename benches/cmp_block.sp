cmp_block: comparator and clock tree

.include spice/clktree.sp
.include spice/cmp.sp

* INN - 0.8 V starts at vpre, moves to vst between tpre and tpre + 1 ns,
* then goes from vst to ven between tr0 and tr0 + tramp;
* EN starts toggling at ten (1 s: never, in runs 1 to 4)
.param vst=-40m ven=40m tr0=9n tramp=128n ten=1 vpre=-40m tpre=1n

* ---- supplies
Vdd vddr 0 {vdd}
Rdd vddr vddc 1
Cdd vddc 0 1n
Vld vldr 0 {vdd}
Rld vldr vld 1
Cld vld 0 1n

* ---- clock and enable (EN edges at phases 0, 0.37, 0.71, 0.13, 0.9, 0.55,
* ---- 0.33, 0.77 of the 2 ns period after ten)
Vclk clks 0 PULSE(0 {vdd} 1n 100p 100p 900p 2n)
Rclk clks clk 50
Ven ens 0 PWL(0 {vdd} {ten} {vdd} {ten+0.1n} 0
+ {ten+13.37n} 0 {ten+13.47n} {vdd}
+ {ten+25.71n} {vdd} {ten+28.71n} 0
+ {ten+40.13n} 0 {ten+43.13n} {vdd}
+ {ten+54.9n} {vdd} {ten+55.0n} 0
+ {ten+65.55n} 0 {ten+85.55n} {vdd}
+ {ten+94.33n} {vdd} {ten+114.33n} 0
+ {ten+122.77n} 0 {ten+122.87n} {vdd})
Ren ens en 50

* ---- inputs
Vref refs 0 0.8
Rref refs inp 500
Cref inp 0 2p
Vinn inns 0 PWL(0 {0.8+vpre} {tpre} {0.8+vpre} {tpre+1n} {0.8+vst} {tr0} {0.8+vst}
+ {tr0+tramp} {0.8+ven})
Rinn inns inn 1
Cinn inn 0 456p

* ---- the block
Xct vddc 0 clk en ck clktree
Xc vddc 0 inp inn ck trig below cmp
* the trip shift's history latch starts clear (AA low: no two "above"s
* yet), so that a ramp rising through a run of "below"s meets the plain
* trip in every run and sample: its state at the operating point is
* otherwise either (spice/cmp.sp, "threshold shift")
.ic v(xc.aa)=0

* ---- real loads: the interleaver as built (the routed block, its 22 flop
* clock pins and its TRIG route) behind the floorplan's 6 fF of route, held
* in reset (RUN low: its PH stay put, its clock pins load TRIG all the same);
* one inverter on BELOW
Cw_trig trig 0 6f
Xil vld 0 trig 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 interleaver
Xinv below 0 0 vld vld belowb sky130_fd_sc_hd__inv_1

.csparam vh={vdd/2}
.csparam vlo={0.1*vdd}
.csparam vhi={0.9*vdd}
.csparam vsup={vdd}

.control
set num_threads=1
save v(ck) v(trig) v(below) v(inp) v(inn) v(en) i(vdd)
let tper = 2e-9
let wfull = 0.4e-9

* ================= run 1: trip point (coarse, then fine) ===================
* the coarse ramp stops at its first "above" after 10 ns (BELOW falling with
* INN past its 10 ns value: a condition on nodes, so that no time breakpoint
* enters the run), the only edge it measures; should BELOW be low already at
* 10 ns, it runs whole. The fine ramp starts at the trip with no settled
* "below" (BELOW may be low at 10 ns), and runs whole
let vin10 = 0.8 - 40m + 80m/128
stop when v(inn) > $&vin10 when v(below) < $&vh
tran 50p 140n
delete all
* Its first comparisons are 40 mV below (INN settled at 2 ns): CK to TRIG at
* that large overdrive (the earliest decision, against 1 mV in run 2: their
* difference is TRIG's edge spread, flow/constraint.sdc's uncertainty) and
* TRIG's low time between two such pulses (the shortest: its fall is set by
* CK falling, its next rise by the earliest decision; the flow's minimum
* pulse width check)
meas tran tckl when v(ck)=$&vh rise=1 from=4n > /dev/null
meas tran ttrl when v(trig)=$&vh rise=1 from=$&tckl > /dev/null
meas tran tfll when v(trig)=$&vh fall=1 from=$&ttrl > /dev/null
meas tran ttrl2 when v(trig)=$&vh rise=1 from=$&tfll > /dev/null
let trig_delay_40mv_ns = (ttrl - tckl)*1e9
let trig_low_ns = (ttrl2 - tfll)*1e9
let trig_high_40mv_ns = (tfll - ttrl)*1e9
echo "trig_delay_40mv_ns = $&trig_delay_40mv_ns"
echo "trig_high_40mv_ns = $&trig_high_40mv_ns"
echo "trig_low_ns = $&trig_low_ns"
let tfl = -1
meas tran tfl when v(below)=$&vh fall=1 from=10n > /dev/null
let nt = length(time)
if (tfl < 0) & (time[nt-1] < 140n - 1p)
  tran 50p 140n
  meas tran tfl when v(below)=$&vh fall=1 from=10n > /dev/null
end
if tfl < 0
  echo "cmp_block: no flip in the coarse ramp"
  quit 1
end
meas tran tck0 when v(ck)=$&vh rise=1 from=10n > /dev/null
let kf = floor((tfl - tck0)/tper)
let tckf = tck0 + kf*tper
let dd = v(inn) - 0.8
meas tran vc find dd at=$&tckf > /dev/null
let vs = vc - 1.5e-3
let ve = vc + 0.5e-3
alterparam vpre = $&vs
alterparam vst = $&vs
alterparam ven = $&ve
reset
tran 50p 140n
let tff = -1
meas tran tff when v(below)=$&vh fall=1 from=10n > /dev/null
if tff < 0
  echo "cmp_block: no flip in the fine ramp"
  quit 1
end
meas tran tck1 when v(ck)=$&vh rise=1 from=10n > /dev/null
let kf1 = floor((tff - tck1)/tper)
let tckf1 = tck1 + kf1*tper
let dd = v(inn) - 0.8
meas tran vtrip find dd at=$&tckf1 > /dev/null
let trip_mv = vtrip*1000
echo "trip_mv = $&trip_mv"
* keep across runs (each tran opens a new plot; vectors stay in the old one)
set vtrip_s = "$&vtrip"

* ================= run 2: 1 mV below the trip, TRIG every cycle ============
let vb = $vtrip_s - 1e-3
set vb_s = "$&vb"
alterparam vpre = $&vb
alterparam vst = $&vb
alterparam ven = $&vb
reset
tran 50p 230n
let dmax = 0
let dsum = 0
let nd = 0
let nmiss = 0
let k = 1
while k <= 100
  let tck = -1
  meas tran tck when v(ck)=$&vh rise=$&k from=20n > /dev/null
  let ttr = -1
  meas tran ttr when v(trig)=$&vh rise=1 from=$&tck > /dev/null
  let dly = ttr - tck
  if ttr < 0
    let nmiss = nmiss + 1
  else
    if dly > 1.5e-9
      let nmiss = nmiss + 1
    else
      let dsum = dsum + dly
      let nd = nd + 1
      if dly > dmax
        let dmax = dly
      end
    end
  end
  let k = k + 1
end
let trig_delay_ns = dmax*1e9
let trig_delay_mean_ns = dsum/nd*1e9
echo "trig_delay_ns = $&trig_delay_ns"
echo "trig_delay_mean_ns = $&trig_delay_mean_ns"
echo "trig_missing = $&nmiss"
* TRIG pulse widths over the run
let sig = v(trig)
let ta = 9e-9
let tb = 229e-9
let win = (time gt ta) * (time lt tb)
let h5 = (sig gt vh) * win
let n = length(h5)
* rises inside the window only (a pulse already high at ta is not counted)
let d5 = (h5[1,n-1] - h5[0,n-2]) * win[0,n-2]
let n50 = mean(d5 gt 0)*(n-1)
let np = 0
let wmin = 1
let nnar = 0
let k = 1
while k <= n50
  let tr = -1
  meas tran tr when sig=$&vh rise=$&k from=$&ta to=$&tb > /dev/null
  let tf = -1
  meas tran tf when sig=$&vh fall=1 from=$&tr > /dev/null
  if tf > 0
    let w = tf - tr
    if w < wmin
      let wmin = w
    end
    if w < wfull
      let nnar = nnar + 1
    end
  end
  let np = np + 1
  let k = k + 1
end
set wmin2_s = "$&wmin"
let trig_width_below_ns = wmin*1e9
echo "trig_width_below_ns = $&trig_width_below_ns"
let trig_pulses_below = np
echo "trig_pulses_below = $&trig_pulses_below"
* kickback: ripple of the INP pin over the last five cycles
meas tran inpmax max v(inp) from=219n to=229n > /dev/null
meas tran inpmin min v(inp) from=219n to=229n > /dev/null
let kick_mvpp = (inpmax - inpmin)*1000
echo "kick_mvpp = $&kick_mvpp"
* power from VDDC with TRIG every cycle, 100 cycles
meas tran ifire avg i(vdd) from=20n to=220n > /dev/null
let ctrl_power_fire_mw = -ifire*vsup*1000
echo "ctrl_power_fire_mw = $&ctrl_power_fire_mw"

* ================= run 3: four below, then 1 mV above the trip =============
let va = $vtrip_s + 1e-3
set va_s = "$&va"
alterparam vpre = $vb_s
alterparam vst = $vb_s
alterparam ven = $va_s
alterparam tr0 = 8n
alterparam tramp = 0.1n
reset
tran 50p 230n
let tckab = -1
meas tran tckab when v(ck)=$&vh rise=1 from=8.5n > /dev/null
let tbf = -1
meas tran tbf when v(below)=$&vh fall=1 from=$&tckab > /dev/null
if tbf < 0
  echo "cmp_block: BELOW did not fall on the first comparison above"
  quit 1
end
let above_delay_ns = (tbf - tckab)*1e9
echo "above_delay_ns = $&above_delay_ns"
let sig = v(trig)
let win = time gt tckab
let hi = (sig gt vlo) * win
let n = length(hi)
let dh = (hi[1,n-1] - hi[0,n-2]) * win[0,n-2]
let above_trig_count = mean(dh gt 0)*(n-1)
echo "above_trig_count = $&above_trig_count"
meas tran iidle avg i(vdd) from=20n to=220n > /dev/null
let ctrl_power_mw = -iidle*vsup*1000
echo "ctrl_power_mw = $&ctrl_power_mw"

* ================= run 4: tie, INN within 10 uV of the trip ================
let vs = $vtrip_s - 40e-6
let ve = $vtrip_s + 40e-6
alterparam vpre = $vb_s
alterparam tpre = 4n
alterparam vst = $&vs
alterparam ven = $&ve
alterparam tr0 = 9n
alterparam tramp = 160n
reset
tran 50p 175n
let sig = v(trig)
let ta = 9e-9
let tb = 173e-9
meas tran tcka when v(ck)=$&vh rise=1 from=$&ta > /dev/null
let tdmax = 0
let win = (time gt ta) * (time lt tb)
let h5 = (sig gt vh) * win
let n = length(h5)
* rises inside the window only (a pulse already high at ta is not counted)
let d5 = (h5[1,n-1] - h5[0,n-2]) * win[0,n-2]
let n50 = mean(d5 gt 0)*(n-1)
let np = 0
let wmin = 1
let nnar = 0
let k = 1
while k <= n50
  let tr = -1
  meas tran tr when sig=$&vh rise=$&k from=$&ta to=$&tb > /dev/null
  let kc = floor((tr - tcka)/tper)
  let dl = tr - (tcka + kc*tper)
  if dl > tdmax
    let tdmax = dl
  end
  let tf = -1
  meas tran tf when sig=$&vh fall=1 from=$&tr > /dev/null
  if tf > 0
    let w = tf - tr
    if w < wmin
      let wmin = w
    end
    if w < wfull
      let nnar = nnar + 1
    end
  end
  let np = np + 1
  let k = k + 1
end
let win = (time gt ta) * (time lt tb)
let lo = (sig gt vlo) * win
let hi = (sig gt vhi) * win
let n = length(lo)
let dl = (lo[1,n-1] - lo[0,n-2]) * win[0,n-2]
let dh = (hi[1,n-1] - hi[0,n-2]) * win[0,n-2]
let namp = mean(dl gt 0)*(n-1) - mean(dh gt 0)*(n-1)
let tie_trig_count = np
let tie_width_min_ns = wmin*1e9
let runt_count = nnar + namp
echo "tie_trig_count = $&tie_trig_count"
echo "tie_width_min_ns = $&tie_width_min_ns"
let tie_delay_max_ns = tdmax*1e9
echo "tie_delay_max_ns = $&tie_delay_max_ns"
echo "runt_count = $&runt_count"
let wall = $wmin2_s
if wmin < wall
  let wall = wmin
end
let trig_width_ns = wall*1e9
echo "trig_width_ns = $&trig_width_ns"

* ================= run 5: EN gating =========================================
alterparam vpre = $va_s
alterparam vst = $va_s
alterparam ven = $va_s
alterparam ten = 10n
reset
tran 50p 140n
let sig = v(ck)
let ta = 9e-9
let tb = 139e-9
let win = (time gt ta) * (time lt tb)
let h5 = (sig gt vh) * win
let n = length(h5)
* rises inside the window only (a pulse already high at ta is not counted)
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
let win = (time gt ta) * (time lt tb)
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
* CK while EN has been low for more than two periods (EN low windows)
meas tran c1 max v(ck) from=14.1n to=23.37n > /dev/null
meas tran c2 max v(ck) from=42.71n to=50.13n > /dev/null
meas tran c3 max v(ck) from=69.0n to=75.55n > /dev/null
meas tran c4 max v(ck) from=128.33n to=132.77n > /dev/null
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
