model comparison outside CI: 64-sample coherent record at bin 13, 1.0 V peak-to-peak differential

.include ../circuits/sampler.spice

vdd vdd 0 {vdd}
xdut inp inn outp outn clk iref vdd 0 sampler
cloadp outp 0 1p
cloadn outn 0 1p

iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clk 500

* 1.0 V peak-to-peak differential at 13/64 of 10 MS/s; four warm-up cycles before the record
vinp inps 0 sin(0.9 0.25 2.03125meg)
vinn inns 0 sin(0.9 -0.25 2.03125meg)
rinp inps inp 50
rinn inns inn 50

.ic v(xdut.sump)={vdd/6} v(xdut.sumn)={vdd/6} v(xdut.xcore.vcmfb)=0.66 v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 0.1n 6.8u
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(clk) v(outp) v(outn)
.endc

.end
