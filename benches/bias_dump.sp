bias_dump: recovery of vcm_dump after a dump of 6.2 pC of each sign
* The run starts from the DC operating point with rst_n high, and bias_op and bias_start cover
* the start. At 10 us a testbench switch joins 6 pF, charged to 1.04 V above 1.65 V, to vcm_dump,
* and at 30 us another 6 pF charged to 1.04 V below it: 6.24 pC each, a hold capacitor of the peak
* detector at full scale. join is high while either switch is closed. The pins sit as in bias_op.
vdd vdd 0 {vdd}
vca vdd ca 1
vgain vdd gain 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 1
xdut vcm vcm_dump ca gain buffer pdet ctrl vdd vdd 0 bias
vhigh high 0 2.69
vlow low 0 0.61
vfill fill 0 pwl(0 3.3 9u 3.3 9.01u 0)
vjoin1 join1 0 pwl(0 0 10u 0 10.01u 3.3 20u 3.3 20.01u 0)
vjoin2 join2 0 pwl(0 0 30u 0 30.01u 3.3 40u 3.3 40.01u 0)
sfill1 high hold1 fill 0 switch
sfill2 low hold2 fill 0 switch
sjoin1 hold1 vcm_dump join1 0 switch
sjoin2 hold2 vcm_dump join2 0 switch
chold1 hold1 0 6p
chold2 hold2 0 6p
.model switch sw vt=1.65 vh=0.1 ron=100 roff=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a step of 0.05 us moves the recovery by 0.003 us from a step of 0.02 us, at ff and -40 C
tran 0.05u 50u 0 0.05u
let join = v(join1) + v(join2)
wrdata bias_dump.txt vcm vcm_dump join
.endc
.end
