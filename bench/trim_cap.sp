oro_trim capacitance, loss, supply current, noise and level-shifter switching

xtrim tail t4 t3 t2 t1 t0 dvdd vdd 0 oro_trim

* SUPPLIES
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* TAIL
vtail tail 0 dc 0.85 ac 1  ; the amplifier's tail level, which the bypassed bit's junctions see
htail tail_current 0 vtail 1  ; noise output, 1 V per A

* TRIM PINS
* Each pin holds its code bit for op, ac and noise. In tran it steps to the other level at 10 ns
* and back at 51 ns.
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vtrim0 s0 0 dc {dvdd*bit0} pulse({dvdd*bit0} {dvdd*(1-bit0)} 10n 1n 1n 40n 200n)
vtrim1 s1 0 dc {dvdd*bit1} pulse({dvdd*bit1} {dvdd*(1-bit1)} 10n 1n 1n 40n 200n)
vtrim2 s2 0 dc {dvdd*bit2} pulse({dvdd*bit2} {dvdd*(1-bit2)} 10n 1n 1n 40n 200n)
vtrim3 s3 0 dc {dvdd*bit3} pulse({dvdd*bit3} {dvdd*(1-bit3)} 10n 1n 1n 40n 200n)
vtrim4 s4 0 dc {dvdd*bit4} pulse({dvdd*bit4} {dvdd*(1-bit4)} 10n 1n 1n 40n 200n)
rtrim0 s0 t0 1k
rtrim1 s1 t1 1k
rtrim2 s2 t2 1k
rtrim3 s3 t3 1k
rtrim4 s4 t4 1k

.control
let omega = 2*pi*400e6

* CODE SWEEP
* Results go to the const plot, which every later analysis can still read.
setplot const
let cap = vector(32)*0
let conductance = vector(32)*0
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam bit4 = $&bit4
  reset
  op
  let supply_vdd = -i(vvdd)
  let supply_dvdd = -i(vdvdd)
  set supply_vdd = "$&supply_vdd"
  set supply_dvdd = "$&supply_dvdd"
  ac lin 1 400meg 400meg
  let admittance = -i(vtail)
  let c_value = imag(admittance)/const.omega
  let g_value = real(admittance)
  set c_value = "$&c_value"
  set g_value = "$&g_value"
  setplot const
  let cap[code] = $c_value
  let conductance[code] = $g_value
  if code = 0
    let supply_vdd_code0 = $supply_vdd
    let supply_dvdd_code0 = $supply_dvdd
  end
  if code = 31
    let supply_vdd_code31 = $supply_vdd
    let supply_dvdd_code31 = $supply_dvdd
  end
  let code = code + 1
end

* PER CODE
let code = 0
while code < 32
  let c_ff = cap[code]*1e15
  let g_ns = conductance[code]*1e9
  let b_us = cap[code]*omega*1e6
  let q = cap[code]*omega/conductance[code]
  if code < 10
    set tag = "0$&code"
  else
    set tag = "$&code"
  end
  echo "c_ff_code$tag = $&c_ff"
  echo "g_ns_code$tag = $&g_ns"
  echo "b_us_code$tag = $&b_us"
  echo "q_code$tag = $&q"
  let code = code + 1
end

* SUMMARY
let steps = cap[1,31] - cap[0,30]
let c0_ff = cap[0]*1e15
let c1_ff = cap[1]*1e15
let c15_ff = cap[15]*1e15
let c16_ff = cap[16]*1e15
let c31_ff = cap[31]*1e15
let span_ff = (cap[31] - cap[0])*1e15
let lsb_ff = span_ff/31
let min_step_ff = vecmin(steps)*1e15
let max_step_ff = vecmax(steps)*1e15
let q_min = vecmin(cap*omega/conductance)
echo "c0_ff = $&c0_ff"
echo "c1_ff = $&c1_ff"
echo "c15_ff = $&c15_ff"
echo "c16_ff = $&c16_ff"
echo "c31_ff = $&c31_ff"
echo "span_ff = $&span_ff"
echo "lsb_ff = $&lsb_ff"
echo "min_step_ff = $&min_step_ff"
echo "max_step_ff = $&max_step_ff"
echo "q_min = $&q_min"

* STATIC SUPPLY CURRENT
let idd_vdd_pa_code00 = supply_vdd_code0*1e12
let idd_dvdd_pa_code00 = supply_dvdd_code0*1e12
let idd_vdd_pa_code31 = supply_vdd_code31*1e12
let idd_dvdd_pa_code31 = supply_dvdd_code31*1e12
echo "idd_vdd_pa_code00 = $&idd_vdd_pa_code00"
echo "idd_dvdd_pa_code00 = $&idd_dvdd_pa_code00"
echo "idd_vdd_pa_code31 = $&idd_vdd_pa_code31"
echo "idd_dvdd_pa_code31 = $&idd_dvdd_pa_code31"

* NOISE INTO TAIL
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
reset
noise v(tail_current) vtail lin 1 100k 100k
let noise_pa_code31 = onoise_spectrum*1e12
echo "noise_pa_code31 = $&noise_pa_code31"

alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam bit4 = 0
reset
noise v(tail_current) vtail lin 1 100k 100k
let noise_pa_code00 = onoise_spectrum*1e12
echo "noise_pa_code00 = $&noise_pa_code00"

* LEVEL SHIFTER SWITCHING
* Starts from code 0, so every shifted gate must rise to vdd and fall back. Bits 0 and 1 have no
* shifter, and their switch gates are the pins themselves.
tran 20p 100n
let high_mark = 0.9*vdd[0]
let low_mark = 0.1*vdd[0]
let rise_worst = 0
let fall_worst = 0
let gate_high = vdd[0]
let gate_low = 0
foreach bit 2 3 4
  let rise_at = 1
  let fall_at = 1
  meas tran rise_at when v(xtrim.gate$bit)=high_mark rise=1
  meas tran fall_at when v(xtrim.gate$bit)=low_mark fall=1
  meas tran settled_high find v(xtrim.gate$bit) at=48n
  meas tran settled_low find v(xtrim.gate$bit) at=98n
  let rise_worst = max(rise_worst, rise_at - 10.5e-9)
  let fall_worst = max(fall_worst, fall_at - 51.5e-9)
  let gate_high = min(gate_high, settled_high)
  let gate_low = max(gate_low, settled_low)
end

* BYPASS GATES
* gateb runs opposite to gate, so it falls after the first pin edge and rises after the second.
foreach bit 2 3 4
  let rise_at = 1
  let fall_at = 1
  meas tran fall_at when v(xtrim.gateb$bit)=low_mark fall=1
  meas tran rise_at when v(xtrim.gateb$bit)=high_mark rise=1
  meas tran settled_low find v(xtrim.gateb$bit) at=48n
  meas tran settled_high find v(xtrim.gateb$bit) at=98n
  let rise_worst = max(rise_worst, rise_at - 51.5e-9)
  let fall_worst = max(fall_worst, fall_at - 10.5e-9)
  let gate_high = min(gate_high, settled_high)
  let gate_low = max(gate_low, settled_low)
end

let shift_rise_ns = rise_worst*1e9
let shift_fall_ns = fall_worst*1e9
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
echo "gate_high_v = $&gate_high"
echo "gate_low_v = $&gate_low"
.endc
.end
