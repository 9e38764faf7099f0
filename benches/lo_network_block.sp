LO network balance over the LO band
.include ../build/netlist/lo_quadrature.spice
.include ../build/netlist/lo_polyphase.spice
.include ../spice/prolinea.spice

vsup vdd 0 {vdd}

* LO at 0 dBm from a 100 ohm differential source, series coils as in the top
vlop lo_p_src 0 dc 0 ac 0.4472
rlop lo_p_src lo_p 50
vlon lo_n_src 0 dc 0 ac 0.4472 180
rlon lo_n_src lo_n 50
xlsp lo_p lxp coil l=0.423n freq=21.6e9 q=12
xlsn lo_n lxn coil l=0.423n freq=21.6e9 q=12

* quadrature network and its half coils to lob, which the LO-bias sink holds
xquad vdd 0 lxp lxn laip lain laqp laqn lob lo_quadrature
xlaip laip lob coil l=0.4n freq=21.6e9 q=12
xlain lain lob coil l=0.4n freq=21.6e9 q=12
xlaqp laqp lob coil l=0.4n freq=21.6e9 q=12
xlaqn laqn lob coil l=0.4n freq=21.6e9 q=12
ilob lob 0 107u

* polyphase stage and its half coils, as in the top
xpoly laip lain laqp laqn loip loin loqp loqn 0 lo_polyphase
xlbip loip lob coil l=0.4n freq=21.6e9 q=12
xlbin loin lob coil l=0.4n freq=21.6e9 q=12
xlbqp loqp lob coil l=0.4n freq=21.6e9 q=12
xlbqn loqn lob coil l=0.4n freq=21.6e9 q=12

* stand-in quad bases, 20 fF and 2 kohm a side
* These are roughly what the extracted quad shows at its DC bias. The 2 kohm also
* draws DC from lob, which only moves the resistors' bias.
rbip loip 0 2k
cbip loip 0 20f
rbin loin 0 2k
cbin loin 0 20f
rbqp loqp 0 2k
cbqp loqp 0 20f
rbqn loqn 0 2k
cbqn loqn 0 20f

.control
set num_threads=1
ac lin 11 21.6g 21.85g

* drive per phase at the quad bases
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
let drive_i = vecmin(mag(vi))
let drive_q = vecmin(mag(vq))
let drive = min(drive_i, drive_q)

* phase of Q against I at the quadrature network's own outputs
let ratio_network = (v(laqp) - v(laqn)) / (v(laip) - v(lain))
let network_phase_error = vecmax(abs(180 / pi * ph(ratio_network) - 90))

* phase and amplitude of Q against I at the bases
let ratio = vq / vi
let phase_error = vecmax(abs(180 / pi * ph(ratio) - 90))
let imbalance = vecmax(abs(db(ratio)))

* return loss against the 100 ohm source
let zin = (v(lo_n) - v(lo_p)) / i(vlop)
let gamma = (zin - 100) / (zin + 100)
let return_loss = vecmin(-db(gamma))

echo "base_i_v = $&drive_i"
echo "base_q_v = $&drive_q"
echo "base_v = $&drive"
echo "network_phase_error_deg = $&network_phase_error"
echo "phase_error_deg = $&phase_error"
echo "imbalance_db = $&imbalance"
echo "return_loss_db = $&return_loss"
.endc
.end
