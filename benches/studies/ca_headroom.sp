ca_headroom: tail mirror headroom of the schematic at the nominal and the lowest crossing supply
* Prints the tail unit's Vsd against the model's Vdsat, which the extracted cell cannot give
* because its devices are renumbered.
.include setup.spice
.include cells.spice
.option gmin=1e-15
.param supply=3.3
vdd vdd 0 {supply}
vcm vcm 0 1.65
ibias ibias 0 5u
vrst rst_n 0 {supply}
csensor in 0 0.66p
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
set num_threads=1
foreach supply 3.3 3.0
  alterparam supply=$supply
  reset
  op
  let tail_vsd = v(vdd) - v(xdut.tail)
  let tail_vdsat = abs(@m.xdut.xmt1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let tail_margin = tail_vsd - tail_vdsat
  let pair_vsd = v(xdut.tail) - v(xdut.c1)
  let tail_current = 4 * abs(@m.xdut.xmt1.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "supply_v = $supply"
  echo "tail_vsd_v = $&tail_vsd"
  echo "tail_vdsat_v = $&tail_vdsat"
  echo "tail_margin_v = $&tail_margin"
  echo "pair_vsd_v = $&pair_vsd"
  echo "tail_current_a = $&tail_current"
end
.endc
.end
