oro_tia supply current
.include spice/oro_tia.sp
.include bench/supplies.inc
.include bench/fixture.inc
.include bench/nodeset_top.inc
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 oro_tia

.option method=gear reltol=1e-4
.control
tran 2n 2u
meas tran ivdd avg i(vsup) from=1u to=2u
meas tran idvdd avg i(vdsup) from=1u to=2u
let idd_ma = -(ivdd + idvdd)*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
