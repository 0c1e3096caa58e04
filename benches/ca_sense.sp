ca_sense: charge amplifier driven by the behavioural sensor at 130 fF
* The sensor's charge is (Cs + dCs(t)) (V(rotor) - V(in)) with dCs(t) = A sin(2 pi f t). Its mean
* part is the capacitor csensor, and bsensor injects the derivative of the rest written out,
* dCs' (V(rotor) - V(in)) + dCs d(V(rotor) - V(in))/dt, the second term as dCs / Cs x i(vsensed).
* No ddt() stands in the sensor, because ddt() lags by part of a time step, which moved ca_out's
* mean with the largest step.
* The second term stays although in is a virtual ground, because in moves a fraction of a mV out
* of phase with dCs and the term then carries a net charge. Left out, it moves ca_step's figure
* by about a quarter of its limit (Charge amplifier, Time step).
* (time > 0) holds the sensor's current at zero in the operating point, as ddt() did.
* rst_n rises at 50 us, a falling zero crossing of dCs, and the last period of five is measured.
* The hand figure is A Vb / Cf = 130 fF x 1.65 V / 1 pF.
.param cs_mean = 0.53p
.param dcs = 130f
.param carrier = 10k
vdd vdd 0 {vdd}
vrotor rotor 0 0
vrst rst_n 0 pwl(0 0 50u 0 50.1u {vdd})
csensor rotor sensed {cs_mean}
vsensed sensed in 0
bsensor 0 in i = (time > 0) * dcs * (2 * pi * carrier * cos(2 * pi * carrier * time) * (v(rotor) - v(in)) + sin(2 * pi * carrier * time) * i(vsensed) / cs_mean)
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
tran 0.4u 500u 0 0.4u
* the element's tail node against in, before the release and 200 us after it, at a zero crossing
meas tran element_before find v(xdut.et) at=49u
meas tran in_before find v(in) at=49u
meas tran element_after find v(xdut.et) at=250u
meas tran in_after find v(in) at=250u
let element_before_mv = (element_before - in_before) * 1000
let element_after_mv = (element_after - in_after) * 1000
let element_move_mv = element_after_mv - element_before_mv
meas tran out_max max v(out) from=400u to=500u
meas tran out_min min v(out) from=400u to=500u
meas tran out_mean avg v(out) from=400u to=500u
let amplitude = (out_max - out_min) / 2
let hand = 130e-15 * 1.65 / 1e-12
let amp_mv = amplitude * 1000
let amp_ratio = amplitude / hand
let out_mean_mv = (out_mean - 1.65) * 1000
* dCs rises through zero at 400 us, so a lead of out over dCs is positive
meas tran t_rise when v(out)=out_mean rise=1 from=360u to=460u
let lag = (t_rise - 400e-6) * 10e3 * 360
let phase = -lag
if phase < -180
  let phase = phase + 360
end
echo "amp_mv = $&amp_mv"
echo "amp_hand_mv = 214.5"
echo "amp_ratio = $&amp_ratio"
echo "phase_deg = $&phase"
echo "out_mean_mv = $&out_mean_mv"
echo "element_before_mv = $&element_before_mv"
echo "element_after_mv = $&element_after_mv"
echo "element_move_mv = $&element_move_mv"
.endc
.end
