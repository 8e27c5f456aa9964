* caps_past: D2 10.1% above D1 and G1 10.1% above G2
.subckt caps_past D1 D2 G1 G2 S B
Cw0 D1__label0xt0 B 8.99e-16
Cw1 D2__label1xt0 B 4e-16
Cw2 D2__label1xn0 S 6e-16
Cw3 G1__label3xt0 B 1e-15
Cw4 G2__label4xt0 S 8.99e-16
.ends caps_past
