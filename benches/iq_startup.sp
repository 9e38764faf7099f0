Bias generator start-up under the quadrature top's gate-bias load
.include ../build/netlist/bias_gen.spice
.include ../build/netlist/mixer_ctrl.spice
.include ../build/netlist/if_input.spice
.param hl=1
.param ramp_start=10n ramp_end=110n en_edge=20n

* follower sinks as drawn in ef_buffer, drains at the supply
* The followers themselves are left out: their self-heating gives no operating point at zero supply and -40 C.
.subckt sink_load vdd vss ibf
xdiode drain ibf vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xseries ibf vdd drain vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xsinkp vdd gatep vss vss sg13_lv_nmos w=96u l=0.13u ng=24 m=1
xsinkn vdd gaten vss vss sg13_lv_nmos w=96u l=0.13u ng=24 m=1
xgatep gatep ibf vss rsil w=1e-6 l=10e-6 m=1 b=0
xgaten gaten ibf vss rsil w=1e-6 l=10e-6 m=1 b=0
.ends sink_load

* gate-bias lines of the quadrature top, four DC blocks on each through the IF inputs
* Each IF pin sees the 50 ohm of its source.
.subckt gate_load vb1 vb2 vss
xifi ifi_p ifi_n g1ip g1in g2ip g2in vb1 vb2 vss if_input
xifq ifq_p ifq_n g1qp g1qn g2qp g2qn vb1 vb2 vss if_input
rifip ifi_p vss 50
rifin ifi_n vss 50
rifqp ifq_p vss 50
rifqn ifq_n vss 50
cw_vb1 vb1 vss 30f
cw_vb2 vb2 vss 30f
.ends gate_load

* run 1, supply ramp with en tied to the supply
* Start the ramp at 10 mV: from 0 V the cold npn13G2 at zero current gives no operating point beside the steady instance.
vramp vdd_ramp 0 pwl(0 10m {ramp_start} 10m {ramp_end} {vdd})
xen_buffer_ramp en_ramp vdd_ramp vdd_ramp 0 sg13g2_buf_1
xhl_buffer_ramp hl_ramp hl_ramp_src vdd_ramp 0 sg13g2_buf_1
bhl_ramp hl_ramp_src 0 v={hl}*v(vdd_ramp)
xctrl_ramp en_ramp hl_ramp on_ramp on_n_ramp hi_ramp hi_n_ramp vdd_ramp 0 mixer_ctrl
xbias_ramp vdd_ramp 0 en_ramp hl_ramp on_ramp on_n_ramp hi_ramp hi_n_ramp vb1_ramp vb2_ramp lob_ramp ibf_ramp bias_gen
xgates_ramp vb1_ramp vb2_ramp 0 gate_load
rlob_ramp vdd_ramp lob_meter_ramp 1k
vlob_ramp lob_meter_ramp lob_ramp 0
vibf_ramp ibf_ramp ibf_diode_ramp 0
xsinks_ramp vdd_ramp 0 ibf_diode_ramp sink_load

* run 2, en edge with the supply on, 100 ps edges
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 {en_edge} 0 {en_edge+100p} {vdd})
vhl hl_src 0 {hl*vdd}
xen_buffer en en_src vdd 0 sg13g2_buf_1
xhl_buffer hl hl_src vdd 0 sg13g2_buf_1
xctrl en hl on on_n hi hi_n vdd 0 mixer_ctrl
xbias vdd 0 en hl on on_n hi hi_n vb1 vb2 lob ibf bias_gen
xgates vb1 vb2 0 gate_load
rlob vdd lob_meter 1k
vlob lob_meter lob 0
vibf ibf ibf_diode 0
xsinks vdd 0 ibf_diode sink_load

* steady state, supplied and enabled from the start, same loads
xen_buffer_steady en_steady vdd vdd 0 sg13g2_buf_1
xhl_buffer_steady hl_steady hl_src vdd 0 sg13g2_buf_1
xctrl_steady en_steady hl_steady on_steady on_n_steady hi_steady hi_n_steady vdd 0 mixer_ctrl
xbias_steady vdd 0 en_steady hl_steady on_steady on_n_steady hi_steady hi_n_steady vb1_steady vb2_steady lob_steady ibf_steady bias_gen
xgates_steady vb1_steady vb2_steady 0 gate_load
rlob_steady vdd lob_meter_steady 1k
vlob_steady lob_meter_steady lob_steady 0
vibf_steady ibf_steady ibf_diode_steady 0
xsinks_steady vdd 0 ibf_diode_steady sink_load

