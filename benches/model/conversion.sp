Conversion into held collectors
.param hl=1
.option method=trap reltol=1e-4

* supplies and controls
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers

* IF at -20 dBm, LO at 0 dBm
xif if_p if_n emf_p emf_n if_source peak=44.72m
xlo lo_p lo_n lo_source peak=0.4472

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

* hold the collectors at vdd
* One milliohm against the tank's tens of ohms takes the whole collector current, and
* keeps the coils out of a loop of voltage sources.
rholdp xdut.outp holdp 1m
rholdn xdut.outn holdn 1m
vholdp holdp vdd 0
vholdn holdn vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf_p) v(emf_n) i(vholdp) i(vholdn)
tran 1p 3n 1.2n 1p

* port current, half the difference of the collector currents as the tank sees it
let emf = v(emf_p) - v(emf_n)
let icollector = (i(vholdn) - i(vholdp))/2
wrdata conversion.txt emf icollector
.endc
.end
