ca_sense: charge amplifier driven by the behavioural sensor at 130 fF
* The sensor injects i = d/dt[(Cs + dCs(t)) (V(rotor) - V(in))] into in, with
* dCs(t) = A sin(2 pi f t). rst_n rises at 50 us, a falling zero crossing of dCs, and the
* last period of five is measured. The hand figure is A Vb / Cf = 130 fF x 1.65 V / 1 pF.
.param cs_mean = 0.53p
.param dcs = 130f
.param carrier = 10k
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vrotor rotor 0 0
ibias ibias 0 5u
vrst rst_n 0 pwl(0 0 50u 0 50.1u {vdd})
bsensor 0 in i = ddt((cs_mean + dcs * sin(2 * pi * carrier * time)) * (v(rotor) - v(in)))
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
set num_threads=1
* The step is held at 25 ns because ddt() in the sensor delays its current by about half a step,
* which would read as 0.17 degrees of lag at a 100 ns step.
tran 0.025u 500u 0 0.025u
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
echo "element_before_mv = $&element_before_mv"
echo "element_after_mv = $&element_after_mv"
echo "element_move_mv = $&element_move_mv"
.endc
.end
