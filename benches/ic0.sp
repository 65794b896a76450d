* dogtrot bench initial state from rest: VOUT and every flying cap at 0 V
.ic v(vout)=0
+ v(xdut.xu0.ct)=0 v(xdut.xu1.ct)=0 v(xdut.xu2.ct)=0 v(xdut.xu3.ct)=0
+ v(xdut.xu4.ct)=0 v(xdut.xu5.ct)=0 v(xdut.xu6.ct)=0 v(xdut.xu7.ct)=0
+ v(xdut.xu0.cb)=0 v(xdut.xu1.cb)=0 v(xdut.xu2.cb)=0 v(xdut.xu3.cb)=0
+ v(xdut.xu4.cb)=0 v(xdut.xu5.cb)=0 v(xdut.xu6.cb)=0 v(xdut.xu7.cb)=0
