ca alone, for the starting values of a testbench
* the bias cell's nominal outputs as ideal sources, the reset released
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vlevel vcm 0 1.65
ica ibias 0 5u
csensor in 0 0.53p
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
op
print allv > starting_ca.txt
.endc
.end
