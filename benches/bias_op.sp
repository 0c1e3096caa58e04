bias_op: output currents, vcm, vcm_dump and supply current of the bias cell after a supply ramp
* vdd ramps from 0 V in 10 us with no DC operating point, so the cell starts by itself, and rst_n
* is low until 50 us, as the front end's start-up row has it. vcm's filter is charged from
* vcm_dump while rst_n is low, and its node then moves to vr's level with the filter's time
* constant of 0.4 ms. The run lasts 3 ms, and the figures are the means over the last 10 us.
* Each pin whose current the cell draws sits 1 V below vdd, where a cell's PMOS diode holds it,
* and ibias_buffer 1 V above vss. The post-step runs the same testbench on the same cells at tt
* and 27 C and takes each output current against that run.
* A step of 5 us gives the figures of a 1 us step within 0.1 uV of vcm and vcm_dump and 0.1 nA of
* supply current, at ff and -40 C.
vdd vdd 0 pwl(0 0 10u {vdd})
vmeter vdd supply 0
vca vdd ca 1
vgain vdd gain 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 pwl(0 0 10u 1)
vrst rst_n 0 pwl(0 0 50u 0 50.1u {vdd})
xdut vcm vcm_dump ca gain buffer pdet ctrl rst_n supply 0 bias
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5u 3m 0 5u uic
let ca = i(vca)
let gain = i(vgain)
let buffer = i(vbuffer)
let pdet = i(vpdet)
let ctrl = i(vctrl)
let idd = i(vmeter)
wrdata bias_op.txt ca gain buffer pdet ctrl vcm vcm_dump idd
.endc
.end
