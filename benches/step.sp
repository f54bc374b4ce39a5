gavota step: 20 mV input step with 1 us edges into 40 pF, code 8, stream running

.param code=8 settle={vdd < 0.375 ? 6m : 0.6m} observe=3m step=20m
.include $ROOT/spice/gavota_ota.sp
.include $ROOT/spice/gavota.sp
.include $ROOT/benches/modulator.inc

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* INPUT
vsig sig 0 pwl(0 {vdd/2-step/2} {settle} {vdd/2-step/2} {settle+1u} {vdd/2+step/2})
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

.tran 1u {settle+observe} 0 50n
.control
save v(in) v(out)
run
write step.raw
.endc
.end
