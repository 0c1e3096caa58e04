# A front-end specification cut off in the middle of a line.

[kit]
name = "sky130A"
devices = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]
feedback_cap = "cap_mim_m3_1"
bias_resistor = "res_xhigh_po"

[supply]
vdd = 3.3

[sensor]
cs_mean = 0.53e-12
dcs_min = 10e
