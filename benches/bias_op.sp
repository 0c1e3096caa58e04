bias_op: output currents, vcm, vcm_dump and supply current of the bias cell after a supply ramp
* vdd ramps from 0 V in 10 us with no DC operating point, so the cell starts by itself. The run
* lasts 5 ms, twelve time constants of vcm's filter, and the figures are the means over the last
* 10 us. Each pin whose current the cell draws sits 1 V below vdd, where a cell's PMOS diode holds
* it, and ibias_buffer 1 V above vss. The post-step runs the same testbench on the same cells at tt
* and 27 C and takes each output current against that run.
* A step of 5 us gives the figures of a 1 us step within 0.1 uV of vcm and vcm_dump and 0.1 nA of
* supply current, at ff and -40 C, in a third of the time.
vdd vdd 0 pwl(0 0 10u {vdd})
vmeter vdd supply 0
vca vdd ca 1
vgain vdd gain 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 pwl(0 0 10u 1)
xdut vcm vcm_dump ca gain buffer pdet ctrl supply 0 bias
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5u 5m 0 5u uic
let ca = i(vca)
let gain = i(vgain)
let buffer = i(vbuffer)
let pdet = i(vpdet)
let ctrl = i(vctrl)
let idd = i(vmeter)
wrdata bias_op.txt ca gain buffer pdet ctrl vcm vcm_dump idd
.endc
.end
