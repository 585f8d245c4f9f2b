sampler settling, full-scale steps of both signs

.include ../circuits/sampler.spice

vdd vdd 0 {vdd}
xdut inp inn outp outn clk iref vdd 0 sampler
cloadp outp 0 1p
cloadn outn 0 1p

iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

* two plain cycles, then two holds stretched to 1 us for the final values
vclk clks 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0 200.2n {vdd}
+ 250n {vdd} 250.2n 0 1250n 0 1250.2n {vdd} 1300n {vdd} 1300.2n 0)
rclk clks clk 500

vdif dif 0 pwl(0 0.6 110n 0.6 111n -0.6 210n -0.6 211n 0.6 1260n 0.6 1261n -0.6)
einp inps 0 vol='0.9 + v(dif)/2'
einn inns 0 vol='0.9 - v(dif)/2'
rinp inps inp 50
rinn inns inn 50

.ic v(xdut.sump)={vdd/6} v(xdut.sumn)={vdd/6} v(xdut.xcore.vcmfb)=0.66 v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.ph2) v(xdut.xswfp.g)
tran 0.1n 2.3u
let flip_vgs = v(xdut.xswfp.g) - v(outp)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(clk) v(outp) v(outn) v(xdut.ph2) flip_vgs
.endc

.end
