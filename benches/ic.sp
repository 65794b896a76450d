* dogtrot bench initial state: VOUT and every unit's flying cap in phase B at
* vrel. The interleaver holds every unit in phase B from reset and releases
* them one a trigger, so the release lifts VOUT by no more than one packet
* (docs/design.md, "Interleaver").
.param v0 = {vrel}
.ic v(vout)={v0}
+ v(xdut.xu0.ct)={v0} v(xdut.xu0.cb)=0
+ v(xdut.xu1.ct)={v0} v(xdut.xu1.cb)=0
+ v(xdut.xu2.ct)={v0} v(xdut.xu2.cb)=0
+ v(xdut.xu3.ct)={v0} v(xdut.xu3.cb)=0
+ v(xdut.xu4.ct)={v0} v(xdut.xu4.cb)=0
+ v(xdut.xu5.ct)={v0} v(xdut.xu5.cb)=0
+ v(xdut.xu6.ct)={v0} v(xdut.xu6.cb)=0
+ v(xdut.xu7.ct)={v0} v(xdut.xu7.cb)=0
