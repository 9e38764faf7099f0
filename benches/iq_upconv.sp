Single-sideband upconversion of one IF tone in quadrature
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1
.option method=trap reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, both IF ports at -20 dBm, LO at 0 dBm
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n if_quadrature peak=44.72m
xlo lo_p lo_n lo_source peak=0.4472

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n 100

.control
set num_threads=1
save v(emi_p) v(emi_n) v(rf_p) v(rf_n) v(vdd) i(vsup) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
tran 1p 3n 1.2n 1p

* record for the spectrum
let emf_if = v(emi_p) - v(emi_n)
let vout = v(rf_p) - v(rf_n)
let idd = -i(vsup)
let vsupply = v(vdd)
let lo_i = v(xdut.loip) - v(xdut.loin)
let lo_q = v(xdut.loqp) - v(xdut.loqn)
set wr_singlescale
set wr_vecnames
wrdata iq_upconv.txt emf_if vout idd vsupply lo_i lo_q
.endc
.end
