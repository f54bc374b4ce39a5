gavota gain: static states with cal_g held low and high, input at vdd/2 and vdd/2 +- 20 mV

.param stream_level=0 delta=0
.include $ROOT/spice/gavota_ota.sp
.include $ROOT/spice/gavota.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* STREAM
* Held static, because every analysis would start the d_cosim modulator again.
* 0 V holds cal_g low as code 0 does, vddh holds it high as code 16 would.
vstream stream 0 {stream_level*vddh}

* INPUT
vsig sig 0 {vdd/2+delta}
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

* Each point is a 0.6 ms transient from the operating point, averaged over its last third,
* because some operating points latch with the output near 0.1 V and the loop leaves that
* state within tens of us. gain_post.py reads the points from gain_points.txt. meas
* also writes them to the log, where signoff prints them as figures. The step is capped
* at 10 ns at every corner, because the fast corner stops with longer steps and .control
* lines take no parameters.
.control
set numdgt=10
save v(in) v(out) v(stream)

* CAL_G LOW
tran 1u 0.6m 0 10n
meas tran in_low_mid avg v(in) from=0.4m to=0.6m
meas tran out_low_mid avg v(out) from=0.4m to=0.6m
meas tran stream_low_mid avg v(stream) from=0.4m to=0.6m
print in_low_mid out_low_mid stream_low_mid > gain_points.txt

alterparam delta = -20m
reset
tran 1u 0.6m 0 10n
meas tran in_low_minus avg v(in) from=0.4m to=0.6m
meas tran out_low_minus avg v(out) from=0.4m to=0.6m
meas tran stream_low_minus avg v(stream) from=0.4m to=0.6m
print in_low_minus out_low_minus stream_low_minus >> gain_points.txt

alterparam delta = 20m
reset
tran 1u 0.6m 0 10n
meas tran in_low_plus avg v(in) from=0.4m to=0.6m
meas tran out_low_plus avg v(out) from=0.4m to=0.6m
meas tran stream_low_plus avg v(stream) from=0.4m to=0.6m
print in_low_plus out_low_plus stream_low_plus >> gain_points.txt

* CAL_G HIGH
alterparam stream_level = 1
reset
tran 1u 0.6m 0 10n
meas tran in_high_plus avg v(in) from=0.4m to=0.6m
meas tran out_high_plus avg v(out) from=0.4m to=0.6m
meas tran stream_high_plus avg v(stream) from=0.4m to=0.6m
print in_high_plus out_high_plus stream_high_plus >> gain_points.txt

alterparam delta = 0
reset
tran 1u 0.6m 0 10n
meas tran in_high_mid avg v(in) from=0.4m to=0.6m
meas tran out_high_mid avg v(out) from=0.4m to=0.6m
meas tran stream_high_mid avg v(stream) from=0.4m to=0.6m
print in_high_mid out_high_mid stream_high_mid >> gain_points.txt

alterparam delta = -20m
reset
tran 1u 0.6m 0 10n
meas tran in_high_minus avg v(in) from=0.4m to=0.6m
meas tran out_high_minus avg v(out) from=0.4m to=0.6m
meas tran stream_high_minus avg v(stream) from=0.4m to=0.6m
print in_high_minus out_high_minus stream_high_minus >> gain_points.txt
.endc
.end
