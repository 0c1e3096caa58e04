gain stage alone, for the starting values of a testbench
* the bias cell's nominal outputs as ideal sources, ca_out on vcm and the stage in reset
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vreset reset 0 {vdd}
vlevel vcm 0 1.65
vinput ca_out 0 1.65
igain ibias 0 2u
cload amp 0 2p
xdut ca_out amp vcm ibias reset rst_n vdd 0 gain
.control
op
print allv > starting_gain.txt
.endc
.end
