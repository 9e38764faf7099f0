Conversion of each core alone
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 ion=1 qon=0
.option method=trap reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, one IF port at -20 dBm and the other silent, LO at 0 dBm
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n if_quadrature peak=44.72m ion={ion} qon={qon}
xlo lo_p lo_n lo_source peak=0.4472

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the I core, then the Q core
foreach core 1 2
  if $core = 2
    alterparam ion = 0
    alterparam qon = 1
    reset
  end
  save v(emi_p) v(emi_n) v(emq_p) v(emq_n) v(rf_p) v(rf_n)
  tran 1p 3n 1.2n 1p
  let emf_i = v(emi_p) - v(emi_n)
  let emf_q = v(emq_p) - v(emq_n)
  let vout = v(rf_p) - v(rf_n)
  wrdata balance_{$core}.txt emf_i emf_q vout
  destroy all
end
.endc
.end
