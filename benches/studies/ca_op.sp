ca_op: operating point of the charge amplifier with reset released, with or without a well diode
* Shows how far the junction of a well to the substrate and the gmin setting move out, in and the element tail et.
.include setup.spice
.include cells.spice
vdd vdd 0 3.3
vcm vcm 0 1.65
ibias ibias 0 5u
vrst rst_n 0 3.3
csensor in 0 0.66p
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
set num_threads=1
op
let out_offset = v(out) - v(vcm)
let in_offset = v(in) - v(vcm)
let et = v(xdut.et)
echo "out_offset_v = $&out_offset"
echo "in_offset_v = $&in_offset"
echo "et_v = $&et"
if well_diode > 0
  let diode_current = -i(v.xdut.vwell)
  echo "diode_current_a = $&diode_current"
end
.endc
.end
