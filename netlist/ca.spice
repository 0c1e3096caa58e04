* charge amplifier with the sizes of sizing/gyro_10k.toml, written by hand until waspik net reproduces it
.subckt ca in out vcm ibias rst_n vdd vss

* bias mirror, 5 uA reference and 20 uA tail
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMT1 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMT2 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMT3 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMT4 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2

* input pair in common centroid, A B B A, in its own well tied to tail
XM1A out in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
XM1B out in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
XM2A x vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
XM2B x vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
XM2C x vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
XM2D x vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
XM1C out in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
XM1D out in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1

* mirror load
XMN1 x x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMN2 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4

* pseudo-resistor and reset switch across Cf, in one well tied to the middle node
XR1 in rmid rmid rmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XR2 out rmid rmid rmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XS in rst_n out rmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* Cf, five units of 0.2 pF with their extracted edge capacitance, top plate on in
XC1 in out sky130_fd_pr__cap_mim_m3_1 w=9.56 l=9.56
XC2 in out sky130_fd_pr__cap_mim_m3_1 w=9.56 l=9.56
XC3 in out sky130_fd_pr__cap_mim_m3_1 w=9.56 l=9.56
XC4 in out sky130_fd_pr__cap_mim_m3_1 w=9.56 l=9.56
XC5 in out sky130_fd_pr__cap_mim_m3_1 w=9.56 l=9.56
.ends ca
