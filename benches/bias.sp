Bias generator currents
.include ../build/netlist/bias_gen.spice
.include ../build/netlist/mixer_ctrl.spice
.include ../build/netlist/ef_buffer.spice
.param hl=1

* supply, with the block's own supply current measured
vsup vdd 0 {vdd}
vblock vdd vdd_bias 0

* controls through kit buffers and the logic
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
vhl hl_src 0 pwl(0 0 5n 0 5.1n {hl*vdd})
xen_buffer en en_src vdd 0 sg13g2_buf_1
xhl_buffer hl hl_src vdd 0 sg13g2_buf_1
xctrl en hl on on_n hi hi_n vdd 0 mixer_ctrl

xbias vdd_bias 0 en hl on on_n hi hi_n vb1 vb2 lob ibf bias_gen

* gate bias lines into bias resistors and DC block
rg1 vb1 g1 5k
cg1 g1 0 3p
rg2 vb2 g2 5k
cg2 g2 0 3p

* LO-bias resistor from vdd
rlob vdd lob_meter 1k
vlob lob_meter lob 0

* follower sinks with their diode, bases at vdd and emitters free
vibf ibf ibf_diode 0
vfollow vdd vdd_follow 0
xbuf vdd_follow 0 vdd vdd rf_p rf_n ibf_diode ef_buffer

.control
set num_threads=1
save vb1 vb2 xbias.vbe2 xbias.vrep @n.xbias.xmnv1.nsg13_lv_nmos[ids] @n.xbias.xmnv2.nsg13_lv_nmos[ids] @n.xbias.xmnref.nsg13_lv_nmos[ids] vblock#branch vlob#branch vibf#branch vfollow#branch
tran 0.2n 400n 0 0.25n

* average over the settled tail
let late = time ge 350n
let iref = @n.xbias.xmnref.nsg13_lv_nmos[ids]
let ivb1 = @n.xbias.xmnv1.nsg13_lv_nmos[ids]
let ivb2 = @n.xbias.xmnv2.nsg13_lv_nmos[ids]
let idd = vblock#branch
let ilob = vlob#branch
let iibf = vibf#branch
let ref_avg = mean(iref*late)/mean(late)
let vb1_avg = mean(ivb1*late)/mean(late)
let vb2_avg = mean(ivb2*late)/mean(late)
let lob_avg = mean(ilob*late)/mean(late)
let ibf_avg = mean(iibf*late)/mean(late)
let sink_avg = mean(vfollow#branch*late)/mean(late)
let idd_avg = mean(idd*late)/mean(late)
let vb1_volt = mean(v(vb1)*late)/mean(late)
let vb2_volt = mean(v(vb2)*late)/mean(late)
let ref_ua = ref_avg*1e6
let i_vb1_ua = vb1_avg*1e6
let i_vb2_ua = vb2_avg*1e6
let i_lob_ua = lob_avg*1e6
let i_ibf_ua = ibf_avg*1e6
let i_sink_ma = sink_avg*1e3/2
let vb1_v = vb1_volt
let vb2_v = vb2_volt
let vbe2_v = mean(v(xbias.vbe2)*late)/mean(late)
let vrep_v = mean(v(xbias.vrep)*late)/mean(late)
let idd_ua = idd_avg*1e6
echo "ref_ua = $&ref_ua"
echo "i_vb1_ua = $&i_vb1_ua"
echo "i_vb2_ua = $&i_vb2_ua"
echo "i_lob_ua = $&i_lob_ua"
echo "i_ibf_ua = $&i_ibf_ua"
echo "i_sink_ma = $&i_sink_ma"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vbe2_v = $&vbe2_v"
echo "vrep_v = $&vrep_v"
echo "idd_ua = $&idd_ua"
.endc
.end
