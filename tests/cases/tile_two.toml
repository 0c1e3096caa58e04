# Two capacitors in one array, for the tiler's tests: equal counts in one array, unequal in the other.

[caparray.pair]
unit_side_um = 7.75

[caparray.pair.capacitors]
ca = 8
cb = 8

[caparray.uneven]
unit_side_um = 9.56

[caparray.uneven.capacitors]
big = 9
small = 7
