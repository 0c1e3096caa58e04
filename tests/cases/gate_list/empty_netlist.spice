* a netlist without a device
.subckt ctrl vdd vss
.ends ctrl
