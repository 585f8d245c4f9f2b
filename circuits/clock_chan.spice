.include clock_phases.spice

* one channel of clock_gen: its select gate, clk_b = !(sel_m & (clk | sel_q_b)), and its phase logic.
* the one-channel sampler holds this cell alone with sel_m high and sel_q_b low, as mode low sets
* them inside clock_gen, so that its select gate is the input inverter
.subckt clock_chan clk sel_m sel_q_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd vss

* the clk devices are narrow and the static selects wide, for an inverter's drive with less
* of clk's edge on clk_b; the select pfet at vdd keeps p charged for the falling edge
xsp1 clk_b clk p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2 p sel_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* holds clk_b against clk's kicks through the hold; sel_m falls only after the sampling edge
xsp3 clk_b sel_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 clk_b clk n vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsn2 clk_b sel_q_b n vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsn3 n sel_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stack nodes left floating by the selects; the clk pfet's channel charge and the selects'
* edges kicked them 0.2 V past a rail
xcp vss p vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn vdd n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

xph clk_b ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd vss clock_phases

cwire_clk_b clk_b vss 2f

.ends clock_chan
