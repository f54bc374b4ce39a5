gavota thd: follower at {amp} peak and 100 Hz into 40 pF, code 8, stream running

* The slow corner settles later, because its trim filter and C_CMP currents are the smallest
.param amp=0.04 code=8 settle={vdd < 0.375 ? 6m : 0.6m}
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

* Steps of 50 ns at most, because longer ones stop the Newton solver in the subthreshold nodes
.tran 1u {settle+10m} 0 50n
.control
save v(in) v(out)
run
write thd.raw
.endc
.end
