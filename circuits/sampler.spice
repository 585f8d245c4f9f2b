.include bootstrap_switch.spice
.include sampling_network.spice
.include ota_core.spice
.include clock_gen.spice

.subckt sampler inp inn outp outn clk iref vdd vss

* input switches, track
xswip inp botp ph1 ph1_b vdd vss bootstrap_switch
xswin inn botn ph1 ph1_b vdd vss bootstrap_switch

* flip switches, hold; bootstrapped because a gate at vdd does not pass vocm at ss 0 C
xswfp outp botp ph2 ph2_b vdd vss bootstrap_switch
xswfn outn botn ph2 ph2_b vdd vss bootstrap_switch

xnet botp botn sump sumn outp outn vcm_in ph1 ph1_b ph1e ph1e_b vdd vss sampling_network
xcore sump sumn outp outn iref ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vcm_in vocm vdd vss ota_core
* one channel: run high, mode low, channel b's phases unused
xclk clk vdd vss nc_cha ph1 ph1_b ph1e ph1e_b ph2 ph2_b nc_bph1 nc_bph1_b nc_bph1e nc_bph1e_b nc_bph2 nc_bph2_b vdd vss clock_gen

.ends sampler
