oro_tia power-up
.include spice/oro_tia.sp
.include bench/fixture.inc
.include bench/nodeset.inc

* With uic the op guess would become the power-up state, so the same nodes start at zero.
.ic v(in)=0 v(out)=0 v(xdut.vcm)=0 v(xdut.tail)=0 v(xdut.fa)=0 v(xdut.fb)=0
.ic v(xdut.ga)=0 v(xdut.gb)=0 v(xdut.n1)=0 v(xdut.xbias.vgr)=0
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 oro_tia

* SUPPLIES, REFERENCE AND CODE 16 RAMPED IN 1 US
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdsup dvdd 0 dc {dvdd} pwl(0 0 1u {dvdd})
iref iref 0 dc 10u pwl(0 0 1u 10u)
riref iref 0 20meg
vtrim4 tsrc4 0 dc {dvdd} pwl(0 0 1u {dvdd})
rtrim4 tsrc4 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

.option method=gear reltol=1e-4
.control
op
let vin_op = v(in)
let op_0 = v(out)
let op_1 = v(xdut.tail)
let op_2 = v(xdut.vcm)
let op_3 = v(xdut.n1)
let op_4 = v(xdut.fa)
let op_5 = v(xdut.fb)
let op_6 = v(xdut.ga)
let op_7 = v(xdut.gb)
let op_8 = v(xdut.xbias.vgr)
let op_9 = v(xdut.xbias.vcp)
let op_10 = v(xdut.vbn)
let op_11 = v(iref)

* the input coupling cap starts charged, as after a long idle period
alter ccpl ic = -vin_op
tran 5n 20u 0 20n uic

.include bench/hbt_vce.inc
echo "worst HBT: $vce_worst"

* every bias and the loop within 10 mV of the operating point over the last 2 us
let settle_mv = 0
let dev = abs(v(out) - op1.op_0)
meas tran dev_0 max dev from=18u to=20u
if dev_0 > settle_mv/1e3
  let settle_mv = dev_0*1e3
  set settle_worst = out
end
let dev = abs(v(xdut.tail) - op1.op_1)
meas tran dev_1 max dev from=18u to=20u
if dev_1 > settle_mv/1e3
  let settle_mv = dev_1*1e3
  set settle_worst = xdut.tail
end
let dev = abs(v(xdut.vcm) - op1.op_2)
meas tran dev_2 max dev from=18u to=20u
if dev_2 > settle_mv/1e3
  let settle_mv = dev_2*1e3
  set settle_worst = xdut.vcm
end
let dev = abs(v(xdut.n1) - op1.op_3)
meas tran dev_3 max dev from=18u to=20u
if dev_3 > settle_mv/1e3
  let settle_mv = dev_3*1e3
  set settle_worst = xdut.n1
end
let dev = abs(v(xdut.fa) - op1.op_4)
meas tran dev_4 max dev from=18u to=20u
if dev_4 > settle_mv/1e3
  let settle_mv = dev_4*1e3
  set settle_worst = xdut.fa
end
let dev = abs(v(xdut.fb) - op1.op_5)
meas tran dev_5 max dev from=18u to=20u
if dev_5 > settle_mv/1e3
  let settle_mv = dev_5*1e3
  set settle_worst = xdut.fb
end
let dev = abs(v(xdut.ga) - op1.op_6)
meas tran dev_6 max dev from=18u to=20u
if dev_6 > settle_mv/1e3
  let settle_mv = dev_6*1e3
  set settle_worst = xdut.ga
end
let dev = abs(v(xdut.gb) - op1.op_7)
meas tran dev_7 max dev from=18u to=20u
if dev_7 > settle_mv/1e3
  let settle_mv = dev_7*1e3
  set settle_worst = xdut.gb
end
let dev = abs(v(xdut.xbias.vgr) - op1.op_8)
meas tran dev_8 max dev from=18u to=20u
if dev_8 > settle_mv/1e3
  let settle_mv = dev_8*1e3
  set settle_worst = xdut.xbias.vgr
end
let dev = abs(v(xdut.xbias.vcp) - op1.op_9)
meas tran dev_9 max dev from=18u to=20u
if dev_9 > settle_mv/1e3
  let settle_mv = dev_9*1e3
  set settle_worst = xdut.xbias.vcp
end
let dev = abs(v(xdut.vbn) - op1.op_10)
meas tran dev_10 max dev from=18u to=20u
if dev_10 > settle_mv/1e3
  let settle_mv = dev_10*1e3
  set settle_worst = xdut.vbn
end
let dev = abs(v(iref) - op1.op_11)
meas tran dev_11 max dev from=18u to=20u
if dev_11 > settle_mv/1e3
  let settle_mv = dev_11*1e3
  set settle_worst = iref
end
let started = settle_mv lt 10
echo "settle_mv = $&settle_mv"
echo "slowest node: $settle_worst"
echo "started = $&started"
echo "vce_max_v = $&vce_max_v"
.endc
.end
