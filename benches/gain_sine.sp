gain_sine: the gain stage on a testbench sine at ca_out, opened at each falling crossing
* ca_out is a copy of vcm plus a sine in phase with drv, 10 kHz, of the parameter amplitude, and a
* DC move of 50 mV from 220 to 221 us, inside the reset half period from 200 to 250 us. reset is
* a pulse with its own breakpoints, high while drv is above vcm: it falls across 50 us, drv's
* falling crossing, and rises across 100 us, period after period. 2 pF at amp stands in for the
* peak detector's input. The figures come from waspik measure on gain_sine.txt: gain_ratio over
* each capture against Cin / Cfb, gain_offset_mv at each opening, and gain_rejection_mv between
* the peaks before and after the move.
* Cin / Cfb is taken from copies of the two arrays on a ramp of 1 V/ms, each bottom plate into an
* ammeter, so that it is the ratio of the arrays that the run uses, extracted or not.
.param amplitude = 214.5m
.param carrier = 10k
.param edge = 10n
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vreset reset 0 pulse({vdd} 0 {0.5 / carrier - edge / 2} {edge} {edge} {0.5 / carrier - edge} {1 / carrier})
ecopy base 0 vcm 0 1
vmove moved base pwl(0 0 220u 0 221u 50m)
vsine ca_out moved sin(0 {amplitude} {carrier})
cload amp 0 2p
xdut ca_out amp vcm ibias reset rst_n vdd 0 gain
* the bias cell beside the gain stage, its unused outputs held where a cell's mirror would hold
* them and its reset released, so that vcm sits at its settled level from the operating point
xbias vcm vcm_dump ca ibias buffer pdet ctrl vdd vdd 0 bias
vca vdd ca 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 1
* the ratio of the arrays
vramp ramp 0 pwl(0 0 1m 1)
xcinprobe ramp cin_bottom 0 cin
xcfbprobe ramp cfb_bottom 0 cfb
vcinmeter cin_bottom 0 0
vcfbmeter cfb_bottom 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 310u 0 0.1u
let cin_i = i(vcinmeter)
let cfb_i = i(vcfbmeter)
wrdata gain_sine.txt ca_out amp vcm reset cin_i cfb_i
.endc
.end
