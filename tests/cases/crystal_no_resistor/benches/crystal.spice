* a bench crystal whose motional resistor is written with a fixed value
.subckt crystal a b esr=30k kick=0
Lm a m1 7866.58
Ikick m1 a pwl(0 {kick} 1n 0)
Cm m1 m2 3.0f
Rm m2 b 30k
C0 a b 1.8p
.ends crystal
