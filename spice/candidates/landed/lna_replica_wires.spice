* lna_replica_wires: estimated port wiring of the replica before layout
.subckt lna_replica_wires top vb icopy vss
CTOP top vss 15f
CVB vb vss 15f
CICOPY icopy vss 20f
.ends lna_replica_wires
