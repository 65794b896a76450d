* Initial conditions for the whole-regulator benches that start near the
* operating point: VOUT and every flying cap at {v0}, every unit in phase B
* (CT at VOUT, CB at VSS), as start-up leaves them just before RUN rises.
* EN is low at the operating point, so the start-up latch, the interleaver
* and the clock gate are all in their reset states; the bench sets v0.
.ic v(vout)={v0}
+ v(xdut.xu0.xcell.ct)={v0} v(xdut.xu0.xcell.cb)=0
+ v(xdut.xu1.xcell.ct)={v0} v(xdut.xu1.xcell.cb)=0
+ v(xdut.xu2.xcell.ct)={v0} v(xdut.xu2.xcell.cb)=0
+ v(xdut.xu3.xcell.ct)={v0} v(xdut.xu3.xcell.cb)=0
+ v(xdut.xu4.xcell.ct)={v0} v(xdut.xu4.xcell.cb)=0
+ v(xdut.xu5.xcell.ct)={v0} v(xdut.xu5.xcell.cb)=0
+ v(xdut.xu6.xcell.ct)={v0} v(xdut.xu6.xcell.cb)=0
+ v(xdut.xu7.xcell.ct)={v0} v(xdut.xu7.xcell.cb)=0
