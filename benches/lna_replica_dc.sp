* lna_replica DC testbench: test copy current against the replica current

Vsupply vdd 0 {vdd}
Iref vdd feed 150u
Vreplica feed top 0
Vcopy vdd icopy 0
Xreplica top vb icopy 0 0 lna_replica

.control
op
let replica = i(vreplica)
let copy = i(vcopy)
let ratio = copy / replica
let error = 100 * (ratio - 1)
let replica_ua = replica * 1e6
let copy_ua = copy * 1e6
let top_v = v(top)
let vb_v = v(vb)
echo "replica_ua = $&replica_ua"
echo "copy_ua = $&copy_ua"
echo "top_v = $&top_v"
echo "vb_v = $&vb_v"
echo "copy_ratio = $&ratio"
echo "copy_error_pct = $&error"
.endc

.end
