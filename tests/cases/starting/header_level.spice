* the header's level, which overrides the testbench's
.option gmin=1e-15
.param vdd=3.3 level = 2
