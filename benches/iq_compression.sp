Output compression of the quadrature top in steps of IF power
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 ifpeak=14.14m lopeak=0.4472 rload=100
.csparam load_ohms={rload}
.csparam start_dbm={-36+6*hl}
.csparam jump_dbm={-32+10*hl}
.option method=trap reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, both IF ports stepped together in quadrature, LO at 0 dBm unless set
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n if_quadrature peak={ifpeak}
xlo lo_p lo_n lo_source peak={lopeak}

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set load = $&load_ohms
let pin = $&start_dbm
let count = 0
let gain0 = 0
let go = 1

* step the IF up until the gain is well past 1 dB down
while go > 0
  let peak = 0.5*sqrt(0.8*10^(pin/10))
  alterparam ifpeak = $&peak
  reset
  save v(emi_p) v(emi_n) v(rf_p) v(rf_n) @rload[i] v(vdd) i(vsup) v(xdut.outp) v(xdut.outn)
  save v(xdut.xcorei.tp) v(xdut.xcorei.tn) v(xdut.xcoreq.tp) v(xdut.xcoreq.tn)
  tran 1p 3n 1.3n 1p
  let emf_if = v(emi_p) - v(emi_n)
  let vout = v(rf_p) - v(rf_n)
  let iout = @rload[i]
  let idd = -i(vsup)
  let vsupply = v(vdd)

  * both quads' collector-emitter voltages, the Q core's collectors crossed
  let vce1 = v(xdut.outp) - v(xdut.xcorei.tp)
  let vce2 = v(xdut.outn) - v(xdut.xcorei.tp)
  let vce3 = v(xdut.outn) - v(xdut.xcorei.tn)
  let vce4 = v(xdut.outp) - v(xdut.xcorei.tn)
  let vce5 = v(xdut.outn) - v(xdut.xcoreq.tp)
  let vce6 = v(xdut.outp) - v(xdut.xcoreq.tp)
  let vce7 = v(xdut.outp) - v(xdut.xcoreq.tn)
  let vce8 = v(xdut.outn) - v(xdut.xcoreq.tn)
  wrdata step_{$&count}.txt emf_if vout iout idd vsupply vce1 vce2 vce3 vce4 vce5 vce6 vce7 vce8

  * estimate the gain to decide on the next step; the figure comes from the record
  linearize vout
  let re = mean(vout*cos(2*pi*24e9*time))
  let im = mean(vout*sin(2*pi*24e9*time))
  let gain = 10*log10((re*re + im*im)*2/$load/1e-3) - pin
  if count = 0
    let gain0 = gain
  end
  echo "step $&count: $&pin dBm in, about $&gain dB"
  if gain < gain0 - 1.5
    let go = 0
  end
  let pin = pin + 2

  * jump from the reference step to -22 dBm (-32 dBm in low-power), since the
  * steps between lie well below every 1 dB point and their records are never read
  * Both cores drive the one tank, so the 1 dB point lies several dB lower in IF
  * power than in the double-sideband top, down to about -18 dBm in high-linearity
  * and -26 dBm in low-power, and the reference steps down with it.
  if count = 0
    let pin = $&jump_dbm
  end
  let count = count + 1
  if count > 20
    let go = 0
  end
end
.endc
.end
