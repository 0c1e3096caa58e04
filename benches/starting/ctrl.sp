ctrl alone, for the starting values of a testbench
* the bias cell's nominal outputs as ideal sources, drv 10 mV above vcm and rst_n high
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vlevel vcm 0 1.65
vdrive drv 0 1.66
ictrl ibias 0 2u
xdut drv vcm ibias rst_n clk share dclk dclk_b p1 p1_b p2 p2_b gain_reset vdd 0 ctrl
.control
op
print allv > starting_ctrl.txt
.endc
.end
