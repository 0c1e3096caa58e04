ca_gain_step: ca and the gain stage together, the sensor stepping from 10 to 130 fF and back
* The sensor of ca_step drives ca, whose output feeds the gain stage through Cin. The gain stage's
* reset is a testbench pulse at drv's crossings, high while drv is above vcm. rst_n is low for the
* first 50 us. The level steps up at 10 ms and down at 20 ms, at rising zero crossings of dCs, and
* the run ends at 30 ms. amp's peak in each capture half period, amp just before that capture's
* opening and ca_out's trough are printed, period by period.
.param cs_mean = 0.53p
.param dcs_low = 10f
.param dcs_high = 130f
.param carrier = 10k
vdd vdd 0 3.3
vrotor rotor 0 0
vrst rst_n 0 pwl(0 0 50u 0 50.1u 3.3)
vamplitude amplitude 0 pwl(0 {dcs_low * 1e15} 9.9999995m {dcs_low * 1e15} 10.0000005m {dcs_high * 1e15} 19.9999995m {dcs_high * 1e15} 20.0000005m {dcs_low * 1e15})
csensor rotor sensed {cs_mean}
vsensed sensed in 0
bsensor 0 in i = (time > 0) * v(amplitude) * 1e-15 * (2 * pi * carrier * cos(2 * pi * carrier * time) * (v(rotor) - v(in)) + sin(2 * pi * carrier * time) * i(vsensed) / cs_mean)
xca in ca_out vcm ibias_ca rst_n vdd 0 ca
vreset reset 0 pulse(3.3 0 49.995u 10n 10n 49.99u 100u)
cload amp 0 2p
xgain ca_out amp vcm ibias_gain reset rst_n vdd 0 gain
xbias vcm vcm_dump ibias_ca ibias_gain buffer pdet ctrl rst_n vdd 0 bias
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 1
.control
set num_threads=1
tran 0.4u 30m 0 0.4u uic
let period = 1
while period < 300
  let from = period * 100u + 50u
  let to = period * 100u + 100u
  let before = from - 0.5u
  meas tran level find v(amp) at=$&before
  meas tran peak max v(amp) from=$&from to=$&to
  meas tran trough min v(ca_out) from=$&from to=$&to
  echo "period $&period peak $&peak level $&level trough $&trough"
  let period = period + 1
end
.endc
.end
