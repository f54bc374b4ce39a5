gavota bandwidth: follower at {amp} peak and 1, 2, 4 and 8 kHz into 40 pF, code 8, stream running

* The slow corner settles for 5 ms, because the pull-down half starts from off at the
* operating point (cal_g low) and charges its averager with about 0.2 nA there
.param amp=0.04 code=8 settle={vdd < 0.375 ? 5m : 0.6m}
.param maxstep={vdd > 0.425 ? 10n : 50n}
.include $ROOT/spice/gavota_ota.sp
.include $ROOT/spice/gavota.sp
.include $ROOT/benches/modulator.inc

* TONE WINDOWS
* Every tone starts at zero phase and lasts whole periods, so the input has no steps
.param t1={settle} t2={t1+2m} t4={t2+1m} t8={t4+0.5m} tend={t8+0.25m}

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* INPUT
* The 1 pF stands for the sampled node's wiring at the 10 kOhm source
bsig sig 0 v = {vdd/2} + {amp} * (
+ u(time - {t1}) * u({t2} - time) * sin(2 * pi * 1e3 * (time - {t1})) +
+ u(time - {t2}) * u({t4} - time) * sin(2 * pi * 2e3 * (time - {t2})) +
+ u(time - {t4}) * u({t8} - time) * sin(2 * pi * 4e3 * (time - {t4})) +
+ u(time - {t8}) * u({tend} - time) * sin(2 * pi * 8e3 * (time - {t8})))
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

* Steps of 50 ns at most, and of 10 ns at the fast corner (vdd above 0.425 V), where caps
* of 30 and 40 ns let ngspice stop with timestep too small
.tran 1u {tend} 0 {maxstep}
.control
save v(in) v(out)
run
write bandwidth.raw
.endc
.end
