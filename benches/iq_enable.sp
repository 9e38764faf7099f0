Enable edge to RF output of the quadrature top
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 edge=1
.option method=trap reltol=1e-3

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* en rises at 2 ns with 100 ps edges, or is held high for the reference
ven en_in 0 pwl(0 {(1-edge)*vdd} 2n {(1-edge)*vdd} 2.1n {vdd})
vhl hl_in 0 {hl*vdd}
xpins en hl en_in hl_in vdrv pin_drivers
xif ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n if_quadrature peak=44.72m
xlo lo_p lo_n lo_source peak=0.4472

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n 100

* Both runs use reltol 1e-3, as in the double-sideband top's enable bench,
* because the edge run is read against a reference run of the same tolerance.

* The run with the edge pauses every six 416.67 ps windows from 12 ns and
* stops once each of its last 24 windows lies within 0.08 dB of the reference
* level, or at 130 ns. These sums only decide the stop. The post-processing
* measures the record again and fails unless its last 24 windows lie within
* 0.1 dB of the reference level.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let win = 1/2.4e9
let omega = 2*pi*24e9

* reference run with en held high
alterparam edge = 0
reset
save v(rf_p) v(rf_n)
tran 2p 8n 0 2p
let vout = v(rf_p) - v(rf_n)
wrdata enable_ref.txt vout

* reference level, the mean of the last 8 windows
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let fc = (vout[0,n-2]*cos(omega*t0) + vout[1,n-1]*cos(omega*t1))/2
let fs = (vout[0,n-2]*sin(omega*t0) + vout[1,n-1]*sin(omega*t1))/2
let count = floor(time[n-1]/win + 1e-9)
let total = 0
let j = count - 8
while j lt count
  let a = j*win
  let span = t1 - (t1 - a - win)*(t1 gt (a + win)) - t0 + (t0 - a)*(t0 lt a)
  let span = span*(span gt 0)
  let total = total + 2*sqrt(mean(span*fc)^2 + mean(span*fs)^2)*(n-1)/win
  let j = j + 1
end
let final = total/8
set final = "$&final"
echo "reference level $final V"

* run with the en edge, stopped by count of windows
* ngspice reports the first pause as "Too many iterations without convergence",
* left over from the operating point's gmin stepping. The run resumes normally.
alterparam edge = 1
reset
delete all
save v(rf_p) v(rf_n)
stop when time > 12n
tran 2p 130n 0 2p
let check = 24
let pause = 12n
while pause lt 130n
  let vout = v(rf_p) - v(rf_n)
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let fc = (vout[0,n-2]*cos(omega*t0) + vout[1,n-1]*cos(omega*t1))/2
  let fs = (vout[0,n-2]*sin(omega*t0) + vout[1,n-1]*sin(omega*t1))/2
  let worst = 0
  let j = check - 24
  while j lt check
    let a = 2n + j*win
    let span = t1 - (t1 - a - win)*(t1 gt (a + win)) - t0 + (t0 - a)*(t0 lt a)
    let span = span*(span gt 0)
    let level = 2*sqrt(mean(span*fc)^2 + mean(span*fs)^2)*(n-1)/win
    let error = abs(db(level/$final))
    let worst = worst + (error - worst)*(error gt worst)
    let j = j + 1
  end
  echo "$&check windows after the edge, the last 24 within $&worst dB"
  if worst le 0.08
    break
  end
  let check = check + 6
  let pause = 2n + check*win
  delete all
  stop when time > $&pause
  resume
end
let vout = v(rf_p) - v(rf_n)
wrdata enable.txt vout
.endc
.end
