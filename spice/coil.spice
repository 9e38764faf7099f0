* Lumped coil
* The kit has no inductor model, so every coil is this lumped model: the
* inductance with the series loss that gives quality factor q at freq.
.subckt coil a b l=1n freq=24e9 q=12
L1 a mid {l}
R1 mid b {2*3.14159265*freq*l/q}
.ends coil
