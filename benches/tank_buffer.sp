Tank and follower buffer
.include ../spice/prolinea.spice
.include ../build/netlist/lc_load.spice
.include ../build/netlist/ef_buffer.spice

.param hl=1
.param icore={hl > 0.5 ? 2.5m : 1.6m}
.param ibias={hl > 0.5 ? 100u : 33u}
.param nxquad=2

* supplies, split so that the buffer current reads alone
vsup vdd 0 {vdd}
vbuf vddbuf 0 {vdd}

* tank and buffer with the 100 ohm load
xload vdd 0 outp outn lc_load
xltp outp vdd coil l=0.3n freq=24e9 q=12
xltn outn vdd coil l=0.3n freq=24e9 q=12
xbuffer vddbuf 0 outp outn rf_p rf_n ibf ef_buffer
rload rf_p rf_n 100
ibuffer vdd ibf {ibias}

* quad stand-in at the LO crossing, bases at vdd - 0.1 V from the LO termination
vlob lob 0 {vdd-0.1}
rlop lob lop 25
rlon lob lon 25
xq1 outp lop tp 0 npn13G2 Nx={nxquad}
xq2 outn lon tp 0 npn13G2 Nx={nxquad}
xq3 outn lop tn 0 npn13G2 Nx={nxquad}
xq4 outp lon tn 0 npn13G2 Nx={nxquad}
itp tp 0 {icore}
itn tn 0 {icore}
ctp tp 0 80f
ctn tn 0 80f

* differential drive into the collectors, both sidebands at equal current
iusbp 0 outp dc 0 ac 1 sin(0 0 24g 0 0 0)
iusbn 0 outn dc 0 ac 1 180 sin(0 0 24g 0 0 180)
ilsbp 0 outp dc 0 sin(0 0 19.2g 0 0 0)
ilsbn 0 outn dc 0 sin(0 0 19.2g 0 0 180)

.control
set num_threads=1
option method=gear reltol=1e-4

* read the bias point
op
let supply_ma = -(i(vsup) + i(vbuf)) * 1000
let buffer_ma = -i(vbuf) * 1000
let emitter_v = v(rf_p)
echo "supply_ma = $&supply_ma"
echo "buffer_ma = $&buffer_ma"
echo "emitter_v = $&emitter_v"

* find resonance and loaded Q from the differential transimpedance
ac dec 400 5g 60g
let ztank = abs(v(outp)-v(outn))
let zrf = abs(v(rf_p)-v(rf_n))
let phase = cph(v(outp)-v(outn))
meas ac resonance_hz when phase=0 fall=1
meas ac ztank_peak max ztank
let half = ztank_peak/sqrt(2)
meas ac flow when ztank=half rise=1
meas ac fhigh when ztank=half fall=last
meas ac ztank_24g find ztank at=24e9
meas ac zrf_24g find zrf at=24e9
meas ac zrf_19g find zrf at=19.2e9
let resonance_ghz = resonance_hz/1e9
let loaded_q = resonance_hz/(fhigh-flow)
let buffer_gain_db = 20*log10(zrf_24g/ztank_24g)
let lsb_rejection_db = 20*log10(zrf_24g/zrf_19g)
echo "resonance_ghz = $&resonance_ghz"
echo "loaded_q = $&loaded_q"
echo "buffer_gain_db = $&buffer_gain_db"
echo "lsb_rejection_db = $&lsb_rejection_db"

* step the drive and find where the buffer alone has lost 1 dB
setplot const
let drive = 1e-4*(1.2^vector(24))
let gain_lin = drive*0
let out_amp = drive*0
let vce_peak = drive*0
let step = 0
while step < length(drive)
  let a = drive[step]
  alter @iusbp[sin] = [ 0 $&a 24g 0 0 0 ]
  alter @iusbn[sin] = [ 0 $&a 24g 0 0 180 ]
  alter @ilsbp[sin] = [ 0 $&a 19.2g 0 0 0 ]
  alter @ilsbn[sin] = [ 0 $&a 19.2g 0 0 180 ]
  save outp outn rf_p rf_n tp tn
  tran 0.5p 1.5n 1.0833333n
  set run = $curplot

  * take the 24 GHz amplitudes over whole 208.33 ps periods
  let w = 2*pi*24e9
  let vtank = v(outp)-v(outn)
  let vrf = v(rf_p)-v(rf_n)
  let at = 2*sqrt(mean(vtank*cos(w*time))^2 + mean(vtank*sin(w*time))^2)
  let ar = 2*sqrt(mean(vrf*cos(w*time))^2 + mean(vrf*sin(w*time))^2)
  let vce = vecmax(v(outp)-v(tp))
  let vce2 = vecmax(v(outn)-v(tn))
  if vce2 > vce
    let vce = vce2
  end
  set amp_tank = "$&at"
  set amp_rf = "$&ar"
  set vce_run = "$&vce"

  setplot const
  let gain_lin[step] = $amp_rf/$amp_tank
  let out_amp[step] = $amp_rf
  let vce_peak[step] = $vce_run
  destroy $run
  if 20*log10(gain_lin[step]/gain_lin[0]) < -1.5
    break
  end
  let step = step + 1
end
let last = step

* interpolate the 1 dB point
let g0 = gain_lin[0]
let drop = 20*log10(gain_lin/g0)
let step = 1
let found = 0
let out_1db = 0
let vce_1db = 0
while step < length(drive)
  if step > last
    break
  end
  if found = 0
    if drop[step] < -1
      let k = (-1 - drop[step-1])/(drop[step]-drop[step-1])
      let out_1db = out_amp[step-1] + k*(out_amp[step]-out_amp[step-1])
      let vce_1db = vce_peak[step-1] + k*(vce_peak[step]-vce_peak[step-1])
      let found = 1
    end
  end
  let step = step + 1
end
* print nothing for the 1 dB point when the sweep found none
if found = 0
  echo "no 1 dB point within the drive steps"
else
  let op1db_dbm = 10*log10((out_1db^2/2)/100/1e-3)
  echo "buffer_out_1db_v = $&out_1db"
  echo "buffer_op1db_dbm = $&op1db_dbm"
  echo "vce_at_1db_v = $&vce_1db"
end
.endc
.end
