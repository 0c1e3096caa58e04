* a netlist whose width is no number
.subckt ctrl ibias vdd
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=four l=2
.ends ctrl
