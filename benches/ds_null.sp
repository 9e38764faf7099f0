Derivative-superposition null of the transconductance pairs
.param hl=1
.include ../spice/prolinea.spice
.include ../build/netlist/mixer_core.spice
.include ../build/netlist/if_input.spice
.include ../build/netlist/lo_input.spice

* flat reference currents, scaled by range
.param scale={0.64 + 0.36*hl}
.param iprim={162u*scale} isec={98u*scale}
.param ls1=1n ls2=1n

vsup vdd 0 {vdd}

* gate bias replicas, same L and finger width as the core
* Their sources and bodies return through vsw, so one source moves every gate by the same step.
iprim vdd vb1 {iprim}
xrep1 vb1 vb1 sw sw sg13_lv_nmos w=2u l=0.25u ng=1 m=1
isec vdd vb2 {isec}
xrep2 vb2 vb2 sw sw sg13_lv_nmos w=56u l=0.25u ng=28 m=1
vsw sw 0 dc 0

* IF port with its source resistance, no signal
rifp if_p 0 50
rifn if_n 0 50
xif if_p if_n g1p g1n g2p g2n vb1 vb2 0 if_input

* LO bases at vdd - 0.1 V through lo_input and a 100 uA sink
rlop lo_p 0 50
rlon lo_n 0 50
xlo vdd 0 lo_p lo_n lop lon lob lo_input
ilob lob 0 100u

* core with its tank coils and degeneration coils
xcore outp outn lop lon g1p g1n g2p g2n s1p s1n s2p s2n 0 mixer_core
xtankp vdd outp coil l=0.3n freq=24e9 q=12
xtankn vdd outn coil l=0.3n freq=24e9 q=12
vm1p s1p s1pc dc 0
vm2p s2p s2pc dc 0
xls1p s1pc 0 coil l={ls1} freq=2.4e9 q=12
xls2p s2pc 0 coil l={ls2} freq=2.4e9 q=12
xls1n s1n 0 coil l={ls1} freq=2.4e9 q=12
xls2n s2n 0 coil l={ls2} freq=2.4e9 q=12

.option reltol=1e-9 abstol=1e-15 vntol=1e-10 gmin=1e-15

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
