IF input balance at 2.4 GHz

* IF from a 100 ohm differential source
vifp if_p_src 0 dc 0 ac 0.5
rifp if_p_src if_p 50
vifn if_n_src 0 dc 0 ac 0.5 180
rifn if_n_src if_n 50

* bias lines at AC ground, as the bias generator holds them
vvb1 vb1 0 0
vvb2 vb2 0 0

xdut if_p if_n g1p g1n g2p g2n vb1 vb2 0 if_input

* primary and secondary gates
cg1p g1p 0 78f
cg1n g1n 0 78f
cg2p g2p 0 42f
cg2n g2n 0 42f

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let gate1 = vm(g1p, g1n)
let gate2 = vm(g2p, g2n)
let imbalance = abs(db(gate1) - db(gate2))
let loss = -db(gate1 / vm(if_p, if_n))
echo "imbalance_db = $&imbalance"
echo "gate_loss_db = $&loss"
.endc
.end
