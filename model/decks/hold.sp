model block: hold loop at 13 levels, read 40 ns after each hold edge and after 240 ns

.include ../../circuits/sampler.spice

vdd vdd 0 {vdd}
xdut inp inn outp outn clk iref vdd 0 sampler
cloadp outp 0 1p
cloadn outn 0 1p

iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

* twelve plain cycles for the cmfb to settle from its .ic, then 13 holds stretched to 250 ns; after
* six, the common mode still read 21 mV off at the first hold at ff 1.98 V 100 C
vc1 c1 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vc2 c2 0 pulse({vdd} 0 1250n 0.2n 0.2n 249.8n 300n)
bclk clks 0 v='time < 1210n ? v(c1) : v(c2)'
rclk clks clk 500

* levels alternate in sign from the ends inwards, each set in the hold before its sample, after a
* lead-in sample at -0.6 V in the last plain cycle
vdif dif 0 pwl(0 0 1060n 0 1061n -0.6 1160n -0.6 1161n 0.6 1460n 0.6 1461n -0.6 1760n -0.6 1761n 0.5
+ 2060n 0.5 2061n -0.5 2360n -0.5 2361n 0.4 2660n 0.4 2661n -0.4 2960n -0.4 2961n 0.3 3260n 0.3
+ 3261n -0.3 3560n -0.3 3561n 0.2 3860n 0.2 3861n -0.2 4160n -0.2 4161n 0.1 4460n 0.1 4461n -0.1
+ 4760n -0.1 4761n 0)
einp inps 0 vol='0.9 + v(dif)/2'
einn inns 0 vol='0.9 - v(dif)/2'
rinp inps inp 50
rinn inns inn 50

.ic v(xdut.sump)={vdd/6} v(xdut.sumn)={vdd/6} v(xdut.xcore.vcmfb)=0.66 v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.vocm) v(xdut.ph2) v(inps) v(inns)
tran 0.1n 5.1u
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(clk) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.vocm) v(xdut.ph2) v(inps) v(inns)
.endc

.end
