# Arrays whose unit side on a named grid lands at the kit's limits of cap_mim_m3_1, for the
# tiler's tests. With 2 fF/um2 and a growth of 0.15 um, wide_in on 1 x 1 needs 30 um and wide_out
# 30.01 um, narrow_in on 2 x 2 needs 2 um and narrow_out 1.995 um.

[caparray.wide_in]
unit_side_um = 14.925

[caparray.wide_in.capacitors]
wide = 4

[caparray.wide_out]
unit_side_um = 14.93

[caparray.wide_out.capacitors]
wide = 4

[caparray.narrow_in]
unit_side_um = 4.15

[caparray.narrow_in.capacitors]
narrow = 1

[caparray.narrow_out]
unit_side_um = 4.14

[caparray.narrow_out.capacitors]
narrow = 1
