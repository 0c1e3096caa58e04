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
* starting values for the operating point: without them the Newton steps of the first gmin
* stepping ran a node of the bias cell out of range at ff and -40 C, which voids the run
.nodeset v(xbias.pg)=1.9 v(xbias.cg)=1.9 v(xbias.pcas)=0.8 v(xbias.nref)=1.1 v(xbias.o1)=1.1
.nodeset v(xbias.o3)=1.8 v(xbias.vr)=1.65 v(xbias.vf)=1.65 v(xbias.vw)=1.65 v(vcm)=1.65
.nodeset v(vcm_dump)=1.65 v(in)=1.65 v(out)=1.65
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
