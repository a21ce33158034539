oro_tia loop stability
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
* Every node's guess from the nominal operating point: the hot mismatch samples need it
* (doc/notes/hot-mismatch-op.md). Written by bench/nodeset_guess.py (make nodeset).
.include bench/nodeset_stb.inc

.option method=gear reltol=1e-4
.control
alter iin ac = 0

* TRANSIMPEDANCE LOOP
ac dec 40 10k 10g
let vx1 = v(out_drv)
let iv1 = i(vmain)
alter vmain ac = 0
alter imain ac = 1
ac dec 40 10k 10g
let tmain = -1/(1-1/(2*(ac1.iv1*v(out_drv) - ac1.vx1*i(vmain)) + ac1.vx1 + i(vmain)))
let tmag = abs(tmain)
let tph = 180/pi*cph(tmain)
wrdata mainloop.txt tmag tph
meas ac f_cross when tmag=1 fall=1
meas ac ph_cross find tph at=f_cross
let pm_deg = 180 + ph_cross
echo "pm_deg = $&pm_deg"
let f_cross_mhz = f_cross/1e6
echo "f_cross_mhz = $&f_cross_mhz"

* COMPENSATION LOOP, 1 KHZ TO 10 GHZ WITH THE SERVO CLOSED
* Phase in the negative-feedback convention: positive feedback in phase reads -180 deg.
alter imain ac = 0
alter vloop ac = 1
ac dec 40 1k 10g
let vy1 = v(tail_drv)
let jy1 = i(vloop)
alter vloop ac = 0
alter iloop ac = 1
ac dec 40 1k 10g
let tloop = -1/(1-1/(2*(ac3.jy1*v(tail_drv) - ac3.vy1*i(vloop)) + ac3.vy1 + i(vloop)))
let lmag = abs(tloop)
let lph = 180/pi*cph(tloop)
meas ac cm_loop_peak max lmag
meas ac loop_400m_mag find lmag at=400e6
meas ac loop_400m_deg find lph at=400e6
let loop_400m_lag_deg = -180 - loop_400m_deg
echo "loop_400m_lag_deg = $&loop_400m_lag_deg"
wrdata loopgain.txt lmag lph
.endc
.end
