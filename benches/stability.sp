Tank node admittance, 1 to 100 GHz
.include ../spice/prolinea.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, IF and LO ports terminated by their sources at rest
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif if_p if_n emf_p emf_n if_source peak=0
xlo lo_p lo_n lo_source peak=0

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n 100

* test current into the tank nodes, the quad at its LO crossing
iinjp 0 xdut.outp dc 0 ac 1
iinjn 0 xdut.outn dc 0 ac 1 180

.control
set num_threads=1
save xdut.outp xdut.outn
ac dec 100 1g 100g

* take the half-circuit conductance of each mode in mS
let gdiff = real(2/(v(xdut.outp)-v(xdut.outn)))*1000
alter iinjn acphase=0
ac dec 100 1g 100g
let gcommon = real(2/(v(xdut.outp)+v(xdut.outn)))*1000

* find the least of both modes and where it falls
let gmin_diff = vecmin(ac1.gdiff)
let gmin_common = vecmin(gcommon)
let freq = real(frequency)
let index = 0
let fmin_diff = 0
let fmin_common = 0
while index < length(freq)
  if ac1.gdiff[index] = gmin_diff
    let fmin_diff = freq[index]/1e9
  end
  if gcommon[index] = gmin_common
    let fmin_common = freq[index]/1e9
  end
  let index = index + 1
end
if gmin_diff < gmin_common
  let min_conductance_ms = gmin_diff
  let min_frequency_ghz = fmin_diff
else
  let min_conductance_ms = gmin_common
  let min_frequency_ghz = fmin_common
end
echo "diff_min_ms = $&gmin_diff"
echo "diff_min_ghz = $&fmin_diff"
echo "common_min_ms = $&gmin_common"
echo "common_min_ghz = $&fmin_common"
echo "min_conductance_ms = $&min_conductance_ms"
echo "min_frequency_ghz = $&min_frequency_ghz"
.endc
.end
