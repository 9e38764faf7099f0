Follower sink currents against their reference
* supply, tank nodes at vdd, and the high-linearity sink reference
vsup vdd 0 {vdd}
vcol vcol 0 {vdd}
vinp outp 0 {vdd}
vinn outn 0 {vdd}
ibias vdd ibf 400u

* outputs unloaded, so each emitter carries its own sink's current
xdut vcol 0 outp outn rf_p rf_n ibf ef_buffer

.control
set num_threads=1
op

* split the shared collector current by each follower's base current
let ibase_p = -i(vinp)
let ibase_n = -i(vinn)
let icollector = -i(vcol)
let sink_p = ibase_p * (1 + icollector / (ibase_p + ibase_n))
let sink_n = ibase_n * (1 + icollector / (ibase_p + ibase_n))
let ratio_p = sink_p / (12 * 400u)
let ratio_n = sink_n / (12 * 400u)
let sink_p_ma = sink_p * 1000
let sink_n_ma = sink_n * 1000
echo "sink_p_ma = $&sink_p_ma"
echo "sink_n_ma = $&sink_n_ma"
echo "sink_ratio_p = $&ratio_p"
echo "sink_ratio_n = $&ratio_n"
.endc
.end
