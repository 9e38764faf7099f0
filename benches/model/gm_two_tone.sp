Transconductance stage, two IF tones 10 MHz apart
.param hl=1 tone=44.72m
.option method=trap reltol=1e-4

* supplies and controls
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers

* two tones from 50 ohm a side
* The LO port stays quiet, so the quad sits balanced and the drain current is read
* in the degeneration coils.
v1p emf_p mid_p sin(0 {tone} 2.39g)
v2p mid_p 0 sin(0 {tone} 2.40g)
v1n emf_n mid_n sin(0 {-tone} 2.39g)
v2n mid_n 0 sin(0 {-tone} 2.40g)
rsp emf_p if_p 50
rsn emf_n if_n 50
xlo lo_p lo_n lo_source peak=0

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf_p) v(emf_n) l.xdut.xls1p.l1#branch l.xdut.xls1n.l1#branch l.xdut.xls2p.l1#branch l.xdut.xls2n.l1#branch

* 100 ns window after 2 ns of settling, whole periods of both tones
* A 10 ps step ceiling moved g3 by 2 % against 5 ps at half the time.
tran 10p 102n 1.9n 10p
let emf = v(emf_p) - v(emf_n)
let idrain = l.xdut.xls1p.l1#branch + l.xdut.xls2p.l1#branch - l.xdut.xls1n.l1#branch - l.xdut.xls2n.l1#branch
wrdata gm_two_tone.txt emf idrain
.endc
.end
