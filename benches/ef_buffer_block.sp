Follower sink current against its reference
* supply, tank nodes at vdd, and the high-linearity sink reference
vsup vdd 0 {vdd}
vcol vcol 0 {vdd}
vinp outp 0 {vdd}
vinn outn 0 {vdd}
ibias vdd ibf 400u

xdut vcol 0 outp outn rf_p rf_n ibf ef_buffer
rload rf_p rf_n 100

.control
set num_threads=1
op
* each sink carries one collector and one base current
let isink = (-i(vcol) - i(vinp) - i(vinn)) / 2
let ratio = isink / (15 * 400u)
let isink_ma = isink * 1000
echo "sink_ma = $&isink_ma"
echo "sink_ratio = $&ratio"
.endc
.end
