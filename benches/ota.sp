sampler ota gain, close level pairs at each swing end and mid-swing, clocked in hold

.include ../circuits/sampler.spice

vdd vdd 0 {vdd}
xdut inp inn outp outn clk iref vdd 0 sampler
cloadp outp 0 1p
cloadn outn 0 1p

iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

* twelve 50 ns warm-up holds for the cmfb to settle from its .ic, then six holds stretched to 450 ns
* so that the loop settles fully before each read; after six, the common mode still read 19 mV off
* at the first read at ff 1.62 V 100 C
vclk clks 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0
+ 200.2n {vdd} 250n {vdd} 250.2n 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd}
+ 450n {vdd} 450.2n 0 500n 0 500.2n {vdd} 550n {vdd} 550.2n 0 600n 0 600.2n {vdd} 650n {vdd}
+ 650.2n 0 700n 0 700.2n {vdd} 750n {vdd} 750.2n 0 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0 900n 0
+ 900.2n {vdd} 950n {vdd} 950.2n 0 1000n 0 1000.2n {vdd} 1050n {vdd} 1050.2n 0 1100n 0
+ 1100.2n {vdd} 1150n {vdd} 1150.2n 0 1200n 0 1200.2n {vdd} 1250n {vdd} 1250.2n 0 1700n 0
+ 1700.2n {vdd} 1750n {vdd} 1750.2n 0 2200n 0 2200.2n {vdd} 2250n {vdd} 2250.2n 0 2700n 0
+ 2700.2n {vdd} 2750n {vdd} 2750.2n 0 3200n 0 3200.2n {vdd} 3250n {vdd} 3250.2n 0 3700n 0
+ 3700.2n {vdd} 3750n {vdd} 3750.2n 0 4200n 0 4200.2n {vdd})
rclk clks clk 500

* pairs 0.1 V apart centred on -0.6, 0 and +0.6 V, each level set in the hold before its sample
vdif dif 0 pwl(0 0 1160n 0 1161n -0.65 1260n -0.65 1261n -0.55 1760n -0.55 1761n -0.05 2260n -0.05 2261n 0.05
+ 2760n 0.05 2761n 0.55 3260n 0.55 3261n 0.65)
einp inps 0 vol='0.9 + v(dif)/2'
einn inns 0 vol='0.9 - v(dif)/2'
rinp inps inp 50
rinn inns inn 50

.ic v(xdut.sump)={vdd/6} v(xdut.sumn)={vdd/6} v(xdut.xcore.vcmfb)=0.66 v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.vocm)
tran 0.1n 4.2u
set wr_singlescale
set wr_vecnames
wrdata ota.txt v(clk) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.vocm)
.endc

.end
