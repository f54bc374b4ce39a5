RC step response for the raw file reader
V1 in 0 PULSE(0 1 0 1n 1n 1 2)
R1 in out 1k
C1 out 0 1u
.tran 50u 5m
.control
run
write rc_binary.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
.endc
.end
