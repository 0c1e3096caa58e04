junction_leak: reverse leak of the drawn drains on the element's picoamp nodes
* An NMOS drain of the extracted area 0.29 um2 and perimeter 2.58 um at 1.65 V to the substrate,
* and a PMOS drain of the same size at 1.65 V below its vdd well, each with its gate off.
.include setup.spice
.option gmin=1e-15
vdd vdd 0 3.3
vn drain_n 0 1.65
vp drain_p 0 1.65
xn drain_n 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 pd=2.58 as=0.29 ps=2.58
xp drain_p vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 pd=2.58 as=0.29 ps=2.58
.control
set num_threads=1
op
let n_junction = abs(@m.xn.msky130_fd_pr__nfet_g5v0d10v5[ibd])
let p_junction = abs(@m.xp.msky130_fd_pr__pfet_g5v0d10v5[ibd])
* the junction currents include the simulator's gmin across each junction, 1.65 fA here
echo "n_junction_a = $&n_junction"
echo "p_junction_a = $&p_junction"
.endc
.end
