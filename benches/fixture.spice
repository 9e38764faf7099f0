* Bench sources and load

* IF tone from a 100 ohm differential source
.subckt if_source if_p if_n emf_p emf_n peak=44.72m
vp emf_p 0 sin(0 {peak} 2.4g)
vn emf_n 0 sin(0 {-peak} 2.4g)
rp emf_p if_p 50
rn emf_n if_n 50
.ends if_source

* LO from a 100 ohm differential source, 0 dBm available at 0.447 V peak a side
.subckt lo_source lo_p lo_n peak=0.4472
vp emf_p 0 sin(0 {peak} 21.6g)
vn emf_n 0 sin(0 {-peak} 21.6g)
rp emf_p lo_p 50
rn emf_n lo_n 50
.ends lo_source

* en and hl pins through kit buffers on their own supply
.subckt pin_drivers en hl en_in hl_in vdrv
xen en en_in vdrv 0 sg13g2_buf_1
xhl hl hl_in vdrv 0 sg13g2_buf_1
.ends pin_drivers

* IF I and IF Q from two 100 ohm differential sources, Q lagging I by 90 degrees
* ion and qon silence one port for a run of one core alone.
* Q is delayed by a quarter period rather than phase-shifted, so that neither source
* steps at t = 0 and leaves its DC blocks charged by the operating point.
.subckt if_quadrature ifi_p ifi_n ifq_p ifq_n emi_p emi_n emq_p emq_n peak=44.72m ion=1 qon=1
vip emi_p 0 sin(0 {ion*peak} 2.4g)
vin emi_n 0 sin(0 {-ion*peak} 2.4g)
vqp emq_p 0 sin(0 {qon*peak} 2.4g 104.1667p)
vqn emq_n 0 sin(0 {-qon*peak} 2.4g 104.1667p)
rip emi_p ifi_p 50
rin emi_n ifi_n 50
rqp emq_p ifq_p 50
rqn emq_n ifq_n 50
.ends if_quadrature
