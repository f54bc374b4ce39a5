gavota startup: vdd ramps in 100 us with C_CMP and the load discharged, input at vdd/2, code 8

.param code=8 ramp=100u run=5.5m
.param maxstep={vdd > 0.425 ? 10n : 50n}
.include $ROOT/spice/gavota_ota.sp
.include $ROOT/spice/gavota.sp
.include $ROOT/benches/modulator.inc

* SUPPLIES
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 {vddh}

* INPUT
vsig sig 0 {vdd/2}
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

* Every node starts at 0 V
* Steps of 50 ns at most, and of 10 ns at the fast corner (vdd above 0.425 V), where caps
* of 30 and 40 ns let ngspice stop with timestep too small
.tran 1u {run} 0 {maxstep} uic
.control
save v(vdd) v(in) v(out) v(xdut.xota.vcmp)
run
write startup.raw
.endc
.end
