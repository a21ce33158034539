# Cbal below the minimum MIM area

DRC reported MIM.f on Cbal. The schematic gives it as a 1.14 um square, and 1.14 um times 1.14 um is 1.2996 um2, just under the rule's 1.30 um2, although 1.14 um is the minimum MIM width.

We draw Cbal 1.14 by 1.145 um (1.305 um2) and leave the schematic as it is. LVS compares sizes within 1 %, and the drawn length is 0.44 % over, so the devices still match. The extracted netlist carries the drawn size, which adds about 0.01 fF.