.control
set num_threads=1
save @n.xbias.xmnref.nsg13_lv_nmos[ids] @n.xbias.xmnv1.nsg13_lv_nmos[ids] @n.xbias.xmnv2.nsg13_lv_nmos[ids] vlob#branch vibf#branch
save @n.xbias_ramp.xmnref.nsg13_lv_nmos[ids] @n.xbias_ramp.xmnv1.nsg13_lv_nmos[ids] @n.xbias_ramp.xmnv2.nsg13_lv_nmos[ids] vlob_ramp#branch vibf_ramp#branch
save @n.xbias_steady.xmnref.nsg13_lv_nmos[ids] @n.xbias_steady.xmnv1.nsg13_lv_nmos[ids] @n.xbias_steady.xmnv2.nsg13_lv_nmos[ids] vlob_steady#branch vibf_steady#branch
tran 0.1n 500n 0 0.25n

* collect the output currents of both runs
let ramp_end = 110n
let en_edge = 20n
let signals = 10
let start = vector(signals)
let start[0] = ramp_end
let start[1] = ramp_end
let start[2] = ramp_end
let start[3] = ramp_end
let start[4] = ramp_end
let start[5] = en_edge
let start[6] = en_edge
let start[7] = en_edge
let start[8] = en_edge
let start[9] = en_edge
let current0 = @n.xbias_ramp.xmnref.nsg13_lv_nmos[ids]
let current1 = @n.xbias_ramp.xmnv1.nsg13_lv_nmos[ids]
let current2 = @n.xbias_ramp.xmnv2.nsg13_lv_nmos[ids]
let current3 = vlob_ramp#branch
let current4 = vibf_ramp#branch
let current5 = @n.xbias.xmnref.nsg13_lv_nmos[ids]
let current6 = @n.xbias.xmnv1.nsg13_lv_nmos[ids]
let current7 = @n.xbias.xmnv2.nsg13_lv_nmos[ids]
let current8 = vlob#branch
let current9 = vibf#branch
let steady0 = @n.xbias_steady.xmnref.nsg13_lv_nmos[ids]
let steady1 = @n.xbias_steady.xmnv1.nsg13_lv_nmos[ids]
let steady2 = @n.xbias_steady.xmnv2.nsg13_lv_nmos[ids]
let steady3 = vlob_steady#branch
let steady4 = vibf_steady#branch

* take each final value late in the run and check that it has stopped moving
let late = time ge 450n
let before = (time ge 400n) and (time lt 450n)
let worst = 0
let failures = 0
let index = 0
while index < signals
  let settled = mean(current{$&index}*late)/mean(late)
  let earlier = mean(current{$&index}*before)/mean(before)
  if abs(settled) < 1e-6
    echo "startup: output $&index carries no current"
    let failures = failures + 1
  end
  if abs(settled - earlier) > 0.005*abs(settled)
    echo "startup: output $&index still moving"
    let failures = failures + 1
  end

  * compare with the same output of the steady instance
  let output = index - 5*floor(index/5)
  let expected = mean(steady{$&output}*late)/mean(late)
  if abs(expected) < 1e-6
    echo "startup: steady output $&output carries no current"
    let failures = failures + 1
  else
    let ratio = settled/expected
    echo "startup: output $&index settles at $&ratio of the steady state"
    if abs(ratio - 1) > 0.1
      echo "startup: output $&index misses the steady state by more than 10 %"
      let failures = failures + 1
    end
  end

  * last time outside 5% of the final value
  let outside = abs(current{$&index} - settled) gt 0.05*abs(settled)
  let last_out = vecmax(time*outside)
  let delay = (last_out - start[index])*1e9
  echo "startup: output $&index settles $&delay ns after its edge"
  if delay > worst
    let worst = delay
  end
  let index = index + 1
end

if failures = 0
  let start_ns = worst
  echo "start_ns = $&start_ns"
else
  echo "startup: $&failures checks failed, no start time"
end
.endc
.end
