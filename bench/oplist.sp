oro_tia operating point listing for the stability bench
.include bench/supplies.inc
.include bench/fixture.inc

* ORO_TIA WITH TWO BREAKS
* Transimpedance loop: out_drv to out, probe vmain and imain.
* Compensation loop: the tail feed (oro_loop's tail) to tail, probe vloop and iloop. The servo
* senses the feed's side, so it stays closed and out of the loop being measured.
* tests/test_netlist.py holds these lines to spice/oro_tia.sp.
xpair in vcm fa fb tail 0 oro_pair
xloop fa fb ga gb n1 tail_drv 0 oro_loop
xstage2 n1 out_drv vbn vbp vdd 0 oro_stage2
xrf in out 0 oro_rf
xbias iref vcm tail_drv fa fb ga gb n1 vbn vbp vdd 0 oro_bias
xtrim tail trim4 trim3 trim2 trim1 trim0 dvdd vdd 0 oro_trim

vmain out_drv out dc 0 ac 1
imain 0 out_drv dc 0 ac 0
vloop tail_drv tail dc 0 ac 0
iloop 0 tail_drv dc 0 ac 0
.nodeset v(in)=1.65 v(out)=1.65 v(vcm)=1.65 v(tail)=0.83 v(fa)=1.63 v(fb)=1.63
.nodeset v(ga)=1.0 v(gb)=1.0 v(n1)=0.95 v(xbias.vgr)=1.69

* The stability bench's circuit at its nominal operating point, every node listed for
* bench/nodeset_guess.py, which writes bench/nodeset_stb.inc from it (make nodeset).
.option method=gear reltol=1e-4
.control
op
set width=300
print all > oplist.txt
let op_tail = v(tail)
echo "op_tail = $&op_tail"
.endc
.end
