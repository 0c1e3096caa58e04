a starting deck that writes a line the script cannot read
vtop top 0 3
xdut top middle 0 divider
.control
op
echo "no value on this line" > starting_garbled.txt
.endc
.end
