divider alone, for starting values
vtop top 0 3
xdut top middle 0 divider
.control
op
print allv > starting_divider.txt
.endc
.end
