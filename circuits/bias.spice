.subckt bias iref vbtail vbp vbpc vbnc vbn vcm_in vocm vdd vss

* input diode
xmin iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* nmos wide-swing reference, 1/6.65 of a folding sink half at the same l, so that the cmfb half
* carries the same current and vcmfb rests at vbn
xmnc vbn vbnc xn vss sky130_fd_pr__nfet_01v8 w=12.8 l=1 ad=3.71 as=3.71 pd=26.18 ps=26.18
xmnr xn vbn vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=1.8 ad=5.57 as=5.57 pd=38.98 ps=38.98

* cascode-bias diode for vbnc, at about nine times the cascode's current density; sized by simulation
* so that sink and cascode share the 0.51 V at the low swing end at ss 1.62 V 100 C
xmnb vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38

* pmos wide-swing reference, 1/7 of the output branch
xmpr yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xmpc vbp vbpc yp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascode-bias diode for vbpc, balanced the same way at the high swing end
xmpb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail diode, 1/14 of the tail
xmtd vbtail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.6 ps=30.6

* 20 uA sinks for the pmos diodes; plain mirrors so that the bias starts without vbnc
xms1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xms2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xms3 vbtail iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* 20 uA sources for the nmos reference and the vbnc diode
xmv1 yv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xmv2 vbn vbpc yv vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmq1 yq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58
xmq2 vbnc vbpc yq vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* references from one string of six equal poly resistors: vocm = vdd/2, vcm_in = vdd/6
xr1 vdd r5 vss sky130_fd_pr__res_high_po w=0.5 l=24
xr2 r5 r4 vss sky130_fd_pr__res_high_po w=0.5 l=24
xr3 r4 vocm vss sky130_fd_pr__res_high_po w=0.5 l=24
xr4 vocm r2 vss sky130_fd_pr__res_high_po w=0.5 l=24
xr5 r2 vcm_in vss sky130_fd_pr__res_high_po w=0.5 l=24
xr6 vcm_in vss vss sky130_fd_pr__res_high_po w=0.5 l=24

* decoupling
xcdm vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdi vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends bias
