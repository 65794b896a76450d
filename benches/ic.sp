* dogtrot bench initial state: every unit in phase B at v0
* vrel: VOUT once RUN releases four units to phase A, a lift of
* 4 Cu (VIN - 2 v0) / (200 pF + 8 Cu), klift = 4 x 32 / 456
.param klift = 0.2807
.param v0 = {(vrel - klift*vdd)/(1 - 2*klift)}
.ic v(vout)={v0}
+ v(xdut.xu0.ct)={v0} v(xdut.xu0.cb)=0
+ v(xdut.xu1.ct)={v0} v(xdut.xu1.cb)=0
+ v(xdut.xu2.ct)={v0} v(xdut.xu2.cb)=0
+ v(xdut.xu3.ct)={v0} v(xdut.xu3.cb)=0
+ v(xdut.xu4.ct)={v0} v(xdut.xu4.cb)=0
+ v(xdut.xu5.ct)={v0} v(xdut.xu5.cb)=0
+ v(xdut.xu6.ct)={v0} v(xdut.xu6.cb)=0
+ v(xdut.xu7.ct)={v0} v(xdut.xu7.cb)=0
