* three fingers of one pfet (one turned round), a dummy on its rail, a dummy on its source, two fingers of another gate
.subckt cell a b g h vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=0.5
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=1k as=0 ps=0 w=10 l=0.5
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=9 pd=9 as=9 ps=9 w=10 l=0.5
X4 b b b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=4 as=6 ps=8 w=10 l=0.5
X5 a h b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X6 a h b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X7 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a b 1.5e-15
.ends cell
