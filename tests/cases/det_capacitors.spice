* Capacitors of known value on det at two levels

.subckt leaf node vss
C1 node vss 1f
.ends leaf

.subckt middle det vss
Xleaf det vss leaf
C2 det vss 2f
Cboot det side 4f
Vside side vss DC 0 AC 1
.ends middle
