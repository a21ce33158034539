# MIM.f on bit 0's series MIM

DRC reported MIM.f (least MIM area per device 1.30 um2) on xseries0 and on the dummy beside it. The schematic's 1.14 um square is 1.2996 um2, just under the rule, although 1.14 um is the kit's least MIM width.

We draw both MIMs 1.14 by 1.145 um (1.3053 um2). LVS compares sizes within 1 %, so the 0.44 % longer side still matches the schematic, and the extracted netlist carries l=1.145u, about 0.01 fF more than the schematic. The schematic keeps its 1.14 um square.
