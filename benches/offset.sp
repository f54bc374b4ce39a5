gavota offset: DC input at vdd/2, code 8 with the stream running, then the clock stopped under reset

* Stream runs until stop, then rst_n is asserted and the clock halts with cal_g low
.param code=8 settle={vdd < 0.375 ? 5m : 0.6m} window=0.512m hold=1.2m
.param stop={settle+window}
.param maxstep={vdd > 0.425 ? 10n : 50n}
* The metered copy of gavota_ota (mk/metered.mk) gives each leaf's supply current; only this
* bench takes it
.include $ROOT/build/spice/gavota_ota_metered.sp
.include $ROOT/spice/gavota.sp
.include $ROOT/spice/ddpm_cosim.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* MODULATOR
* The last clock pulse ends before stop, because stopping means reset first and then no edges
vclk clk 0 pulse(0 {vddh} 1u 10n 10n 990n 2u {floor((stop-1u)/2u)})
vrst rst_n 0 pwl(0 0 3u 0 3.01u {vddh} {stop} {vddh} {stop+10n} 0)
vcode3 code3 0 {vddh*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vddh*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vddh*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vddh*(code-2*floor(code/2))}
xmod clk rst_n code3 code2 code1 code0 stream ddpm_cosim vddh={vddh}

* INPUT
.param vin_offset=0
vsig sig 0 {vdd/2+vin_offset}
rsrc sig in 10k
csrc in 0 1p

* BUFFER AND LOAD
xdut in out stream vdd vddh 0 gavota
.include $ROOT/benches/load.inc

* Steps of 50 ns at most, and of 10 ns at the fast corner (vdd above 0.425 V), where caps
* of 30 and 40 ns let ngspice stop with timestep too small
.tran 1u {stop+hold} 0 {maxstep}
.control
save v(in) v(out) v(xdut.xota.vcmp) v(xdut.xota.cal_g) i(vvdd) i(vvddh)
save i(v.xdut.xota.vm_core) i(v.xdut.xota.vm_filter) i(v.xdut.xota.vm_sum)
save i(v.xdut.xota.vm_chain) i(v.xdut.xota.vm_cm) i(v.xdut.xota.vm_out)
run
write offset.raw
.endc
.end
