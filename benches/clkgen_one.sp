clock_gen in one-channel mode, 10 MHz, run high: channel a alone, channel b held

.include ../circuits/clock_gen.spice

vdd vdd 0 {vdd}
vmode mode 0 0
vrun run 0 {vdd}

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clk 500

xdut clk run mode cha ph1 ph1_b ph1e ph1e_b ph2 ph2_b bph1 bph1_b bph1e bph1e_b bph2 bph2_b vdd 0 clock_gen

* the generator bench's loads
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
tran 20p 520n
set wr_singlescale
set wr_vecnames
wrdata clkgen_one.txt v(clk) v(ph1e) v(bph1e) v(bph1) v(bph2) v(cha)
.endc

.end
