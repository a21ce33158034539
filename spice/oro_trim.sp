* oro_trim
.subckt oro_trim_shifter in out dvdd vdd vss

* INPUT INVERTER
xpi inb in dvdd dvdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; wide, only 1.08 V of gate drive
xni inb in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; light load, one latch gate

* LATCH
xnl outb in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; must beat the pull-up at sf, -40 C, 1.08 V in, 3.6 V
xnr out inb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as xnl
xpl outb out vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak on purpose
xpr out outb vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as xpl

* WIRE LOAD ESTIMATES
cest_inb inb vss 0.5f
cest_outb outb vss 0.5f
.ends oro_trim_shifter

.subckt oro_trim tail trim4 trim3 trim2 trim1 trim0 dvdd vdd vss

* SERIES CAPACITOR
* Built from array units so that the divider ratio tracks. Bottom plates face x, where their
* substrate load joins the fixed shunt instead of loading tail.
xseries0 tail x cap_cmim w=1.14u l=1.14u  ; 9 units, 19 fF, sets code 0 near 13 fF
xseries1 tail x cap_cmim w=1.14u l=1.14u
xseries2 tail x cap_cmim w=1.14u l=1.14u
xseries3 tail x cap_cmim w=1.14u l=1.14u
xseries4 tail x cap_cmim w=1.14u l=1.14u
xseries5 tail x cap_cmim w=1.14u l=1.14u
xseries6 tail x cap_cmim w=1.14u l=1.14u
xseries7 tail x cap_cmim w=1.14u l=1.14u
xseries8 tail x cap_cmim w=1.14u l=1.14u

* FIXED SHUNT
xshunt0 x vss cap_cmim w=1.14u l=1.14u  ; 6 units, sets the span near 3 fF
xshunt1 x vss cap_cmim w=1.14u l=1.14u
xshunt2 x vss cap_cmim w=1.14u l=1.14u
xshunt3 x vss cap_cmim w=1.14u l=1.14u
xshunt4 x vss cap_cmim w=1.14u l=1.14u
xshunt5 x vss cap_cmim w=1.14u l=1.14u

* xhold gives x a defined DC level, since leakage alone would leave it wherever the tail
* start-up put it. At 300 kOhm it still allows a Q above 50 at 400 MHz.
xhold x vss vss rhigh w=0.5u l=100u b=0  ; 300 kOhm

* SWITCHED GROUPS
* Every unit capacitor has its own unit switch, so that the off-state load per unit is equal in
* all groups and the weights stay binary. An off switch still holds its bottom plate at vss
* through channel and junction leakage.

* BIT 0
xunit0_0 x bottom0 cap_cmim w=1.14u l=1.14u  ; minimum MIM, 2.1 fF
xswitch0_0 bottom0 gate0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 3 kOhm on, adds little loss against rhigh
xshifter0 trim0 gate0 dvdd vdd vss oro_trim_shifter

* BIT 1
xunit1_0 x bottom1 cap_cmim w=1.14u l=1.14u
xunit1_1 x bottom1 cap_cmim w=1.14u l=1.14u
xswitch1_0 bottom1 gate1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch1_1 bottom1 gate1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshifter1 trim1 gate1 dvdd vdd vss oro_trim_shifter

* BIT 2
xunit2_0 x bottom2 cap_cmim w=1.14u l=1.14u
xunit2_1 x bottom2 cap_cmim w=1.14u l=1.14u
xunit2_2 x bottom2 cap_cmim w=1.14u l=1.14u
xunit2_3 x bottom2 cap_cmim w=1.14u l=1.14u
xswitch2_0 bottom2 gate2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch2_1 bottom2 gate2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch2_2 bottom2 gate2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch2_3 bottom2 gate2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshifter2 trim2 gate2 dvdd vdd vss oro_trim_shifter

* BIT 3
xunit3_0 x bottom3 cap_cmim w=1.14u l=1.14u
xunit3_1 x bottom3 cap_cmim w=1.14u l=1.14u
xunit3_2 x bottom3 cap_cmim w=1.14u l=1.14u
xunit3_3 x bottom3 cap_cmim w=1.14u l=1.14u
xunit3_4 x bottom3 cap_cmim w=1.14u l=1.14u
xunit3_5 x bottom3 cap_cmim w=1.14u l=1.14u
xunit3_6 x bottom3 cap_cmim w=1.14u l=1.14u
xunit3_7 x bottom3 cap_cmim w=1.14u l=1.14u
xswitch3_0 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch3_1 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch3_2 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch3_3 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch3_4 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch3_5 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch3_6 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch3_7 bottom3 gate3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshifter3 trim3 gate3 dvdd vdd vss oro_trim_shifter

* BIT 4
xunit4_0 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_1 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_2 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_3 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_4 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_5 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_6 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_7 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_8 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_9 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_10 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_11 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_12 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_13 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_14 x bottom4 cap_cmim w=1.14u l=1.14u
xunit4_15 x bottom4 cap_cmim w=1.14u l=1.14u
xswitch4_0 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_1 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_2 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_3 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_4 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_5 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_6 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_7 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_8 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_9 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_10 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_11 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_12 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_13 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_14 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswitch4_15 bottom4 gate4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshifter4 trim4 gate4 dvdd vdd vss oro_trim_shifter

* WIRE LOAD ESTIMATES
cest_x x vss 4f
cest_bottom0 bottom0 vss 0.3f
cest_bottom1 bottom1 vss 0.6f
cest_bottom2 bottom2 vss 1.2f
cest_bottom3 bottom3 vss 2.4f
cest_bottom4 bottom4 vss 4.8f
cest_gate0 gate0 vss 0.6f
cest_gate1 gate1 vss 0.7f
cest_gate2 gate2 vss 0.9f
cest_gate3 gate3 vss 1.3f
cest_gate4 gate4 vss 2.1f
.ends oro_trim
