Derivative-superposition null of the transconductance pairs
.include ../spice/prolinea.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 vb2off=0

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* bias generator and control logic as in the top, en high
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xctrl en hl on on_n hi hi_n vdd 0 mixer_ctrl
xbias vdd 0 en hl on on_n hi hi_n vb1 vb2 lob ibf bias_gen
xmbf ibf ibf 0 0 sg13_lv_nmos w=5u l=0.2u ng=1

* one step source moves every gate by the same amount
vsw sw 0 dc 0
esw1 vb1s vb1 sw 0 1
esw2 vb2s vb2o sw 0 1

* offset on the secondary gate alone, for the current windows
voff2 vb2o vb2 dc {vb2off}

* IF port with its source resistance, no signal
rifp if_p 0 50
rifn if_n 0 50
xif if_p if_n g1p g1n g2p g2n vb1s vb2s 0 if_input

* LO bases at vdd - 0.1 V through lo_input and the bias generator's sink
rlop lo_p 0 50
rlon lo_n 0 50
xlo vdd 0 lo_p lo_n lop lon lob lo_input

* core with its tank coils and degeneration coils
xcore outp outn lop lon g1p g1n g2p g2n s1p s1n s2p s2n 0 mixer_core
xtankp vdd outp coil l=0.45n freq=24e9 q=12
xtankn vdd outn coil l=0.45n freq=24e9 q=12
vm1p s1p s1pc dc 0
vm2p s2p s2pc dc 0
xls1p s1pc 0 coil l=1n freq=2.4e9 q=12
xls2p s2pc 0 coil l=1n freq=2.4e9 q=12
xls1n s1n 0 coil l=1n freq=2.4e9 q=12
xls2n s2n 0 coil l=1n freq=2.4e9 q=12

.option reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
set num_threads=1

* bias point
op
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let ip_ma = i(vm1p)*1e3
let is_ma = i(vm2p)*1e3
let side_ma = ip_ma + is_ma
let vds_v = v(xcore.tp) - v(s1p)
let ve_v = v(xcore.tp)
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "primary_ma = $&ip_ma"
echo "secondary_ma = $&is_ma"
echo "side_ma = $&side_ma"
echo "vds_primary_v = $&vds_v"

* sweep every gate together in 1 mV steps
dc vsw -0.2 0.2 1m
let ip = i(vm1p)
let is = i(vm2p)
let it = ip + is
wrdata ds_null_sweep.dat ip is it

* Taylor coefficients at the bias point, five-point stencils with h = 15 mV
let h = 0.015
let gm1p = (-ip[230] + 8*ip[215] - 8*ip[185] + ip[170])/(12*h)
let gm2p = (-ip[230] + 16*ip[215] - 30*ip[200] + 16*ip[185] - ip[170])/(24*h*h)
let gm3p = (ip[230] - 2*ip[215] + 2*ip[185] - ip[170])/(12*h*h*h)
let gm1s = (-is[230] + 8*is[215] - 8*is[185] + is[170])/(12*h)
let gm2s = (-is[230] + 16*is[215] - 30*is[200] + 16*is[185] - is[170])/(24*h*h)
let gm3s = (is[230] - 2*is[215] + 2*is[185] - is[170])/(12*h*h*h)
let gm1t = gm1p + gm1s
let gm2t = gm2p + gm2s
let gm3t = gm3p + gm3s
let null_ratio = abs(gm3t)/abs(gm3p)
echo "gm1_primary = $&gm1p"
echo "gm2_primary = $&gm2p"
echo "gm3_primary = $&gm3p"
echo "gm1_secondary = $&gm1s"
echo "gm2_secondary = $&gm2s"
echo "gm3_secondary = $&gm3s"
echo "gm1_total = $&gm1t"
echo "gm2_total = $&gm2t"
echo "gm3_total = $&gm3t"
echo "null_ratio = $&null_ratio"
.endc
.end
