oro_tia transimpedance and input noise against frequency
.include spice/oro_tia.sp
.include bench/supplies.inc
.include bench/fixture.inc
.include bench/nodeset_top.inc
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 oro_tia

.option method=gear reltol=1e-4
.control
ac dec 20 10k 1g
let zt_ohm = abs(v(out))
wrdata zt.txt zt_ohm
meas ac zt_100k find zt_ohm at=100k
echo "zt_100k_ohm = $&zt_100k"
noise v(out) iin dec 20 10k 100meg 1
setplot noise1
let in_pa = inoise_spectrum*1e12
wrdata noise.txt in_pa
.endc
.end
