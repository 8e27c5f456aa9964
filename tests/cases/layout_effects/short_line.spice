* short_line: one capacitor line lacks its value
.subckt short_line D1 D2 G1 G2 S B
Cw0 D1__label0xt0 B 4e-16
Cw1 D2__label1xt0 B
Cw2 G1__label3xt0 B 9e-16
Cw3 G2__label4xt0 B 9e-16
.ends short_line
