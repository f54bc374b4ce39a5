Cubic buffer model with 2 % third harmonic and a gain of 0.97
* out = 0.2 + a*x + b*x^3 with x = v(in) - 0.2 and amplitude 0.1 gives
* H1 = 0.1*a + 0.00075*b = 0.097 and H3 = 0.00025*b = 0.00194
V1 in 0 SIN(0.2 0.1 100)
B1 out 0 V = 0.2 + 0.9118*(v(in) - 0.2) + 7.76*(v(in) - 0.2)*(v(in) - 0.2)*(v(in) - 0.2)
R1 out 0 1meg
.op
.tran 20u 60m 0 20u
.end
