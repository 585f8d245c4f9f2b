model block: sampled charge with the real switches and phases and an ideal OTA

.include ../../circuits/bootstrap_switch.spice
.include ../../circuits/sampling_network.spice
.include ../../circuits/clock_chan.spice

vdd vdd 0 {vdd}
* the bias block's ratios, vcm_in = vdd/6 and vocm = vdd/2
vcmi vcm_in 0 {vdd/6}
vocm vocm 0 {vdd/2}

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clk 500
xclk clk vdd 0 ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd 0 clock_chan

* eight warm-up cycles for the boost capacitors, the last at -0.6 V, then 13 levels alternating in
* sign from the ends inwards as in the sfdr record, each set in the hold before its sample, and a
* ramp of 16.7 V/us, the record's steepest slope, through the last hold edge for the sampling
* instant; a 20 mV common-mode step through the seventh track for the bottom-plate capacitance
vdif dif 0 pwl(0 0 660n 0 661n -0.6 760n -0.6 761n 0.6 860n 0.6 861n -0.6 960n -0.6 961n 0.5
+ 1060n 0.5 1061n -0.5 1160n -0.5 1161n 0.4 1260n 0.4 1261n -0.4 1360n -0.4 1361n 0.3 1460n 0.3
+ 1461n -0.3 1560n -0.3 1561n 0.2 1660n 0.2 1661n -0.2 1760n -0.2 1761n 0.1 1860n 0.1 1861n -0.1
+ 1960n -0.1 1961n 0 2129n 0 2130n -0.3333 2170n 0.3333)
vcms cms 0 pwl(0 0.9 610n 0.9 610.1n 0.92 670n 0.92 670.1n 0.9)
einp inps 0 vol='v(cms) + v(dif)/2'
einn inns 0 vol='v(cms) - v(dif)/2'
rinp inps inp 50
rinn inns inn 50

xswip inp swp ph1 ph1_b vdd 0 bootstrap_switch
xswin inn swn ph1 ph1_b vdd 0 bootstrap_switch
vamp swp botp 0
vamn swn botn 0
xswfp outp botp ph2 ph2_b vdd 0 bootstrap_switch
xswfn outn botn ph2 ph2_b vdd 0 bootstrap_switch
xnet botp botn sump sumn outp outn vcm_in ph1 ph1_b ph1e ph1e_b vdd 0 sampling_network

* ideal ota: 1 mS, gain 1e7, ideal common-mode loop; a rise of sump lowers outp
bop 0 outp i='-0.5m*(v(sump) - v(sumn)) - 1m*((v(outp) + v(outn))/2 - v(vocm))'
bon 0 outn i='0.5m*(v(sump) - v(sumn)) - 1m*((v(outp) + v(outn))/2 - v(vocm))'
rop outp vocm 1e10
ron outn vocm 1e10
cloadp outp 0 1p
cloadn outn 0 1p

.ic v(sump)={vdd/6} v(sumn)={vdd/6} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inps) v(inns) i(vamp) i(vamn)
tran 0.05n 2.25u
meas tran qp integ i(vamp) from=609n to=645n
meas tran qn integ i(vamn) from=609n to=645n
set wr_singlescale
set wr_vecnames
wrdata network.txt v(clk) v(outp) v(outn) v(inps) v(inns)
echo "qp = $&qp"
echo "qn = $&qn"
.endc

.end
