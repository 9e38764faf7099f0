LO input balance at 21.6 GHz

vsup vdd 0 {vdd}

* LO at 0 dBm from a 100 ohm differential source
vlop lo_p_src 0 dc 0 ac 0.4472
rlop lo_p_src lo_p 50
vlon lo_n_src 0 dc 0 ac 0.4472 180
rlon lo_n_src lo_n 50

xdut vdd 0 lo_p lo_n lop lon lob lo_input

* quad bases and the LO-bias sink
rbp lop 0 520
cbp lop 0 132f
rbn lon 0 520
cbn lon 0 132f
ilob lob 0 107u

.control
set num_threads=1
ac lin 1 21.6g 21.6g
let imbalance = abs(vdb(lop) - vdb(lon))
let base = vm(lop, lon)

* return loss against the 100 ohm source
let zin = (v(lo_n) - v(lo_p)) / i(vlop)
let gamma = (zin - 100) / (zin + 100)
let return_loss = -db(gamma)
echo "imbalance_db = $&imbalance"
echo "base_v = $&base"
echo "return_loss_db = $&return_loss"
.endc
.end
