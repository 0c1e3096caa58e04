* ideal stand-in for the bias cell, which the ca testbenches place beside ca: vcm and vcm_dump
* at 1.65 V and 5 uA drawn out of ca's pin, the ideal sources that those testbenches held before
.subckt bias vcm vcm_dump ibias_ca ibias_gain ibias_buffer ibias_pdet ibias_ctrl rst_n vdd vss
vlevel vcm vss 1.65
vdump vcm_dump vss 1.65
ica ibias_ca vss 5u
.ends bias
