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
* Every bit has its own series capacitor into its own node, so the bits do not load each other
* and the weights stay binary at every code. The node's shunt is mostly the end capacitance of
* its rhigh hold, which also sets its DC level. With the switch off the branch is the series
* capacitor over that shunt, and with it on the full series capacitor. A MIM shunt would make a
* weight follow the MIM corner more slowly than the others, so bit 0's rhigh is made long instead.

* BIT 0
xseries0 tail x0 cap_cmim w=1.14u l=1.14u  ; minimum MIM, 2.1 fF, steps 0.16 fF
xhold0 x0 vss vss rhigh w=0.5u l=504u b=0  ; 1.6 Mohm, its 24 fF end cap is the shunt
xswitch0 x0 gate0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.75 kohm on
xshifter0 trim0 gate0 gateb0 dvdd vdd vss oro_trim_shifter

* BIT 1
xseries1 tail x1 cap_cmim w=1.14u l=1.14u  ; steps 0.33 fF
xhold1 x1 vss vss rhigh w=0.5u l=210u b=0  ; 0.68 Mohm
xswitch1 x1 gate1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshifter1 trim1 gate1 gateb1 dvdd vdd vss oro_trim_shifter

* BIT 2
xseries2 tail x2 cap_cmim w=1.38u l=1.38u  ; 3.1 fF, steps 0.65 fF
xhold2 x2 vss vss rhigh w=0.5u l=203u b=0  ; 0.66 Mohm
xswitch2 x2 gate2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshifter2 trim2 gate2 gateb2 dvdd vdd vss oro_trim_shifter

* BIT 3
xseries3 tail x3 cap_cmim w=1.72u l=1.72u  ; 4.7 fF, steps 1.3 fF
xhold3 x3 vss vss rhigh w=0.5u l=222u b=0  ; 0.72 Mohm
xswitch3 x3 gate3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshifter3 trim3 gate3 gateb3 dvdd vdd vss oro_trim_shifter

* BIT 4, BYPASSED WHEN OFF
* When off, xbypass4 shorts the series capacitor and x4 sits at the tail's level, so only the
* switch parasitics stay on the tail. As a divided bit it would add about 5 fF at code 0.
* A bypass on bit 3 as well would save 1.5 fF more, but its weight would follow the MIM corner
* 1.4 times as fast as the divided bits and break the steps at ss and ff.
xseries4 tail x4 cap_cmim w=1.72u l=1.725u  ; 4.7 fF, steps 2.6 fF
xswitch4 x4 gate4 vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 1 kohm on, wider adds off capacitance and bypass loss
xbypass4 tail gateb4 x4 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; narrow, its channel loads the tail
xshifter4 trim4 gate4 gateb4 dvdd vdd vss oro_trim_shifter
* The latch holds gateb4 high through its weak pull-up only. Without xdecouple4 the bypass
* channel drives that gate at 400 MHz, which adds about 0.11 uS at the tail and takes Q under 50
* at ff_hot.
xdecouple4 gateb4 vss cap_cmim w=5u l=5u  ; 38 fF

* WIRE LOAD ESTIMATES
cest_x0 x0 vss 0.3f
cest_x1 x1 vss 0.3f
cest_x2 x2 vss 0.3f
cest_x3 x3 vss 0.3f
cest_x4 x4 vss 0.4f
cest_gate0 gate0 vss 0.5f
cest_gate1 gate1 vss 0.5f
cest_gate2 gate2 vss 0.5f
cest_gate3 gate3 vss 0.5f
cest_gate4 gate4 vss 0.5f
cest_gateb0 gateb0 vss 0.3f
cest_gateb1 gateb1 vss 0.3f
cest_gateb2 gateb2 vss 0.3f
cest_gateb3 gateb3 vss 0.3f
cest_gateb4 gateb4 vss 0.5f
.ends oro_trim
