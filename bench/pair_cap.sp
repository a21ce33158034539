oro_pair in-to-tail capacitance
.include spice/oro_pair.sp
xdut in vcm fa fb tail 0 oro_pair

* AMPLIFIER BIAS AT TT
vin in 0 dc 1.65
vvcm vcm 0 dc 1.65
vfa fa 0 dc 1.63
vfb fb 0 dc 1.63
vtail tail 0 dc 0.83 ac 1

.control
ac lin 1 400meg 400meg
let cin_tail_ff = imag(i(vin))/(2*pi*400e6)*1e15
echo "cin_tail_ff = $&cin_tail_ff"
.endc
.end
