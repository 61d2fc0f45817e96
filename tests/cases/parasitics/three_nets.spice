* three nets and a resistive piece, values chosen by hand
.subckt three a b c
Cw0 a b 10f
Cw1 a c 2.5e-15
Cw2 a__n1 c 1.5e-15
Cw3 b 0 4e-15
Rw0 a a__n1 12.0
Cw4 a a__n1 3e-15
.ends three
