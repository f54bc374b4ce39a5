gavota trimsweep: follower at vdd/2 into 40 pF, code stepped 8, 9 to 15, 7 to 0, stream running

.param maxstep={vdd > 0.425 ? 10n : 50n}
.include $ROOT/spice/gavota_ota.sp
.include $ROOT/spice/gavota.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* MODULATOR
* rst_n is held low across the first clock edge, because a reset released before
* any edge leaves the register unknown in Icarus.
* Code 8 settles for 2 ms, then each following code is held for 0.5 ms. The bits change at even
* microseconds, away from the rising clock edges at odd microseconds.
vclk clk 0 pulse(0 {vddh} 1u 10n 10n 990n 2u)
vrst rst_n 0 pwl(0 0 3u 0 3.01u {vddh})
vcode3 code3 0 pwl(0 {vddh} 5.5m {vddh} 5.50001m 0)
vcode2 code2 0 pwl(0 0 3.5m 0 3.50001m {vddh} 7.5m {vddh} 7.50001m 0)
vcode1 code1 0 pwl(0 0 2.5m 0 2.50001m {vddh} 3.5m {vddh} 3.50001m 0
+ 4.5m 0 4.50001m {vddh} 6.5m {vddh} 6.50001m 0
+ 7.5m 0 7.50001m {vddh} 8.5m {vddh} 8.50001m 0)
vcode0 code0 0 pwl(0 0 2m 0 2.00001m {vddh} 2.5m {vddh} 2.50001m 0
+ 3m 0 3.00001m {vddh} 3.5m {vddh} 3.50001m 0
+ 4m 0 4.00001m {vddh} 4.5m {vddh} 4.50001m 0
+ 5m 0 5.00001m {vddh} 6m {vddh} 6.00001m 0
+ 6.5m 0 6.50001m {vddh} 7m {vddh} 7.00001m 0
+ 7.5m 0 7.50001m {vddh} 8m {vddh} 8.00001m 0
+ 8.5m 0 8.50001m {vddh} 9m {vddh} 9.00001m 0)
xmod clk rst_n code3 code2 code1 code0 stream ddpm_cosim vddh={vddh}
.include $ROOT/spice/ddpm_cosim.sp

* INPUT
* The 1 pF stands for the sampled node's wiring at the 10 kOhm source
vsig sig 0 {vdd/2}
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

* Steps of 50 ns at most, and of 10 ns at the fast corner (vdd above 0.425 V), where caps
* of 30 and 40 ns let ngspice stop with timestep too small
.tran 1u 9.5m 0 {maxstep}
.control
save v(in) v(out)
run
write trimsweep.raw
.endc
.end
