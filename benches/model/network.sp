Tank, followers and core output as a two-port
.param hl=1 port1=1 port2=0
.option method=gear reltol=1e-4

* supplies and controls
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers

* IF and LO ports quiet and terminated
xif if_p if_n emf_p emf_n if_source peak=0
xlo lo_p lo_n lo_source peak=0

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea

* port 1 at the collectors, port 2 at the RF pins, both open
iport1 xdut.outn xdut.outp dc 0 ac {port1}
iport2 rf_n rf_p dc 0 ac {port2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive each port in turn, 0.1 to 60 GHz in 0.1 GHz steps
ac lin 600 0.1g 60g
let v1re = real(v(xdut.outp) - v(xdut.outn))
let v1im = imag(v(xdut.outp) - v(xdut.outn))
let v2re = real(v(rf_p) - v(rf_n))
let v2im = imag(v(rf_p) - v(rf_n))
wrdata network_port1.txt v1re v1im v2re v2im
alterparam port1 = 0
alterparam port2 = 1
reset
ac lin 600 0.1g 60g
let v1re = real(v(xdut.outp) - v(xdut.outn))
let v1im = imag(v(xdut.outp) - v(xdut.outn))
let v2re = real(v(rf_p) - v(rf_n))
let v2im = imag(v(rf_p) - v(rf_n))
wrdata network_port2.txt v1re v1im v2re v2im
.endc
.end
