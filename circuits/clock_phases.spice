.subckt clock_phases clk_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd vss

* clk_buf is off the hold path; a small buffer takes less of clk_b's edge, and its slow rise lifts s2 less
xbufn clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufp clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* phase 1 nor; q1 falls one gate after the hold edge
xn1a q1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1b q1 fb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fb2 next to q1, so that s1 never floats at vdd when fb2 rises (it rose 0.24 V past vdd)
* q1 rises inside the ph2-to-ph1 gap, which has room; 2 um lifts s1 less as clk_b turns xp1b off,
* and 3 um ties s1 to the falling q1
xp1a q1 fb2 s1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1b s1 clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 nor; its series pfets pull q2 up on the path to ph2, so 4 um
xn2a q2 clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b q2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2a s2 clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b q2 fb1 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ph1e predriver; the always-on transmission gate matches the inverter so that ph1e_b crosses with ph1e
xe1n e1 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1p e1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xetn q1 vdd e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xetp q1 vss e2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ph1e driver, two 8 um top-plate gates and wire (about 30 ff); falls 50 to 10 % in 35 ps or less
xeon ph1e e1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xeop ph1e e1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ph1e_b driver, four 4 um dummies and wire (about 30 ff)
xebn ph1e_b e2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xebp ph1e_b e2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ph1 delay, current-starved; long devices on d1 let q1's edges push it 0.3 V past the rails
* minimum switches on d1, so that little of q1's edges reaches it
xd1n d1 q1 d1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p d1 q1 d1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* gates on the rails; their channels hold d1n and d1p against the switches' charge
* l=1.5 sets the ph2-to-ph1 gap, w=1 keeps d1n within 35 mV of vss
xd1nr d1n vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=0.9 sets ph1e 0.32 ns ahead of ph1 at ff 1.98 V 0 C
xd1pr d1p vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
* twice the usual inverter, to load d1 against the switches' coupling
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ph1 predriver, fanout 4 into the drivers
xa1n a1 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1p a1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xatn d2 vdd a2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xatp d2 vss a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ph1 driver, two bootstrap enables, reset and cmfb nfets and wire (about 100 ff)
xaon ph1 a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaop ph1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ph1_b driver, 1.5 times ph1 for the wider reset and cmfb pfets (about 130 ff)
xabn ph1_b a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xabp ph1_b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ph2 predriver
xb1n b1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p b1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbtn q2 vdd b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbtp q2 vss b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ph2 driver, two bootstrap enables, cmfb nfets and wire (about 110 ff)
xbon ph2 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbop ph2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ph2_b driver, bootstrap enables and cmfb pfets (about 125 ff)
xbbn ph2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbbp ph2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* non-overlap feedback from the driven phases, current-starved like the ph1 delay
xf1n f1 ph1 f1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf1p f1 ph1 f1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* f1 falls off the timing paths; w=1 holds f1n
xf1nr f1n vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=0.5 and the load of xg1 set the ph1-to-ph2 gap, 0.37 ns at ff 1.98 V 0 C
xf1pr f1p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um holds fb1 at vss while q2 falls through xp2b, and loads f1 against ph1's edges
xg1n fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1p fb1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2n f2 ph2 f2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2p f2 ph2 f2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xf2nr f2n vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2pr f2p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2n fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2p fb2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads; the phases run across the sampler
cwire_clk_b clk_b vss 2f
cwire_clk_buf clk_buf vss 2f
cwire_q1 q1 vss 2f
cwire_q2 q2 vss 2f
cwire_d1 d1 vss 1f
cwire_d2 d2 vss 2f
cwire_e1 e1 vss 2f
cwire_e2 e2 vss 2f
cwire_a1 a1 vss 2f
cwire_a2 a2 vss 2f
cwire_b1 b1 vss 2f
cwire_b2 b2 vss 2f
cwire_f1 f1 vss 1f
cwire_f2 f2 vss 1f
cwire_fb1 fb1 vss 1f
cwire_fb2 fb2 vss 1f
cwire_ph1 ph1 vss 20f
cwire_ph1_b ph1_b vss 20f
cwire_ph1e ph1e vss 10f
cwire_ph1e_b ph1e_b vss 10f
cwire_ph2 ph2 vss 20f
cwire_ph2_b ph2_b vss 20f

.ends clock_phases
