* dogtrot bench initial state: every unit in phase B at v0
* vrel: VOUT once RUN releases four units to phase A, a lift of
* 4 Cu (VIN - 2 v0) / (200 pF + 8 Cu), klift = 4 x 32 / 456
.param klift = 0.2807
.param v0 = {(vrel - klift*vdd)/(1 - 2*klift)}
.ic v(vout)={v0}
+ v(xdut.xu0.xcell.ct)={v0} v(xdut.xu0.xcell.cb)=0
+ v(xdut.xu1.xcell.ct)={v0} v(xdut.xu1.xcell.cb)=0
+ v(xdut.xu2.xcell.ct)={v0} v(xdut.xu2.xcell.cb)=0
+ v(xdut.xu3.xcell.ct)={v0} v(xdut.xu3.xcell.cb)=0
+ v(xdut.xu4.xcell.ct)={v0} v(xdut.xu4.xcell.cb)=0
+ v(xdut.xu5.xcell.ct)={v0} v(xdut.xu5.xcell.cb)=0
+ v(xdut.xu6.xcell.ct)={v0} v(xdut.xu6.xcell.cb)=0
+ v(xdut.xu7.xcell.ct)={v0} v(xdut.xu7.xcell.cb)=0
