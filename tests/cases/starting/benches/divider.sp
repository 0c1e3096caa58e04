divider testbench
vtop top 0 3
xdut top middle 0 divider
.control
op
let middle_v = v(middle)
echo "middle_v = $&middle_v"
.endc
.end
