bias cell alone, for the starting values of a testbench
* the loads of the ca testbenches: each output's pin 1 V from its rail, the reset released
vdd vdd 0 {vdd}
xbias vcm vcm_dump ibias gain buffer pdet ctrl vdd vdd 0 bias
vca vdd ibias 1
vgain vdd gain 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 1
.control
op
print allv > starting_bias.txt
.endc
.end
