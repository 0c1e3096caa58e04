divider testbench with a level of its own
.param level = 3
vtop top 0 {level}
xdut top middle 0 divider
.control
op
let middle_v = v(middle)
echo "middle_v = $&middle_v"
.endc
.end
