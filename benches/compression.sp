Output compression in steps of IF power
.include ../spice/prolinea.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 ifpeak=14.14m lopeak=0.4472 rload=100
.csparam load_ohms={rload}
.csparam jump_dbm={-20+4*hl}
.option method=trap reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* controls, stepped IF, LO at 0 dBm unless set
ven en_in 0 {vdd}
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif if_p if_n emf_p emf_n if_source peak={ifpeak}
xlo lo_p lo_n lo_source peak={lopeak}

xdut vdd 0 if_p if_n lo_p lo_n rf_p rf_n en hl prolinea
rload rf_p rf_n {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set load = $&load_ohms
let pin = -24
let count = 0
let gain0 = 0
let go = 1

* step the IF up until the gain is well past 1 dB down
while go > 0
  let peak = 0.5*sqrt(0.8*10^(pin/10))
  alterparam ifpeak = $&peak
  reset
  save v(emf_p) v(emf_n) v(rf_p) v(rf_n) @rload[i] v(vdd) i(vsup) v(xdut.outp) v(xdut.outn) v(xdut.xcore.tp) v(xdut.xcore.tn)
  tran 1p 3n 1.3n 1p
  let emf_if = v(emf_p) - v(emf_n)
  let vout = v(rf_p) - v(rf_n)
  let iout = @rload[i]
  let idd = -i(vsup)
  let vsupply = v(vdd)
  let vce1 = v(xdut.outp) - v(xdut.xcore.tp)
  let vce2 = v(xdut.outn) - v(xdut.xcore.tp)
  let vce3 = v(xdut.outn) - v(xdut.xcore.tn)
  let vce4 = v(xdut.outp) - v(xdut.xcore.tn)
  wrdata step_{$&count}.txt emf_if vout iout idd vsupply vce1 vce2 vce3 vce4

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

  * jump from the reference step to -16 dBm (-20 dBm in low-power), since the
  * steps between lie well below every 1 dB point and their records are never read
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
