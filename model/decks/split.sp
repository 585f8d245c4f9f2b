model check: the sfdr record with every hold stretched to 450 ns, read at 40 and 440 ns

.include ../../circuits/sampler.spice

vdd vdd 0 {vdd}
xdut inp inn outp outn clk iref vdd 0 sampler
cloadp outp 0 1p
cloadn outn 0 1p

iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

* 50 ns track, 450 ns hold
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 449.8n 500n)
rclk clks clk 500

* 1.1 V peak-to-peak differential; 31/64 of a cycle between samples as in the sfdr record
vinp inps 0 sin(0.9 0.275 0.96875meg)
vinn inns 0 sin(0.9 -0.275 0.96875meg)
rinp inps inp 50
rinn inns inn 50

.ic v(xdut.sump)={vdd/6} v(xdut.sumn)={vdd/6} v(xdut.xcore.vcmfb)=0.66 v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
save v(clk) v(outp) v(outn)
tran 0.1n 34u
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(clk) v(outp) v(outn)
.endc

.end
