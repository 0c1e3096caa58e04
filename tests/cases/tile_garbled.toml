# A sizing cut off in the middle of a line, for the tiler's tests.

[caparray.cf]
unit_side_um = 9.
