* caps_10pct: D1 10% above D2 and G2 10% above G1, in fF after summing
.subckt caps_10pct D1 D2 G1 G2 S B
Cw0 D1__label0xt0 B 4e-16
Cw1 D1__label0xt1 S__label5xn0 6e-16
Cw2 D1__label0xt0 D1__label0xt1 5e-15
Cw3 D2__label1xt0 B 0.5f
Cw4 D2__label1xn0 S 4e-16
Cw5 G1__label3xt0 B 9e-16
Cw6 G2__label4xt0 B 6e-16
Cw7 G2__label4xn0 S__label5xt2 4e-16
.ends caps_10pct
