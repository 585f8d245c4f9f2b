clock_gen in two-channel mode, 20 MHz at 40 % duty, run released just before a falling edge

.include ../circuits/clock_gen.spice

vdd vdd 0 {vdd}
vmode mode 0 {vdd}

* falling edges at 20 ns and every 50 ns after; clk is high 40 % of the period
vclk clks 0 pulse({vdd} 0 20n 0.2n 0.2n 29.8n 50n)
rclk clks clk 500
* released as clk falls at 120 ns, before the divider's clock follows it;
* the first rising edge after it is at 150 ns
vrun run 0 pwl(0 0 119.95n 0 120.15n {vdd})

xdut clk run mode cha ph1 ph1_b ph1e ph1e_b ph2 ph2_b bph1 bph1_b bph1e bph1e_b bph2 bph2_b vdd 0 clock_gen

* each channel's loads, charge over swing of the sampler's phases at ss 1.62 V 100 C:
* ph1 on its rising edge, ph1e on its falling edge, the others the mean of both edges
cph1 ph1 0 155f
cph1b ph1_b 0 150f
cph1e ph1e 0 56f
cph1eb ph1e_b 0 39f
cph2 ph2 0 110f
cph2b ph2_b 0 135f
cbph1 bph1 0 155f
cbph1b bph1_b 0 150f
cbph1e bph1e 0 56f
cbph1eb bph1e_b 0 39f
cbph2 bph2 0 110f
cbph2b bph2_b 0 135f
ccha cha 0 20f

.control
set num_threads=1
tran 20p 600n
set wr_singlescale
set wr_vecnames
wrdata clkgen.txt v(clk) v(run) v(ph1e) v(ph1) v(bph1e) v(bph1) v(cha)
.endc

.end
