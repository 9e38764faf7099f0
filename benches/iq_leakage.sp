LO leakage at the RF port of the quadrature top
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1
.option method=trap reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, LO at 0 dBm, both IF ports terminated and silent
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n if_quadrature peak=0
xlo lo_p lo_n lo_source peak=0.4472

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n 100

.control
set num_threads=1
save v(rf_p) v(rf_n)
tran 1p 3n 1.2n 1p

* record for the spectrum
let vout = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata leakage.txt vout
.endc
.end
