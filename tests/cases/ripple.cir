Buffer model with a 5 mV offset and a 2 mV square ripple of 1 ms period
V1 in 0 DC 0.2
V2 ripple 0 PULSE(0 2m 0 1u 1u 499u 1m)
B1 out 0 V = v(in) + 5m + v(ripple)
R1 out 0 1meg
.tran 10u 10m
.end
