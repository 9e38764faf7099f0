Transconductance stage, one IF tone in power steps
.param hl=1 ifpeak=14.14m
.option method=trap reltol=1e-4

* supplies and controls
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers

* stepped IF, LO port quiet
xif if_p if_n emf_p emf_n if_source peak={ifpeak}
xlo lo_p lo_n lo_source peak=0

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pin = -20
let count = 0

* step the available IF power from -20 to +8 dBm
while pin < 9
  let peak = 0.5*sqrt(0.8*10^(pin/10))
  alterparam ifpeak = $&peak
  reset
  save v(emf_p) v(emf_n) l.xdut.xls1p.l1#branch l.xdut.xls1n.l1#branch l.xdut.xls2p.l1#branch l.xdut.xls2n.l1#branch
  tran 10p 2.85n 1.5n 10p
  let emf = v(emf_p) - v(emf_n)
  let idrain = l.xdut.xls1p.l1#branch + l.xdut.xls2p.l1#branch - l.xdut.xls1n.l1#branch - l.xdut.xls2n.l1#branch
  wrdata gm_step_{$&count}.txt emf idrain
  let pin = pin + 4
  let count = count + 1
end
.endc
.end
