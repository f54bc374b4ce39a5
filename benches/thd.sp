gavota thd: follower at {amp} peak and 100 Hz into 40 pF, code 8, stream running

* The slow corner settles for 5 ms, because the pull-down half starts from off at the
* operating point (cal_g low) and charges its averager with about 0.2 nA there
.param amp=0.04 code=8 settle={vdd < 0.375 ? 5m : 0.6m}
.param maxstep={vdd > 0.425 ? 10n : 50n}
.include $ROOT/spice/gavota_ota.sp
.include $ROOT/spice/gavota.sp
.include $ROOT/benches/modulator.inc

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* INPUT
* The 1 pF stands for the sampled node's wiring at the 10 kOhm source
vsig sig 0 sin({vdd/2} {amp} 100 0)
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

* Steps of 50 ns at most, and of 10 ns at the fast corner (vdd above 0.425 V), where caps
* of 30 and 40 ns let ngspice stop with timestep too small
.tran 1u {settle+10m} 0 {maxstep}
.control
save v(in) v(out)
run
write thd.raw
.endc
.end
