Enable edge to RF output
.include ../spice/prolinea.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 edge=1
.option method=gear reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* en rises at 2 ns with 100 ps edges, or is held high for the reference
ven en_in 0 pwl(0 {(1-edge)*vdd} 2n {(1-edge)*vdd} 2.1n {vdd})
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif if_p if_n emf_p emf_n if_source peak=44.72m
xlo lo_p lo_n lo_source peak=0.4472

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference run with en held high
alterparam edge = 0
reset
save v(rf_p) v(rf_n)
tran 2p 12n 0 2p
let vout = v(rf_p) - v(rf_n)
wrdata enable_ref.txt vout

* run with the en edge
alterparam edge = 1
reset
save v(rf_p) v(rf_n)
tran 2p 130n 0 2p
let vout = v(rf_p) - v(rf_n)
wrdata enable.txt vout
.endc
.end
