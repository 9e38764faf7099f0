* Prolinea quadrature top

* The coil model is the one in the double-sideband top, which every bench of this
* top includes as well.
.subckt prolinea_iq vdd vss ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl

* control and bias
xctrl en hl on on_n hi hi_n vdd vss mixer_ctrl
xbias vdd vss en hl on on_n hi hi_n vb1 vb2 lob ibf bias_gen

* inputs
xifi ifi_p ifi_n g1ip g1in g2ip g2in vb1 vb2 vss if_input
xifq ifq_p ifq_n g1qp g1qn g2qp g2qn vb1 vb2 vss if_input

* LO quadrature, series coils to match the network's 100 - j100 ohm to the port
xlsp lo_p lxp coil l=0.423n freq=21.6e9 q=12
xlsn lo_n lxn coil l=0.423n freq=21.6e9 q=12
xlo vdd vss lxp lxn laip lain laqp laqn lob lo_quadrature

* half coils from the quadrature network's outputs to lob, which resonate the
* polyphase stage's inputs; without them the bases get 0.36 V in place of 0.46 V
xlaip laip lob coil l=0.4n freq=21.6e9 q=12
xlain lain lob coil l=0.4n freq=21.6e9 q=12
xlaqp laqp lob coil l=0.4n freq=21.6e9 q=12
xlaqn laqn lob coil l=0.4n freq=21.6e9 q=12

* polyphase stage, which evens the amplitudes of the two phases
xpoly laip lain laqp laqn loip loin loqp loqn vss lo_polyphase

* half coils from each quad base to lob, tuned above the bases' resonance so
* that both phases see the largest drive
xlbip loip lob coil l=0.4n freq=21.6e9 q=12
xlbin loin lob coil l=0.4n freq=21.6e9 q=12
xlbqp loqp lob coil l=0.4n freq=21.6e9 q=12
xlbqn loqn lob coil l=0.4n freq=21.6e9 q=12

* transconductance stages and quads
* The Q core's collectors cross, and its quad takes the Q phase inverted, so
* that with IF Q lagging IF I the upper sidebands add.
xcorei outp outn loip loin g1ip g1in g2ip g2in s1ip s1in s2ip s2in vss mixer_core
xcoreq outn outp loqn loqp g1qp g1qn g2qp g2qn s1qp s1qn s2qp s2qn vss mixer_core

* degeneration coils, Q of 12 at the IF
xls1ip s1ip vss coil l=1n freq=2.4e9 q=12
xls1in s1in vss coil l=1n freq=2.4e9 q=12
xls2ip s2ip vss coil l=1n freq=2.4e9 q=12
xls2in s2in vss coil l=1n freq=2.4e9 q=12
xls1qp s1qp vss coil l=1n freq=2.4e9 q=12
xls1qn s1qn vss coil l=1n freq=2.4e9 q=12
xls2qp s2qp vss coil l=1n freq=2.4e9 q=12
xls2qn s2qn vss coil l=1n freq=2.4e9 q=12

* tank, 0.335 nH half coils for both cores' collectors, centred at typical
xltp outp vdd coil l=0.335n freq=24e9 q=12
xltn outn vdd coil l=0.335n freq=24e9 q=12
xtank vdd vss outp outn lc_load
xbuf vdd vss outp outn rf_p rf_n ibf ef_buffer

* wire load estimates
cw_g1ip g1ip vss 8f
cw_g1in g1in vss 8f
cw_g2ip g2ip vss 8f
cw_g2in g2in vss 8f
cw_g1qp g1qp vss 8f
cw_g1qn g1qn vss 8f
cw_g2qp g2qp vss 8f
cw_g2qn g2qn vss 8f
cw_loip loip vss 18f
cw_loin loin vss 18f
cw_loqp loqp vss 18f
cw_loqn loqn vss 18f
cw_laip laip vss 10f
cw_lain lain vss 10f
cw_laqp laqp vss 10f
cw_laqn laqn vss 10f
* both cores' collector routes
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_rfp rf_p vss 20f
cw_rfn rf_n vss 20f
cw_vb1 vb1 vss 30f
cw_vb2 vb2 vss 30f
cw_lob lob vss 10f
cw_ibf ibf vss 10f
.ends prolinea_iq
