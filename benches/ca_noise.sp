ca_noise: charge amplifier output noise from 1 to 100 kHz
* ibias and vcm come from the bias cell, so its noise is part of the figures. 0.66 pF of sensor
* capacitance sits between in and a rotor held at 0 V, whose source is the noise run's input, and
* 2 pF at out stands in for the gain stage's input.
vdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
vrotor rotor 0 dc 0 ac 1
csensor rotor in 0.66p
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
op
* the DC point that the element across Cf sets, against vcm
let dc = abs(v(out) - v(vcm)) * 1000
echo "dc_mv = $&dc"
* source-drain voltage of the tail mirror, for its headroom at low supply and for ca_biased
let tail_vsd = v(vdd) - v(xdut.tail)
echo "tail_vsd_v = $&tail_vsd"
noise v(out) vrotor dec 50 1e3 1e5
let vn = onoise_total * 1e6
echo "vn_uv = $&vn"
* the density at 10 kHz is the 51st point of the same run, since each noise run repeats the .op
setplot noise1
let carrier_hz = frequency[50]
* gain in V/F is Vb / Cf with Vb = 1.65 V and Cf = 1 pF
let cn = onoise_spectrum[50] / (1.65 / 1e-12) * 1e18
echo "carrier_hz = $&carrier_hz"
echo "cn_af = $&cn"
.endc
.end
