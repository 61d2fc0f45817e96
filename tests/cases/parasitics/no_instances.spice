* wiring alone, no device
.subckt wires a b
Cw0 a b 10f
Rw0 a b 12.0
.ends wires
