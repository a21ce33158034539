oro_tia operating point listing for the two-tone benches
.include spice/oro_tia.sp
.include bench/supplies.inc
.include bench/fixture.inc
.include bench/nodeset.inc
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 oro_tia

* oro_tia at its nominal operating point with code 0 and with each bit alone, every node
* listed for bench/nodeset_guess.py, which writes bench/nodeset_top.inc from them (make nodeset):
* the trim's switch nodes follow the code, so their guess is a sum over the bits.
.option method=gear reltol=1e-4
.control
set width=300
foreach code 0 1 2 4 8 16
  alterparam code = $code
  reset
  op
  print all > oplist_{$code}.txt
end
let op_tail = v(xdut.tail)
echo "op_tail = $&op_tail"
.endc
.end
