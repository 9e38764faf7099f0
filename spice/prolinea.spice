* Prolinea top

* Lumped coil
* The kit has no inductor model, so every coil is the inductance with the
* series loss that gives quality factor q at freq.
.subckt coil a b l=1n freq=24e9 q=12
l1 a mid {l}
r1 mid b {2*3.14159265*freq*l/q}
.ends coil

.subckt prolinea vdd vss if_p if_n lo_p lo_n rf_p rf_n en hl

* control and bias
xctrl en hl on on_n hi hi_n vdd vss mixer_ctrl
xbias vdd vss en hl on on_n hi hi_n vb1 vb2 lob ibf bias_gen

* inputs
xif if_p if_n g1p g1n g2p g2n vb1 vb2 vss if_input
xlo vdd vss lo_p lo_n lop lon lob lo_input

* transconductance stage and quad
xcore outp outn lop lon g1p g1n g2p g2n s1p s1n s2p s2n vss mixer_core

* degeneration coils, Q of 12 at the IF
xls1p s1p vss coil l=1n freq=2.4e9 q=12
xls1n s1n vss coil l=1n freq=2.4e9 q=12
xls2p s2p vss coil l=1n freq=2.4e9 q=12
xls2n s2n vss coil l=1n freq=2.4e9 q=12

* tank, 0.45 nH half coils to the centre tap at vdd (68 ohm at 24 GHz)
xltp outp vdd coil l=0.45n freq=24e9 q=12
xltn outn vdd coil l=0.45n freq=24e9 q=12
xtank vdd vss outp outn lc_load
xbuf vdd vss outp outn rf_p rf_n ibf ef_buffer

* wire load estimates
cw_g1p g1p vss 8f
cw_g1n g1n vss 8f
cw_g2p g2p vss 8f
cw_g2n g2n vss 8f
* LO and collector routes between blocks, the values the tank is tuned with
cw_lop lop vss 18f
cw_lon lon vss 18f
cw_outp outp vss 22f
cw_outn outn vss 22f
cw_rfp rf_p vss 20f
cw_rfn rf_n vss 20f
cw_vb1 vb1 vss 20f
cw_vb2 vb2 vss 20f
cw_lob lob vss 10f
cw_ibf ibf vss 10f
.ends prolinea
