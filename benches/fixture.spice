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
