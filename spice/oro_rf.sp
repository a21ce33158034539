* oro_rf
.subckt oro_rf a b vss
xrf a b vss rppd w=1u l=38.5u  ; 10 kohm feedback resistor
xcf a b cap_cmim w=25.8u l=25.8u  ; 1 pF, Rf Cf matches the 10 kohm, 1 pF source
cest_a a vss 5f
cest_b b vss 5f
.ends oro_rf
