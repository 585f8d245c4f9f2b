bootstrap switch sfdr, two switches sampling the sfdr record's input onto 1 pF each

.include ../circuits/bootstrap_switch.spice

vdd vdd 0 {vdd}

* the sfdr record's input, 1.1 V peak-to-peak differential at 31/64 of 10 MS/s;
* four warm-up cycles before the 64 samples
vinp inps 0 sin(0.9 0.275 4.84375meg)
vinn inns 0 sin(0.9 -0.275 4.84375meg)
rinp inps inp 50
rinn inns inn 50

xswp inp botp en en_b vdd 0 bootstrap_switch
xswn inn botn en en_b vdd 0 bootstrap_switch

* sampling capacitors, bottom plate (c1) on the switch; in track the top plate sits at vcm_in, vdd/6
xcsp vcm_in botp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn vcm_in botn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcmi vcm_in 0 {vdd/6}

* Enables with clock_gen's edges into the sampler's loads, from a transient of
* circuits/sampler.spice at tt (ss_hot, ff_cold), 10 to 90 %: ph1 rises in 99 ps
* (132, 80) and falls in 68 ps (93, 57); ph1_b falls in 87 ps (115, 68) and rises in
* 91 ps (126, 72), about 20 ps ahead of ph1's fall. Each line has its driver's
* on-resistance and the other gates and wire on it, and with the two switches these
* sources give the tt edges within 4 ps.
ven ens 0 pulse(0 {vdd} 1.296n 112p 66p 49.38n 100n)
ren ens en 300
cen en 0 50f
venb enbs 0 pulse({vdd} 0 1.2n 100p 102p 49.45n 100n)
renb enbs en_b 200
cenb en_b 0 70f

* sampling instant, unloaded: ph1e falls through vdd/2 in 55 ps, 0.46 ns before ph1 (0.68, 0.31)
vph1e ph1e 0 pulse(0 {vdd} 1.015n 102p 69p 49.23n 100n)

.control
set num_threads=1
save v(ph1e) v(en) v(botp) v(botn)
tran 0.1n 6.8u
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(ph1e) v(en) v(botp) v(botn)
.endc

.end
