* oro_trim
.subckt oro_trim_shifter in out outb dvdd vdd vss

* LATCH
* xnr takes its source from the pin, so the pin's driver sinks the latch current for the few
* nanoseconds of a flip. It saves the input inverter and draws nothing once the latch has settled.
xnl outb in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; must beat the pull-up at sf, -40 C, 1.08 V in, 3.6 V
xnr out dvdd in vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as xnl
xpl outb out vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak on purpose
xpr out outb vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as xpl
.ends oro_trim_shifter

.subckt oro_trim tail trim4 trim3 trim2 trim1 trim0 dvdd vdd vss

* DIVIDED BITS
* Bits 0 and 1 keep their own series capacitor into their own node, whose shunt is the switch and
* the end capacitance of an rhigh hold. Their switches take the pin directly, because the source
* is at vss and dvdd turns them on. That frees the two shifters that the bypasses of bits 2 and 3
* need within 26 MOS.

* BIT 0
xseries0 tail x0 cap_cmim w=1.14u l=1.14u  ; minimum MIM, 2.1 fF, steps 0.26 fF
xhold0 x0 vss vss rhigh w=0.5u l=265u b=0  ; 0.78 Mohm, 12.6 fF end cap
xswitch0 x0 trim0 vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 1.4 kohm at dvdd

* BIT 1
xseries1 tail x1 cap_cmim w=1.3u l=1.3u  ; 2.7 fF, steps 0.52 fF
xhold1 x1 vss vss rhigh w=0.5u l=174u b=0  ; 0.51 Mohm, shorter costs Q at code 0
xswitch1 x1 trim1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1.1 kohm at dvdd, a quarter of the shunt

* BYPASSED BITS
* When a bit is off its bypass shorts the series capacitor, so only 1.6 to 2.7 fF of switch and
* bypass capacitance stays on the tail. Divided, bits 2 and 3 would leave over 1.2 and 1.8 fF more,
* which code 0 cannot afford. The fixed part makes a weight follow the MIM corner at Cs/w, faster
* than the divided bits for bit 2 and slower for bit 4, so the steps where bit 2 or bit 4 turns on
* spread at ss_cold and ff_hot (doc/notes/trim-span.md).
* Each latch holds gateb high through its weak pull-up only, so a MIM holds it at AC ground against
* the bypass channel (doc/notes/trim-bypass-gate.md).

* BIT 2
xseries2 tail x2 cap_cmim w=1.17u l=1.17u  ; 2.2 fF, steps 1.32 fF as drawn
xswitch2 x2 gate2 vss vss sg13_hv_nmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 3.7 kohm on
xbypass2 tail gateb2 x2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; narrow, its channel loads the tail
xshifter2 trim2 gate2 gateb2 dvdd vdd vss oro_trim_shifter
xdecouple2 gateb2 vss cap_cmim w=5u l=5u  ; 38 fF

* BIT 3
xseries3 tail x3 cap_cmim w=1.5u l=1.495u  ; 3.6 fF, steps 2.61 fF as drawn
xswitch3 x3 gate3 vss vss sg13_hv_nmos w=0.75u l=0.45u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; 2 kohm on
xbypass3 tail gateb3 x3 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshifter3 trim3 gate3 gateb3 dvdd vdd vss oro_trim_shifter
xdecouple3 gateb3 vss cap_cmim w=5u l=5u  ; 38 fF

* BIT 4
xseries4 tail x4 cap_cmim w=2.06u l=2.235u  ; 7.2 fF, steps 5.12 fF as drawn
xswitch4 x4 gate4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1.5 kohm on, wider loses more through the bypass
xbypass4 tail gateb4 x4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 4 kohm, its extra 0.6 fF off brings bit 4's corner rate nearer the others
xshifter4 trim4 gate4 gateb4 dvdd vdd vss oro_trim_shifter
xdecouple4 gateb4 vss cap_cmim w=5u l=5u  ; 38 fF

.ends oro_trim
