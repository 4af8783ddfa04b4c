.include child.spice

.subckt top a b vss
x1 a mid vss inner
x2 mid b vss leaf
.ends
