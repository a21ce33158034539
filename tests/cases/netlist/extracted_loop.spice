* oro_loop, in the form of an extraction: flat, renumbered, with wiring capacitance
.subckt oro_loop fa fb ga gb n1 tail vss
X0 ga fxa vss rppd l=19u w=0.5u
X1 ga fxa cap_cmim l=26u w=26u
Xfao tail fxa efao vss npn13g2 nx=1
X2 gb fxb vss rppd l=19u w=0.5u
X3 gb fxb cap_cmim l=26u w=26u
Xfbo tail fxb efbo vss npn13g2 nx=1
X4 efao vss cap_cmim l=31.2u w=31.2u
Cw0 ga fxa 1.2e-16
Cw1 tail vss 2.5e-15
Rfloat0 net_n1_0 0 1e15
.ends oro_loop
