ca_ac: high-pass corner of the charge amplifier
* An AC source on the rotor drives in through the mean sensor capacitance. The pass band is read
* at 10 kHz and the corner where the gain has fallen by 3 dB below it.
vdd vdd 0 {vdd}
vrotor rotor 0 dc 0 ac 1
vrst rst_n 0 {vdd}
csensor rotor in 0.53p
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
