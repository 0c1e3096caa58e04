ca_range: charge amplifier amplitude with the charge of a reset released at a crest or a trough
* The sensor is that of ca_sense at 130 fF. rst_n rises at a zero crossing of dCs, at a crest and
* at a trough, one run each from the same operating point. Released away from a zero crossing, Cf
* keeps the sensor charge of that moment, and ca_out swings about vcm less or more 214.5 mV. Each
* amplitude over the last of three periods is taken against that of the zero-crossing run, and
* range_ratio is the one farther from 1.
.param cs_mean = 0.53p
.param dcs = 130f
.param carrier = 10k
.param t_release = 50u
vdd vdd 0 {vdd}
vrotor rotor 0 0
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 0.1u} {vdd})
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
* the zero crossing of ca_sense, then the crest at 25 us and the trough at 75 us
* each run's figures are kept in variables, since the next run starts a plot of its own
tran 0.4u 300u 0 0.4u
meas tran zero_max max v(out) from=200u to=300u
meas tran zero_min min v(out) from=200u to=300u
let zero_amp = (zero_max - zero_min) / 2
set zero_amp = $&zero_amp
alterparam t_release = 25u
reset
tran 0.4u 300u 0 0.4u
meas tran crest_max max v(out) from=200u to=300u
meas tran crest_min min v(out) from=200u to=300u
let crest_amp = (crest_max - crest_min) / 2
let crest_centre = (crest_max + crest_min) / 2 - v(vcm)[length(v(vcm)) - 1]
set crest_amp = $&crest_amp
set crest_centre = $&crest_centre
alterparam t_release = 75u
reset
tran 0.4u 300u 0 0.4u
meas tran trough_max max v(out) from=200u to=300u
meas tran trough_min min v(out) from=200u to=300u
let trough_amp = (trough_max - trough_min) / 2
let crest_ratio = $crest_amp / $zero_amp
let trough_ratio = trough_amp / $zero_amp
* the centre of each swing against vcm, for the room that the release offset takes
let crest_centre_mv = $crest_centre * 1000
let trough_centre_mv = ((trough_max + trough_min) / 2 - v(vcm)[length(v(vcm)) - 1]) * 1000
let zero_amp = $zero_amp
let range_ratio = crest_ratio
if abs(trough_ratio - 1) > abs(crest_ratio - 1)
  let range_ratio = trough_ratio
end
let zero_amp_mv = zero_amp * 1000
echo "zero_amp_mv = $&zero_amp_mv"
echo "crest_ratio = $&crest_ratio"
echo "trough_ratio = $&trough_ratio"
echo "crest_centre_mv = $&crest_centre_mv"
echo "trough_centre_mv = $&trough_centre_mv"
echo "range_ratio = $&range_ratio"
.endc
.end
