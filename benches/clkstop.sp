dogtrot clkstop: CLK held low for 200 ns at 2 mA
* Runs on the schematic only: it reads S2's and S4's drain-junction currents
* inside each unit (device probes, which the extracted unit renumbers). Run it
* by hand as: signoff sim signoff/dogtrot.toml clkstop --corner ff_hot --schematic
.param ten = 0.5n
.param ibase = 2m
.param istep = 0
.param tstep = 1
.param vrel = 0.79
.include benches/rig.sp
.include benches/load.sp
.include benches/ic.sp

* the clock stopper: CLK to VSS through 1 ohm (against the rig's 50 ohm)
* from 101.6 to 301.6 ns, both inside CLK's low half (no cut edge); CLK's
* next rising edge is at 302.3 ns
Vstop  stopc 0 PWL(0 0 101.6n 0 101.61n 1 301.6n 1 301.61n 0)
Sstop  clk 0 stopc 0 swstop
.model swstop sw vt=0.5 ron=1 roff=1e12

.control
set num_threads=1
* 1. size the load segment at this corner from its replica (DR-7)
op
let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
alterparam lb = $&lb_new
reset
op
let iload = -i(vrb)
let iload_ma = iload * 1e3
let load_error_pct = abs(iload / v(p_ib) - 1) * 100
echo "iload_ma = $&iload_ma"
echo "load_error_pct = $&load_error_pct"

save v(vout) v(clk)
save v(xdut.xu0.cb) v(xdut.xu1.cb) v(xdut.xu2.cb) v(xdut.xu3.cb) v(xdut.xu4.cb) v(xdut.xu5.cb) v(xdut.xu6.cb) v(xdut.xu7.cb)
save @m.xdut.xu0.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu0.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
save @m.xdut.xu1.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu1.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
save @m.xdut.xu2.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu2.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
save @m.xdut.xu3.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu3.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
save @m.xdut.xu4.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu4.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
save @m.xdut.xu5.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu5.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
save @m.xdut.xu6.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu6.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
save @m.xdut.xu7.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xu7.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
* 2. 2 mA, the stop, and 200 ns after it; recovery from CLK's first rising
*    edge to VOUT back at 0.78 V
tran 20p 500n 0 200p
let ts = 101.6n
meas tran tret when v(clk)=0.9 rise=1 from=301.6n
meas tran vmin min v(vout) from=$&ts to=500n
meas tran trec when v(vout)=0.78 rise=1 from=$&tret
meas tran vpk max v(vout) from=$&tret to=500n
let vout_min_mv = vmin * 1e3
let recovery_ns = (trec - tret) * 1e9
let vout_peak_mv = vpk * 1e3
echo "vout_min_mv = $&vout_min_mv"
echo "recovery_ns = $&recovery_ns"
echo "vout_peak_mv = $&vout_peak_mv"
* bottom plates and S2's and S4's drain junctions (BSIM4 ibd, forward part),
* unit by unit: worst unit's peak and charge, all units' charge, time any
* unit carries more than 1 uA
let cbw = 1
let jpk = 0
let jq = 0
let jqall = 0
let jon = 0 * time
foreach k 0 1 2 3 4 5 6 7
  let cb = v(xdut.xu{$k}.cb)
  let ij = @m.xdut.xu{$k}.xcell.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xdut.xu{$k}.xcell.xs4.msky130_fd_pr__nfet_01v8[ibd]
  let ijf = ij * (ij gt 0)
  meas tran cbk min cb from=$&ts to=500n
  meas tran ipk max ijf from=$&ts to=500n
  meas tran iq integ ijf from=$&ts to=500n
  if cbk < cbw
    let cbw = cbk
  end
  if ipk > jpk
    let jpk = ipk
  end
  if iq > jq
    let jq = iq
  end
  let jqall = jqall + iq
  let jon = jon + (ijf gt 1e-6)
end
let jonw = (jon gt 0.5) * (time gt ts)
meas tran jt integ jonw from=$&ts to=500n
let cb_min_mv = cbw * 1e3
let jct_peak_ua = jpk * 1e6
let jct_q_pc = jq * 1e12
let jct_q_all_pc = jqall * 1e12
let jct_t_ns = jt * 1e9
echo "cb_min_mv = $&cb_min_mv"
echo "jct_peak_ua = $&jct_peak_ua"
echo "jct_q_pc = $&jct_q_pc"
echo "jct_q_all_pc = $&jct_q_all_pc"
echo "jct_t_ns = $&jct_t_ns"
.endc
.end
