* no_d2: the D2 net carries no capacitor
.subckt no_d2 D1 D2 G1 G2 S B
Cw0 D1__label0xt0 B 4e-16
Cw1 G1__label3xt0 B 9e-16
Cw2 G2__label4xt0 B 9e-16
.ends no_d2
