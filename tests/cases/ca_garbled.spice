* a garbled ca: the amplifier's source has lost its gain and the subcircuit its end
.subckt ca in out vcm ibias rst_n vdd vss
eamp x 0 vcm in
cf in x 1p
rf in x
