ca_step: charge amplifier baseline across a step from 10 to 130 fF
* The sensor of ca_sense steps its amplitude at the rising zero crossing at 400 us. ca_out's
* mean over the period before the step is compared with its mean over the third period after
* it. A linear high-pass corner fc moves the mean by about dCs Vb / Cf x fc / f, 0.5 mV at 25 Hz,
* and an element that rectifies moves it by tens of mV.
.param cs_mean = 0.53p
.param dcs_low = 10f
.param dcs_high = 130f
.param carrier = 10k
.param t_step = 400u
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vrotor rotor 0 0
ibias ibias 0 5u
vrst rst_n 0 pwl(0 0 50u 0 50.1u {vdd})
bsensor 0 in i = ddt((cs_mean + (dcs_low + (dcs_high - dcs_low) * u(time - t_step)) * sin(2 * pi * carrier * time)) * (v(rotor) - v(in)))
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
set num_threads=1
tran 0.025u 700u 0 0.025u
meas tran mean_before avg v(out) from=300u to=400u
meas tran mean_after avg v(out) from=600u to=700u
meas tran high_max max v(out) from=600u to=700u
meas tran high_min min v(out) from=600u to=700u
let move_mv = (mean_after - mean_before) * 1000
let baseline_step_mv = abs(move_mv)
let high_amp_mv = (high_max - high_min) / 2 * 1000
echo "baseline_move_mv = $&move_mv"
echo "baseline_step_mv = $&baseline_step_mv"
echo "high_amp_mv = $&high_amp_mv"
.endc
.end
