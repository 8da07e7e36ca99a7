* Crystal without its motional resistance
Lm xin xtal_a 8.110m
Cm xtal_a xtal_b 5f
C0 xin xout 2p
