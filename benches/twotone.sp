Two-tone intermodulation at the port
.include ../spice/prolinea.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 tonepeak=44.72m
.option method=trap reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, LO at 0 dBm
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xlo lo_p lo_n lo_source peak=0.4472

* IF tones at 2.4 and 2.5 GHz, -20 dBm each, from a 100 ohm differential source
vifp1 emf_p tone_p sin(0 {tonepeak} 2.4g)
vifp2 tone_p 0 sin(0 {tonepeak} 2.5g)
vifn1 emf_n tone_n sin(0 {-tonepeak} 2.4g)
vifn2 tone_n 0 sin(0 {-tonepeak} 2.5g)
rifp emf_p if_p 50
rifn emf_n if_n 50

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

.control
set num_threads=1
save v(emf_p) v(emf_n) v(rf_p) v(rf_n)

* settle, then one 10 ns window, coherent with every tone at 100 MHz spacing
tran 1p 11.4n 1.3n 1p
let emf_if = v(emf_p) - v(emf_n)
let vout = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt emf_if vout
.endc
.end
