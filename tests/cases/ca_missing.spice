* a cell file without the ca subcircuit, so every ca testbench must fail on it
.subckt not_ca a b
r1 a b 1k
.ends not_ca
