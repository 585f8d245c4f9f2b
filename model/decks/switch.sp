model block: bootstrap switch on-resistance against its input level, clocked

.include ../../circuits/bootstrap_switch.spice

vdd vdd 0 {vdd}

* ideal enables, on for the second half of each 100 ns cycle
ven en 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
venb en_b 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

* three warm-up cycles for the boost capacitor, then 15 levels from 0.55 to 1.25 V, each for
* one cycle; 10 mV across the switch
vlev lev 0 pwl(0 0.55 400n 0.55 400.1n 0.6 500n 0.6 500.1n 0.65 600n 0.65 600.1n 0.7 700n 0.7
+ 700.1n 0.75 800n 0.75 800.1n 0.8 900n 0.8 900.1n 0.85 1000n 0.85 1000.1n 0.9 1100n 0.9
+ 1100.1n 0.95 1200n 0.95 1200.1n 1 1300n 1 1300.1n 1.05 1400n 1.05 1400.1n 1.1 1500n 1.1
+ 1500.1n 1.15 1600n 1.15 1600.1n 1.2 1700n 1.2 1700.1n 1.25)
ein vin 0 vol='v(lev) + 5m'
eout vout 0 vol='v(lev) - 5m'

xsw vin vout en en_b vdd 0 bootstrap_switch

.control
set num_threads=1
save v(lev) v(vin) v(vout) i(eout)
tran 0.1n 1.8u
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(lev) v(vin) v(vout) i(eout)
.endc

.end
