* OPERATING POINT GUESS
* The compensation loop's DC gain and the kit's HBT self-heating can send the first Newton steps
* astray at ff_hot, so the op starts from the typical levels of the main nodes. Only the
* start-up bench uses this short guess, which its .ic lines mirror; the other benches include the
* full guess of bench/nodeset_top.inc (doc/notes/hot-mismatch-op.md).
.nodeset v(in)=1.65 v(out)=1.65 v(xdut.vcm)=1.65 v(xdut.tail)=0.83 v(xdut.fa)=1.63 v(xdut.fb)=1.63
.nodeset v(xdut.ga)=1.0 v(xdut.gb)=1.0 v(xdut.n1)=0.95 v(xdut.xbias.vgr)=1.69
