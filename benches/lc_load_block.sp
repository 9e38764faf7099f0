LC load resonance with the top's half coils
.param cload=67f rload=-2.9k

* Lumped coil, as in the top
.subckt coil a b l=1n freq=24e9 q=12
l1 a mid {l}
r1 mid b {2*3.14159265*freq*l/q}
.ends coil

vsup vdd 0 {vdd}

* tank: half coils to the centre tap, the block across them
xltp outp vdd coil l=0.45n freq=24e9 q=12
xltn outn vdd coil l=0.45n freq=24e9 q=12
xdut vdd 0 outp outn lc_load

* quad collectors, follower bases and collector routes, per side
* 67 fF and -2.9 kohm are what the extracted signal path with the push-pull
* buffer and the routes' 22 fF estimate present at each tank node at 24 GHz,
* typical, high-linearity, with the quad switched. The push-pull followers take
* the conductance below zero, -0.41 mS with 61 fF at fast_cold, while slow_hot
* gives +0.12 mS with 74 fF. The whole circuit's peak therefore moves about
* 0.7 GHz further down at slow_hot and 0.8 GHz further up at fast_cold than here.
cloadp outp 0 {cload}
cloadn outn 0 {cload}
rloadp outp 0 {rload}
rloadn outn 0 {rload}

* differential test current
iinjp 0 outp dc 0 ac 1
iinjn 0 outn dc 0 ac 1 180

.control
set num_threads=1
save outp outn
ac lin 601 10g 40g

* resonance where the differential impedance turns real
let zdiff = v(outp) - v(outn)
let zmag = mag(zdiff)
let zphase = ph(zdiff)
meas ac f0 when zphase=0
meas ac zpeak max zmag
meas ac rp24 find zmag at=24e9

* loaded Q from the half-power points
let zhalf = zpeak/sqrt(2)
meas ac flow when zmag=zhalf rise=1
meas ac fhigh when zmag=zhalf fall=1

let f0_ghz = f0/1e9
let q_loaded = f0/(fhigh - flow)
echo "f0_ghz = $&f0_ghz"
echo "zpeak_ohm = $&zpeak"
echo "z24_ohm = $&rp24"
echo "q_loaded = $&q_loaded"
.endc
.end
