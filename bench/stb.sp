oro_tia loop stability
.include bench/supplies.inc
.include bench/fixture.inc

* OWN WIRING OF THE LEAVES, AS IN SPICE/ORO_TIA.SP, WITH TWO BREAKS
* transimpedance loop: out_drv to out, Tian probe vmain and imain
* compensation loop: ga_drv (re-fold cascode) to ga_d (F_a diode), probe vcm_loop and icm_loop
xpair in vcm fa fb tail 0 oro_pair
xloop fa_d fb_d ga gb ha ga_d gb_d n1 tail fbias_a fbias_b 0 oro_loop
xstage2 n1 out_drv vbn vbp vdd 0 oro_stage2
xrf in out 0 oro_rf
xbias iref vcm tail fa fb ga gb ha fa_d fb_d ga_drv gb_d n1 fbias_a fbias_b vbn vbp vdd 0 oro_bias
xtrim tail trim4 trim3 trim2 trim1 trim0 dvdd vdd 0 oro_trim
cload_drv out_drv 0 0

vmain out_drv out dc 0 ac 1
imain 0 out_drv dc 0 ac 0
vloop ga_drv ga_d dc 0 ac 0
iloop 0 ga_drv dc 0 ac 0

.option method=gear reltol=1e-4
.control
alter iin ac = 0

* main loop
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

* compensation loop
alter imain ac = 0
alter vloop ac = 1
ac dec 40 100k 10g
let vy1 = v(ga_drv)
let jy1 = i(vloop)
alter vloop ac = 0
alter iloop ac = 1
ac dec 40 100k 10g
let tloop = -1/(1-1/(2*(ac3.jy1*v(ga_drv) - ac3.vy1*i(vloop)) + ac3.vy1 + i(vloop)))
let lmag = abs(tloop)
meas ac cm_loop_peak max lmag
meas ac f_peak when lmag=cm_loop_peak
let lph = 180/pi*cph(tloop)
meas ac loop_400m_mag find lmag at=400e6
meas ac loop_400m_deg find lph at=400e6
wrdata loopgain.txt lmag lph
.endc
.end
