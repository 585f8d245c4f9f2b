sampler offset, zero input, four holds from .ic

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

vinp inps 0 0.9
vinn inns 0 0.9
rinp inps inp 50
rinn inns inn 50

.ic v(xdut.sump)={vdd/6} v(xdut.sumn)={vdd/6} v(xdut.xcore.vcmfb)=0.66 v(outp)={vdd/2} v(outn)={vdd/2}

* the second hold still carries the start-up transient at ss 0 C; the post reads
* the fourth and requires the third to agree with it
.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 0.1n 400n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(outp) v(outn)
.endc

.end
