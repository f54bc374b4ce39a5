.subckt ddpm_cosim clk rst_n code3 code2 code1 code0 stream vddh=1.2

* INPUT BRIDGES
.model ddpm_adc adc_bridge in_low={vddh/2} in_high={vddh/2} rise_delay=1p fall_delay=1p
aadc [clk rst_n code3 code2 code1 code0] [dclk drst_n dcode3 dcode2 dcode1 dcode0] ddpm_adc

* ICARUS MODEL
* ngspice takes no variables in sim_args, so make writes the d_cosim card
* with the absolute vvp path into build/cosim and it is read through $ROOT.
.include $ROOT/build/cosim/ddpm_mod_model.sp
adut [dclk drst_n dcode3 dcode2 dcode1 dcode0] [dstream] ddpm_vvp

* OUTPUT BRIDGE
.model ddpm_dac dac_bridge out_low=0 out_high={vddh} out_undef={vddh/2} t_rise=15n t_fall=15n
adac [dstream] [stream] ddpm_dac

.ends ddpm_cosim
