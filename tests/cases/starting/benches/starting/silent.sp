a starting deck that writes no node voltage
vtop top 0 3
xdut top middle 0 divider
.control
op
.endc
.end
