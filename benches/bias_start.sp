bias_start: start-up of the bias cell from a supply ramp
* vdd ramps from 0 V in 10 us with no DC operating point. The post-step prints the time from the
* start of the ramp after which every output current stays within 1 % of its mean over the last
* 10 us. The pins and rst_n sit as in bias_op.
vdd vdd 0 pwl(0 0 10u {vdd})
vca vdd ca 1
vgain vdd gain 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 pwl(0 0 10u 1)
vrst rst_n 0 pwl(0 0 50u 0 50.1u {vdd})
xdut vcm vcm_dump ca gain buffer pdet ctrl rst_n vdd 0 bias
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05u 120u 0 0.05u uic
let ca = i(vca)
let gain = i(vgain)
let buffer = i(vbuffer)
let pdet = i(vpdet)
let ctrl = i(vctrl)
wrdata bias_start.txt ca gain buffer pdet ctrl
.endc
.end
