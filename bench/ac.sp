oro_tia transimpedance and bandwidth
.include spice/oro_tia.sp
.include bench/supplies.inc
.include bench/fixture.inc
.include bench/nodeset_top.inc
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 oro_tia

* FEEDBACK RESISTOR ALONE, SAME CORNER AND BIAS
vrfa rfa 0 dc 1.6 ac 1
vrfb rfb 0 dc 1.6
xrfalone rfa rfb 0 oro_rf

.option method=gear reltol=1e-4
.control
ac dec 50 10k 1g
let zt = abs(v(out))
meas ac zt_100k find zt at=100k
let rf_alone = 1/real(-i(vrfa))
meas ac rf_ohm find rf_alone at=100k
let zt_3db = zt_100k/sqrt(2)
meas ac bw_hz when zt=zt_3db fall=1
let zt_ohm = zt_100k
let zt_rf_error_pct = 100*abs(zt_100k - rf_ohm)/rf_ohm
let bw_mhz = bw_hz/1e6
echo "zt_ohm = $&zt_ohm"
echo "rf_ohm = $&rf_ohm"
echo "zt_rf_error_pct = $&zt_rf_error_pct"
echo "bw_mhz = $&bw_mhz"
.endc
.end
