diode_units: scale of the area and perim of the well diode stand-in
* Shows that under the kit's scale=1u the diode takes area in um2 and perim in um, and that values in m2 and m leave it at almost nothing.
.include setup.spice
.option gmin=1e-15
vmicron cathode_micron 0 2.5
xmicron 0 cathode_micron sky130_fd_pr__model__parasitic__diode_ps2dn area=233.2292 perim=102.96
vmetre cathode_metre 0 2.5
xmetre 0 cathode_metre sky130_fd_pr__model__parasitic__diode_ps2dn area=233.2292e-12 perim=102.96e-6
.control
set num_threads=1
op
let micron_current = -i(vmicron)
let metre_current = -i(vmetre)
let micron_capacitance = @d.xmicron.dsky130_fd_pr__model__parasitic__diode_ps2dn[cd]
let metre_capacitance = @d.xmetre.dsky130_fd_pr__model__parasitic__diode_ps2dn[cd]
echo "micron_current_a = $&micron_current"
echo "micron_capacitance_f = $&micron_capacitance"
echo "metre_current_a = $&metre_current"
echo "metre_capacitance_f = $&metre_capacitance"
.endc
.end
