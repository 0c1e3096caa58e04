* ideal stand-in for ca, to test the measurements of the ca testbenches
* The case parameters set the feedback capacitance and resistance, the sign of the output, its
* second and third-order terms in volts from vcm, a low-pass that makes it lag, a high-pass that
* makes it lead and an offset of the output. A switch across Cf stands for the reset. The nodes tail and et stand in for the amplifier's
* tail and the element's tail, which the testbenches probe: tail sits vdd x case_rtail /
* (case_rtail + 10) below vdd, vdd / 11 by default, and et 0.5 V above in.
.param case_cf = 1p
.param case_rf = 1.59e11
.param case_sign = 1
.param case_rlag = 1
.param case_clag = 1f
.param case_chp = 1
.param case_rhp = 1e12
.param case_offset = 0
.param case_rtail = 1
.param case_square = 0
.param case_cube = 0
.subckt ca in out vcm ibias rst_n vdd vss
eamp x 0 vcm in 1e6
cf in x {case_cf}
rf in x {case_rf}
bsign y vcm v = {case_sign} * (v(x, vcm) + {case_square} * v(x, vcm) * v(x, vcm) + {case_cube} * v(x, vcm) * v(x, vcm) * v(x, vcm))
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
* the reset across Cf, closed while rst_n is below half of 3.3 V, so that a release away from a
* zero crossing leaves the sensor's charge on Cf as on ca
sreset in x vss rst_n reset_switch
.model reset_switch sw vt=-1.65 vh=0.05 ron=1 roff=1e16
.ends ca
