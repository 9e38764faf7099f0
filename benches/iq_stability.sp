Tank node admittance of the quadrature top, 1 to 100 GHz
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 switch=50m
.csparam switch_amps={switch}

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, IF and LO ports terminated by their sources at rest
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n if_quadrature peak=0
xlo lo_p lo_n lo_source peak=0

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n 100

* test current into the tank nodes, both quads at their LO crossing
iinjp 0 xdut.outp dc 0 ac 1
iinjn 0 xdut.outn dc 0 ac 1 180

* offset both quads' bases for the tank's peak, at zero until the last sweep
* The bases are tied to lob through coils of a few ohms, so switching the quads
* takes tens of milliamps where the double-sideband top's base resistors took 100 uA.
ioffip 0 xdut.loip dc 0
ioffin xdut.loin 0 dc 0
ioffqp 0 xdut.loqp dc 0
ioffqn xdut.loqn 0 dc 0

.control
set num_threads=1
save xdut.outp xdut.outn xdut.loip xdut.loin xdut.loqp xdut.loqn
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

* sweep the tank's differential impedance finely, first with the quads at their
* crossing, then both switched
* The quads spend most of each LO period switched, so the second peak, not the one
* at the crossing, is where the tank sits for the signal.
alter iinjn acphase=180
foreach current 0 $&switch_amps
  alter ioffip dc=$current
  alter ioffin dc=$current
  alter ioffqp dc=$current
  alter ioffqn dc=$current
  ac lin 241 18g 30g
  let zdiff = mag(v(xdut.outp)-v(xdut.outn))
  let zpeak = vecmax(zdiff)
  let peak = 0
  let index = 0
  while index < length(zdiff)
    if zdiff[index] = zpeak
      let peak = index
    end
    let index = index + 1
  end

  * interpolate the peak through its neighbours
  let fstep = real(frequency[1] - frequency[0])
  let zlow = zdiff[peak-1]
  let zhigh = zdiff[peak+1]
  let fpeak = (real(frequency[peak]) + fstep*0.5*(zlow-zhigh)/(zlow-2*zpeak+zhigh))/1e9
  * echo each sweep's figures now, since the next sweep starts a new plot
  if $current = 0
    echo "tank_peak_crossing_ghz = $&fpeak"
  else
    let zdrop = 20*log10(zpeak/zdiff[120])
    echo "tank_peak_ghz = $&fpeak"
    echo "tank_peak_ohm = $&zpeak"
    * 24 GHz is point 120 of the fine sweep
    echo "tank_drop_24_db = $&zdrop"
  end
end

* check the offset that both quads' bases took
op
let base_offset_i_v = v(xdut.loip) - v(xdut.loin)
let base_offset_q_v = v(xdut.loqp) - v(xdut.loqn)
echo "base_offset_i_v = $&base_offset_i_v"
echo "base_offset_q_v = $&base_offset_q_v"
.endc
.end
