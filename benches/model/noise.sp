Transconductance stage noise at the IF
.param hl=1
.option method=gear reltol=1e-4

* supplies and controls
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers

* IF source silent, LO port quiet
vifp emf_p 0 dc 0 ac 0.5
vifn emf_n 0 dc 0 ac -0.5
rsp emf_p if_p 50
rsn emf_n if_n 50
xlo lo_p lo_n lo_source peak=0

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

* differential source-coil voltage, noiseless
* The primary and secondary coils are equal, so this is the drain noise current
* times one coil's impedance.
bsense coils 0 v = v(xdut.s1p) + v(xdut.s2p) - v(xdut.s1n) - v(xdut.s2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* keep .noise on the Sparse solver, not KLU
option sparse
noise v(coils) vifp lin 3 2.39g 2.41g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
