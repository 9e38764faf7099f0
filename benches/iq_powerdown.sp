Power-down supply current of the quadrature top
.include ../spice/prolinea.spice
.include ../spice/prolinea_iq.spice
.include ../spice/leaves.spice
.include fixture.spice
.param hl=1 release=0
.option method=trap reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* en falls at 5 ns, driven low or released through a kit tri-state buffer
ven en_in 0 pwl(0 {vdd} 5n {vdd} 5.1n {release*vdd})
vte en_off 0 pwl(0 0 5n 0 5.1n {release*vdd})
xen en en_in en_off vdrv 0 sg13g2_ebufn_2
vhl hl_in 0 {hl*vdd}
xhl hl hl_in vdrv 0 sg13g2_buf_1

* IF I and IF Q at -20 dBm each and LO at 0 dBm from 100 ohm differential sources,
* each stopped at a zero crossing of its own about 2 ns after the edge, so that the
* rest of the run takes long steps
* IF Q lags IF I by a quarter period, so it starts and stops 104.17 ps later.
bifip emi_p 0 v = 44.72m*sin(2*pi*2.4e9*time)*(time < 7.0833333n ? 1 : 0)
bifin emi_n 0 v = -44.72m*sin(2*pi*2.4e9*time)*(time < 7.0833333n ? 1 : 0)
rifip emi_p ifi_p 50
rifin emi_n ifi_n 50
bifqp emq_p 0 v = 44.72m*sin(2*pi*2.4e9*(time - 104.1667p))*(time > 104.1667p ? 1 : 0)*(time < 7.1875n ? 1 : 0)
bifqn emq_n 0 v = -44.72m*sin(2*pi*2.4e9*(time - 104.1667p))*(time > 104.1667p ? 1 : 0)*(time < 7.1875n ? 1 : 0)
rifqp emq_p ifq_p 50
rifqn emq_n ifq_n 50
blop lo_emf_p 0 v = 0.4472*sin(2*pi*21.6e9*time)*(time < 7.0833333n ? 1 : 0)
blon lo_emf_n 0 v = -0.4472*sin(2*pi*21.6e9*time)*(time < 7.0833333n ? 1 : 0)
rlop lo_emf_p lo_p 50
rlon lo_emf_n lo_n 50

xdut vdd 0 ifi_p ifi_n ifq_p ifq_n lo_p lo_n rf_p rf_n en hl prolinea_iq
rload rf_p rf_n 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Allow 100 ps steps once the sources stop. Without a limit of its own the run
* was held to the 10 ps print step and took three times as long.
foreach range 0 1
  foreach way 0 1
    alterparam hl = $range
    alterparam release = $way
    reset
    save i(vsup) v(en)
    tran 10p 160n 0 100p
    let idd = -i(vsup)
    let en_pin = v(en)
    wrdata pd_{$range}_{$way}.txt idd en_pin
  end
end
.endc
.end
