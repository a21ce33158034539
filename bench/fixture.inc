* SOURCE 10 KOHM PARALLEL 1 PF, AC-COUPLED, NOISELESS
iin 0 src dc 0 ac 1
rsrc src 0 10k noisy=0
csrc src 0 1p
ccpl src in 1u

* LOAD
cload out 0 2p

