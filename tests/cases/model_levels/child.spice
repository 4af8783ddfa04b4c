.subckt inner a b vss
r1 a b 1k
.ends

.subckt leaf a b vss
r1 a b 2k
c1 b vss 1f
.ends
