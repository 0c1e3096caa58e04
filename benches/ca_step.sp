ca_step: charge amplifier baseline across a step from 10 to 130 fF
* The sensor of ca_sense steps its amplitude at the rising zero crossing at 400 us. ca_out's
* mean over the period before the step is compared with its mean over the third period after
* it. A linear high-pass corner fc moves the mean by about dCs Vb / Cf x fc / f, 0.5 mV at 25 Hz,
* and an element that rectifies moves it by tens of mV.
* The sensor is that of ca_sense with its amplitude A taken in fF from vamplitude, whose ramp of
* 1 ns is centred on the crossing so that the solver lands on both of its corners. The term
* A' sin(2 pi f t) (V(rotor) - V(in)) is left out, because over a ramp centred on a zero crossing
* it carries no net charge.
.param cs_mean = 0.53p
.param dcs_low = 10f
.param dcs_high = 130f
.param carrier = 10k
.param t_step = 400u
vdd vdd 0 {vdd}
vrotor rotor 0 0
vrst rst_n 0 pwl(0 0 50u 0 50.1u {vdd})
vamplitude amplitude 0 pwl(0 {dcs_low * 1e15} {t_step - 0.5n} {dcs_low * 1e15} {t_step + 0.5n} {dcs_high * 1e15})
csensor rotor sensed {cs_mean}
vsensed sensed in 0
bsensor 0 in i = (time > 0) * v(amplitude) * 1e-15 * (2 * pi * carrier * cos(2 * pi * carrier * time) * (v(rotor) - v(in)) + sin(2 * pi * carrier * time) * i(vsensed) / cs_mean)
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
* the bias cell beside ca, its unused outputs held where a cell's mirror would hold them and its
* reset released, so that vcm sits at its settled level from the operating point
xbias vcm vcm_dump ibias gain buffer pdet ctrl vdd vdd 0 bias
vgain vdd gain 1
vpdet vdd pdet 1
vctrl vdd ctrl 1
vbuffer buffer 0 1
.control
set num_threads=1
* largest step from the time step study (Charge amplifier, Time step)
tran 0.4u 700u 0 0.4u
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
