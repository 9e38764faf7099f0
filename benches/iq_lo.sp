LO drive at the quad bases over the LO band
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, IF ports terminated and silent
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n if_quadrature peak=0

* LO from a 100 ohm differential source, 0.447 V a side as at 0 dBm
vlop lo_p_src 0 dc 0 ac 0.4472
rlop lo_p_src lo_p 50
vlon lo_n_src 0 dc 0 ac 0.4472 180
rlon lo_n_src lo_n 50

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n 100

.control
set num_threads=1
save lo_p lo_n xdut.loip xdut.loin xdut.loqp xdut.loqn i(vlop)
ac lin 11 21.6g 21.85g

* drive of each phase and Q against I, less 90 degrees
let base_i = vm(xdut.loip, xdut.loin)
let base_q = vm(xdut.loqp, xdut.loqn)
let ratio = (v(xdut.loqp) - v(xdut.loqn)) / (v(xdut.loip) - v(xdut.loin))
let phase_error = abs(cph(ratio)*180/pi - 90)
let imbalance = abs(db(ratio))

* return loss against the 100 ohm source
let zin = (v(lo_n) - v(lo_p)) / i(vlop)
let return_loss = -db((zin - 100) / (zin + 100))

* take the worst over the band
let base_min = min(vecmin(base_i), vecmin(base_q))
let phase_error_max = vecmax(phase_error)
let imbalance_max = vecmax(imbalance)
let return_loss_min = vecmin(return_loss)
echo "base_min_v = $&base_min"
echo "phase_error_deg = $&phase_error_max"
echo "imbalance_db = $&imbalance_max"
echo "return_loss_db = $&return_loss_min"
.endc
.end
