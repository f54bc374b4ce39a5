gavota step: 20 mV input step up and back down with 1 us edges into 40 pF, code 8, stream running

.param code=8 settle={vdd < 0.375 ? 5m : 0.6m} observe=2.6m step=20m
* centre moves the step off vdd/2, for the steps in the lower and upper half of the swing
.param centre=0
.param in_low={vdd/2+centre-step/2} in_high={vdd/2+centre+step/2}
.param maxstep={vdd > 0.425 ? 10n : 50n}
.include $ROOT/spice/gavota_ota.sp
.include $ROOT/spice/gavota.sp
.include $ROOT/benches/modulator.inc

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* INPUT
* Rising edge after settle, falling edge one observation window later
vsig sig 0 pwl(0 {in_low} {settle} {in_low} {settle+1u} {in_high}
+ {settle+observe} {in_high} {settle+observe+1u} {in_low})
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

* Steps of 50 ns at most, and of 10 ns at the fast corner (vdd above 0.425 V), where caps
* of 30 and 40 ns let ngspice stop with timestep too small
.tran 1u {settle+2*observe} 0 {maxstep}
.control
save v(in) v(out)
run
write step.raw
.endc
.end
