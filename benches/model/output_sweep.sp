Tank and followers driven by both sidebands in current steps
.param hl=1 idrive=0.1m
.option method=trap reltol=1e-4

* supplies and controls
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers

* IF port quiet, LO at 0 dBm
* The switching quad's common-mode current at twice the LO swings the follower
* emitters together, which lowers their gain in the low-power range.
xif if_p if_n emf_p emf_n if_source peak=0
xlo lo_p lo_n lo_source peak=0.4472

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

* upper and lower sideband currents into the collectors, equal as the quad makes them
iupper xdut.outn xdut.outp dc 0 sin(0 {idrive} 24g)
ilower xdut.outn xdut.outp dc 0 sin(0 {idrive} 19.2g)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let drive = 0.1m
let count = 0

* step each sideband's current from 0.1 to 4.1 mA peak in eight steps
while drive < 4.2m
  alterparam idrive = $&drive
  reset
  save v(rf_p) v(rf_n)
  tran 1p 1.25n 0.4n 2p
  let vout = v(rf_p) - v(rf_n)
  let isideband = 0*vout + drive
  wrdata output_step_{$&count}.txt vout isideband
  let drive = drive*1.7
  let count = count + 1
end
.endc
.end
