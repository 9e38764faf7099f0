Mixer core block with stand-in tank
.param hl=1
.include ../spice/prolinea.spice
.include ../build/netlist/mixer_core.spice
.include ../build/netlist/if_input.spice
.include ../build/netlist/lo_input.spice

.param scale={0.64 + 0.36*hl}
.param iprim={162u*scale} isec={98u*scale}
.param ls1=1n ls2=1n

vsup vdd 0 {vdd}

* gate bias replicas on their own supply
vref ref 0 {vdd}
iprim ref vb1 {iprim}
xrep1 vb1 vb1 0 0 sg13_lv_nmos w=2u l=0.25u ng=1 m=1
isec ref vb2 {isec}
xrep2 vb2 vb2 0 0 sg13_lv_nmos w=56u l=0.25u ng=28 m=1

* IF at -20 dBm from 100 ohm differential
vifp ifp_src 0 dc 0 sin(0 44.7m 2.4g)
vifn ifn_src 0 dc 0 sin(0 -44.7m 2.4g)
rifp ifp_src if_p 50
rifn ifn_src if_n 50
xif if_p if_n g1p g1n g2p g2n vb1 vb2 0 if_input

* LO at 0 dBm from 100 ohm differential
vlop lop_src 0 dc 0 sin(0 0.447 21.6g)
vlon lon_src 0 dc 0 sin(0 -0.447 21.6g)
rlop lop_src lo_p 50
rlon lon_src lo_n 50
xlo vdd 0 lo_p lo_n lop lon lob lo_input
ilob lob 0 100u

* core and degeneration coils
xcore outp outn lop lon g1p g1n g2p g2n s1p s1n s2p s2n 0 mixer_core
xls1p s1p 0 coil l={ls1} freq=2.4e9 q=12
xls2p s2p 0 coil l={ls2} freq=2.4e9 q=12
xls1n s1n 0 coil l={ls1} freq=2.4e9 q=12
xls2n s2n 0 coil l={ls2} freq=2.4e9 q=12

* stand-in tank, loaded Q near 5.5 at 24 GHz
xtankp vdd outp coil l=0.3n freq=24e9 q=12
xtankn vdd outn coil l=0.3n freq=24e9 q=12
xctank outp outn cap_cmim w=6.3u l=6.3u m=1
xrdp vdd outp 0 rppd w=2u l=3.3u b=0 m=1
xrdn vdd outn 0 rppd w=2u l=3.3u b=0 m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) i(vsup)

* three whole 416.67 ps periods after 1.25 ns of settling
tran 0.25p 2.5n 1.25n 0.5p
linearize v(outp) v(outn) i(vsup)
let vd = v(outp) - v(outn)
let wc = 2*pi*24e9*time
let wl = 2*pi*19.2e9*time

* amplitude of the upper and lower sidebands
let vout_24g_v = 2*sqrt(mean(vd*cos(wc))^2 + mean(vd*sin(wc))^2)
let vout_19g_v = 2*sqrt(mean(vd*cos(wl))^2 + mean(vd*sin(wl))^2)
let idd_ma = -mean(i(vsup))*1e3
echo "vout_24g_v = $&vout_24g_v"
echo "vout_19g_v = $&vout_19g_v"
echo "idd_ma = $&idd_ma"
.endc
.end
