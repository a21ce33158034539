* oro_pair
.subckt oro_pair in vcm fa fb tail vss

* INPUT HALF
xq1a fa in ea vss npn13G2 Nx=1  ; 100 uA, one fast device a half
xrea ea tail vss rsil w=0.5u l=18.5u  ; 260 ohm, gm Re near 1

* REFERENCE HALF
xq1b fb vcm eb vss npn13G2 Nx=1
xreb eb tail vss rsil w=0.5u l=18.5u

* BALANCE
xcbal in tail cap_cmim w=1.14u l=1.14u  ; 2.1 fF, about 2 Cbc of Q1a
* The tail carries about 34 fF of its own to ground (F outputs, sense and emitter resistors, the
* trim's code 0, wiring), so the null needs that much more from in to tail before the trim's span.
xcnull in tail cap_cmim w=5.3u l=5.3u  ; 43 fF, puts the drawn core's null near code 20 at tt
.ends oro_pair
