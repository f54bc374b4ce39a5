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

* EARLY END
* A buffer that has held its output within 2 mV pp of its input, with vcmp off the rails,
* from 1 to 2 ms has started, so the run ends at 2 ms; any other resumes to the full run.
stop when time > 2m
run
meas tran out_high max v(out) from=1m to=2m
meas tran out_low min v(out) from=1m to=2m
meas tran out_mean avg v(out) from=1m to=2m
meas tran in_mean avg v(in) from=1m to=2m
meas tran vcmp_low min v(xdut.xota.vcmp) from=1m to=2m
meas tran vcmp_high max v(xdut.xota.vcmp) from=1m to=2m
let vdd_end = v(vdd)[length(time) - 1]
if (out_high - out_low < 2m) & (abs(out_mean - in_mean) < 10m) & (vcmp_low > 20m) & (vcmp_high < vdd_end - 20m)
  echo "startup: settled at the check, run ends at 2 ms"
else
  delete all
  resume
end
write startup.raw
.endc
.end
