ca_settle: charge amplifier output over 200 s after reset, no carrier
* Shows whether out holds at vcm within a few mV once the DC element alone sets the bias, at either largest time step.
.include setup.spice
.include cells.spice
.option gmin=1e-15
vdd vdd 0 3.3
vcm vcm 0 1.65
ibias ibias 0 5u
vrst rst_n 0 pwl(0 0 10u 0 10.1u 3.3)
csensor in 0 0.66p
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
set num_threads=1
echo "max_step_s = $&max_step"
tran $&max_step 200 0 $&max_step uic
let offset = v(out) - v(vcm)
let offset_size = abs(offset)
let in_offset = v(in) - v(vcm)
meas tran offset_release find offset at=20u
meas tran offset_1s find offset at=1
meas tran offset_10s find offset at=10
meas tran offset_100s find offset at=100
meas tran offset_200s find offset at=200
meas tran offset_max_after_1s max offset_size from=1 to=200
meas tran in_offset_200s find in_offset at=200
echo "offset_release_v = $&offset_release"
echo "offset_1s_v = $&offset_1s"
echo "offset_10s_v = $&offset_10s"
echo "offset_100s_v = $&offset_100s"
echo "offset_200s_v = $&offset_200s"
echo "offset_max_after_1s_v = $&offset_max_after_1s"
echo "in_offset_200s_v = $&in_offset_200s"
rusage traniter tranpoints accept rejected trantime totaltime
.endc
.end
