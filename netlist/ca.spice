* charge amplifier with the sizes of sizing/gyro_10k.toml, written by hand until waspik net reproduces it
.subckt ca in out vcm ibias rst_n vdd vss

* bias mirror, 5 uA reference and 20 uA tail
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
XMT1 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
XMT2 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
XMT3 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
XMT4 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1

* input pair in common centroid, A B B A, in its own well tied to tail
XM1A c1 in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5
XM1B c1 in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5
XM2A c2 vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5
XM2B c2 vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5
XM2C c2 vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5
XM2D c2 vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5
XM1C c1 in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5
XM1D c1 in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5

* cascodes in the pair's well, gates on the mirror diode, which leaves the pair 0.26 V or more
XK1A out x c1 tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
XK1B out x c1 tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
XK2A x x c2 tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
XK2B x x c2 tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5

* mirror load
XMN1 x x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMN2 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4

* DC element across Cf: a PMOS pair senses out against in and its two drain currents, divided
* down to picoamps, leave in through an NMOS output and enter it through a PMOS mirror
XET et ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8
XEPA ea out et et sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XEPB eb in et et sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XEDA1 ea ea vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XEDA2 ea ea vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XEDA3 ea ea vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XEDB1 eb eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XEDB2 eb eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XEDB3 eb eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XEOA1 na ea sa vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XEOA2 sa ea vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XEOB1 nb eb sb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XEOB2 sb eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
XECA in vcm na vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XECB ex vcm nb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XEMX pxin ex vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XECX ex vcm pxin vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
XEMO px ex vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XECO in vcm px vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2

* reset switch across Cf, in its own well on vcm
XS in rst_n out vcm sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* Cf, the array of five units that waspik tile caparray draws, top plates on in
Xcf in out vss cf
.ends ca
