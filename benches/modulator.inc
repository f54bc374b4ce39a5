* DDPM modulator in Icarus, clocked at 500 kHz with real edges, code from the code parameter
* rst_n is held low across the first clock edge, because a reset released before any edge leaves the register unknown in Icarus
vclk clk 0 pulse(0 {vddh} 1u 10n 10n 990n 2u)
vrst rst_n 0 pwl(0 0 3u 0 3.01u {vddh})
vcode3 code3 0 {vddh*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vddh*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vddh*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vddh*(code-2*floor(code/2))}
xmod clk rst_n code3 code2 code1 code0 stream ddpm_cosim vddh={vddh}
.include $ROOT/spice/ddpm_cosim.sp
