oro_loop current gain from fa to tail
xdut fa fb ga gb n1 tail 0 oro_loop

* FOLD NODES AT THEIR OPERATING POINT
* The fold sources are high-impedance, so fa and fb are held through 1 H chokes that are open at
* 400 MHz and the injected current stays in the loop.
vfa fasrc 0 dc 1.63
lfa fasrc fa 1
vfb fbsrc 0 dc 1.63
lfb fbsrc fb 1
iinj 0 fa dc 0 ac 1

* RE-FOLD SOURCES, 160 UA
iga 0 ga dc 160u
igb 0 gb dc 160u

* N1 AND TAIL HELD
vn1 n1 0 dc 0.95
vtail tail 0 dc 0.83

.option method=gear reltol=1e-4
.control
ac dec 20 10meg 1g
let gain = abs(i(vtail))
meas ac gain_400m find gain at=400meg
echo "gain_400m = $&gain_400m"
.endc
.end
