* ideal stand-in for ca, to test the measurements of the ca testbenches
* The case parameters set the feedback capacitance and resistance, the sign of the output, a
* low-pass that makes it lag, a high-pass that makes it lead and an offset of the output. The
* nodes tail and et stand in for the amplifier's tail and the element's tail, which the
* testbenches probe: tail sits vdd x case_rtail / (case_rtail + 10) below vdd, vdd / 11 by default,
* and et 0.5 V above in.
.param case_cf = 1p
.param case_rf = 1.59e11
.param case_sign = 1
.param case_rlag = 1
.param case_clag = 1f
.param case_chp = 1
.param case_rhp = 1e12
.param case_offset = 0
.param case_rtail = 1
.subckt ca in out vcm ibias rst_n vdd vss
eamp x 0 vcm in 1e6
cf in x {case_cf}
rf in x {case_rf}
esign y vcm x vcm {case_sign}
rlag y z {case_rlag}
clag z vcm {case_clag}
chp z out {case_chp}
rhp out offset {case_rhp}
voffset offset vcm {case_offset}
rtail1 vdd tail {case_rtail}
rtail2 tail vss 10
vet et in 0.5
rbias ibias 0 1e6
rreset rst_n 0 1e9
.ends ca
