sampler common-mode loop, output common-mode kick in hold and in track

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

* equal kicks of 0.8 V through 0.25 pF, 66 to 76 mV of common mode on each output
vkick kick 0 pwl(0 0 265n 0 265.2n 0.8 315n 0.8 315.2n 0)
ckickp kick outp 0.25p
ckickn kick outn 0.25p

.ic v(xdut.sump)={vdd/6} v(xdut.sumn)={vdd/6} v(xdut.xcore.vcmfb)=0.66 v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 0.05n 350n
set wr_singlescale
set wr_vecnames
wrdata cmfb.txt v(clk) v(outp) v(outn)
.endc

.end
