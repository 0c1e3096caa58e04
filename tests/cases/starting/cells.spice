* a divider with an inner node, for the starting-values script's tests
.subckt divider top middle bottom
r1 top inner 1k
r2 inner middle 1k
r3 middle bottom 2k
.ends divider
