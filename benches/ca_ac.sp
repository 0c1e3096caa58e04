ca_ac: high-pass corner of the charge amplifier
* An AC source on the rotor drives in through the mean sensor capacitance. The pass band is read
* at 10 kHz and the corner where the gain has fallen by 3 dB below it.
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vrotor rotor 0 dc 0 ac 1
ibias ibias 0 5u
vrst rst_n 0 {vdd}
csensor rotor in 0.53p
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
set num_threads=1
ac dec 20 1e-3 1e5
let gain = mag(v(out))
meas ac pass find gain at=1e4
let corner_level = pass / sqrt(2)
meas ac corner when gain=corner_level rise=1
let ratio = pass / (0.53e-12 / 1e-12)
echo "highpass_hz = $&corner"
echo "pass_ratio = $&ratio"
.endc
.end
