ca_noise: charge amplifier output noise from 1 to 100 kHz
* The bias current is ideal until the bias cell exists. 0.66 pF of sensor capacitance sits at in,
* and 2 pF at out stands in for the gain stage's input.
vdd vdd 0 {vdd}
vcm vcm 0 dc 1.65 ac 1
ibias ibias 0 5u
vrst rst_n 0 {vdd}
csensor in 0 0.66p
cload out 0 2p
xdut in out vcm ibias rst_n vdd 0 ca
.control
set num_threads=1
op
* the DC point that the element across Cf sets, against vcm
let dc = abs(v(out) - v(vcm)) * 1000
echo "dc_mv = $&dc"
* source-drain voltage of the tail mirror, for its headroom at low supply
let tail_vsd = v(vdd) - v(xdut.tail)
echo "tail_vsd_v = $&tail_vsd"
noise v(out) vcm dec 50 1e3 1e5
let vn = onoise_total * 1e6
echo "vn_uv = $&vn"
noise v(out) vcm lin 1 1e4 1e4
setplot noise3
* gain in V/F is Vb / Cf with Vb = 1.65 V and Cf = 1 pF
let cn = onoise_spectrum / (1.65 / 1e-12) * 1e18
echo "cn_af = $&cn"
.endc
.end
