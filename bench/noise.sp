oro_tia input-referred noise
.include spice/oro_tia.sp
.include bench/supplies.inc
.include bench/fixture.inc
.include bench/nodeset_top.inc
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 oro_tia

.option method=gear reltol=1e-4
.control
noise v(out) iin lin 1 100k 100k 1
setplot noise1
let in_pa = inoise_spectrum*1e12
echo "in_pa = $&in_pa"
print all > contributors.txt
.endc
.end
