.include bootstrap_switch.spice
.include sampling_network.spice
.include ota_core.spice
.include clock_chan.spice

.subckt sampler inp inn outp outn clk iref vdd vss

* input switches, track
xswip inp botp ph1 ph1_b vdd vss bootstrap_switch
xswin inn botn ph1 ph1_b vdd vss bootstrap_switch

* flip switches, hold; bootstrapped because a gate at vdd does not pass vocm at ss 0 C
xswfp outp botp ph2 ph2_b vdd vss bootstrap_switch
xswfn outn botn ph2 ph2_b vdd vss bootstrap_switch

xnet botp botn sump sumn outp outn vcm_in ph1 ph1_b ph1e ph1e_b vdd vss sampling_network
xcore sump sumn outp outn iref ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vcm_in vocm vdd vss ota_core
* clock_gen's channel a alone, its selects tied as mode low ties them
xclk clk vdd vss ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd vss clock_chan

.ends sampler
