sampler device voltages from a supply ramp with the clock held, then clocked at full scale

.include ../circuits/sampler.spice

vdd vdd 0 pwl(0 0 1u {vdd})
xdut inp inn outp outn clk iref vdd 0 sampler
cloadp outp 0 1p
cloadn outn 0 1p

iiref 0 iref pwl(0 0 1u 0 1.001u 20u)
riref iref 0 1meg
ciref iref 0 1p

* clk held high through the ramp and 200 ns after it, then hold edges every 100 ns
vclkn clkn 0 pulse(1 0 1.2u 0.2n 0.2n 49.8n 100n)
bclk clks 0 v = v(vdd) * v(clkn)
rclk clks clk 500

* the sfdr record's frequency at full scale, common mode 1.0 V
vinp inps 0 sin(1.0 0.3 4.84375meg)
vinn inns 0 sin(1.0 -0.3 4.84375meg)
rinp inps inp 50
rinn inns inn 50

* every node from the end of the ramp; the post judges each device against it
.control
set num_threads=1
save all
tran 0.1n 3.2u 1u
write stress.raw
.endc

.end
