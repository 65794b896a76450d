* dogtrot bench load: switched res_generic_po segments
* lengths from the nominal sheet resistance; the bench re-sizes them at the
* corner from the replicas below
.param lb = {0.8/max(ibase,1e-6)*1.9/48.2}
.param ls = {0.8/max(istep,1e-6)*1.9/48.2}

* always-on segment: 0 V source reads its current
Vilb  vout lb_t 0
XRb   lb_t lb_m sky130_fd_pr__res_generic_po w=2 l={lb}
XMb   lb_m gon 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=25.8 ps=32.25
* switched segment
Vils  vout ls_t 0
XRs   ls_t ls_m sky130_fd_pr__res_generic_po w=2 l={ls}
XMs   ls_m gstep 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=25.8 ps=32.25
Vgon  gon 0 {vdd}
Vgst  gstep_s 0 pulse(0 {vdd} {tstep} 100p 100p 1 2)
Rgst  gstep_s gstep 50

* replicas at exactly 0.80 V, for sizing and for the printed load current
Vrb   rb_t 0 0.8
XRrb  rb_t rb_m sky130_fd_pr__res_generic_po w=2 l={lb}
XMrb  rb_m gon 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=25.8 ps=32.25
Vrs   rs_t 0 0.8
XRrs  rs_t rs_m sky130_fd_pr__res_generic_po w=2 l={ls}
XMrs  rs_m gon 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=25.8 ps=32.25

* the named currents and the lengths, read back as node voltages in .control
Vp_ib p_ib 0 {ibase}
Vp_is p_is 0 {istep}
Vp_lb p_lb 0 {lb}
Vp_ls p_ls 0 {ls}

* sizing at the corner (DR-7), after an op: a segment of length len whose
* replica draws irep at 0.80 V, its switch dropping vsw, draws inom with
*   len (0.8/inom - vsw/irep) / ((0.8 - vsw)/irep)
* (the switch's resistance vsw/irep kept, the resistor's scaled with its
* length); in a deck: let lb_new = lsized(v(p_lb), v(p_ib), v(rb_m), -i(vrb))
.control
define lsized(len, inom, vsw, irep) len * (0.8/inom - vsw/irep) / ((0.8 - vsw)/irep)
.endc
