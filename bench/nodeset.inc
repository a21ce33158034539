* OPERATING POINT GUESS
* The compensation loop's DC gain and the kit's HBT self-heating can send the first Newton steps
* astray at ff_hot, so the op starts from the typical levels of the main nodes. The
* mismatch samples need the loop's and the second stage's inner nodes too.
.nodeset v(in)=1.65 v(out)=1.65 v(xdut.vcm)=1.65 v(xdut.tail)=0.83 v(xdut.fa)=1.63 v(xdut.fb)=1.63
.nodeset v(xdut.ga)=1.0 v(xdut.gb)=1.0 v(xdut.n1)=0.95 v(xdut.xbias.vgr)=1.69
.nodeset v(xdut.xbias.vcp)=1.29 v(xdut.xbias.tail_r)=0.83 v(xdut.xbias.ts)=0.83 v(xdut.xbias.sv)=0.94 v(xdut.xloop.sa)=1.08 v(xdut.xloop.sb)=1.08
.nodeset v(xdut.xloop.fxa)=1.0 v(xdut.xloop.fxb)=1.0 v(xdut.xstage2.b2)=0.95 v(xdut.xstage2.c2)=1.15 v(xdut.vbn)=2.37 v(xdut.vbp)=1.69
