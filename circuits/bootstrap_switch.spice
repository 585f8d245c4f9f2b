.subckt bootstrap_switch vin vout en en_b vdd vss

* main switch, 5 x 8 um for 40 ohm at ss 1.62 V 100 C and vin 1.3 V
xmsa vin g vout vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsb vin g vout vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsc vin g vout vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsd vin g vout vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmse vin g vout vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boost capacitor, 0.8 pf against about 0.1 pf on g for a drive of 0.9 vdd
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* recharge in off; 2 um brings top to vdd well inside the off phase at ss
xmt vdd a top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plate to vss in off, 4 um holds it at turn-off
xmb1 bot en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate of xmt, doubler; 32 ff lifts a to about 1.6 vdd so that xmt passes vdd at ss
xmq1 vdd b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq2 vdd a b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcq1 a pa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcq2 b pb sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* A held clock leaves the doubler unpumped and the boost capacitor empty. With the
* plates on en and en_b, the first edge after it put up to 2.53 V across xmt and
* 2.44 V across xmq1 and xmq2, so each plate now falls fast and rises slowly
* enough for xmq1, xmq2 and xmt to follow.

* holds a at vdd - vt when pa falls on that edge, so that top stays within vdd of a
xmqa vdd vdd a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pa falls in 0.1 to 0.2 ns, ahead of top at turn-on
xdan pa en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pa rises from en_b in 2.8 to 5 ns
xdap pa vss en_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pb falls with en_b; its speed does not matter
xdbn pb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pb rises from en in 3.6 to 7 ns
xdbp pb vss en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 35 ff holds the kicks of the gates and of a and b to 68 mV beyond the rails
xcpa pa vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcpb pb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bottom plate to vin in on, 4 um settles bot within 1 ns
xmb2 vin g bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom plate to vin from the enable edge, before xmb2 conducts; 2 um holds the
* dip of bot at turn-on to 12 mV, and 4 um slows the turn-on by 0.15 ns
xmb3 vin en bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plate to gate, 4 um
xmp top n g top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate of xmp. en kicks n above vdd at turn-on, and xcn holds the kick to
* 24 mV; xmk is 1 um so that the capacitor slows the turn-on by 30 ps, not 0.3 ns.
xmk n en bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 n g bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo vdd en n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gate precharge to vdd - vt through xmpr at turn-on. Without it the boost
* capacitor alone charges g while bot floats, and bot is pulled 0.4 V below vss.
xmpre vdd en m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate discharge, xmpr protects xmoff; lvt so that its vds (vin + vt) stays below vdd + 0.1 V
xmpr g vdd m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff m en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m follows g at turn-off. xmoff alone pulls m down before g falls, which put
* 2.19 V across xmpr at ss, 1.98 V, 0 C; 2 um holds it to 1.89 V. In on xmh
* holds m at vdd, so xmpr carries g - vdd.
xmh vdd g m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bootstrap_switch
