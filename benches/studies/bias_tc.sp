bias_tc: the bias cell after a supply ramp, with the kit's res_xhigh_po or with a stand-in
* bias_tc.sh writes the model line, the temperature and the cells; the pins sit as in bias_op.
.include setup.spice
.include cells.spice
vdd vdd 0 pwl(0 0 10u 3.3)
vca vdd ca 1
vgain vdd gain 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 pwl(0 0 10u 1)
xdut vcm vcm_dump ca gain buffer pdet ctrl vdd vdd 0 bias
.control
set num_threads=1
tran 0.1u 80u 0 0.1u uic
meas tran ca avg i(vca) from=70u to=80u
meas tran gain avg i(vgain) from=70u to=80u
meas tran buffer avg i(vbuffer) from=70u to=80u
meas tran level avg v(vcm) from=70u to=80u
let ca_ua = ca * 1e6
let gain_ua = gain * 1e6
let buffer_ua = buffer * 1e6
let vcm_mv = level * 1e3
echo "ca_ua = $&ca_ua"
echo "gain_ua = $&gain_ua"
echo "buffer_ua = $&buffer_ua"
echo "vcm_mv = $&vcm_mv"
.endc
.end
