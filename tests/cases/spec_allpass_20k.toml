# An all-pass at 20 kHz, a specification outside specs/ for the sizing's choice of folders.
# It differs from the all-pass specification in its frequency alone.

[kit]
name = "sky130A"
devices = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]
capacitor = "cap_mim_m3_1"
resistor = "res_xhigh_po"

[supply]
vdd = 3.3

[corners]
process = ["tt", "ss", "ff"]
temp_c = [-40.0, 27.0, 85.0]

[allpass]
frequency = 20e3
phase_deg = 90.0
input_offset_v = 1.65
input_amplitude_v = 0.5
load_c = 2e-12

[limits]
phase_prediction_deg = 2.0
gain_db = 0.5
