.subckt ota sump sumn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd vss

* tail, 180 uA from its 1:10 mirror; gm/id 12 at l=0.5 keeps vdsat near 0.13 V
* for the 0.22 V left at ss 1.62 V 0 C
xmt tail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6

* input pair, gm/id 14 at 90 uA; 70 um^2 each for 1 mV offset; n-well on the common source
xmp1 fp sump tail tail sky130_fd_pr__pfet_01v8 w=140 l=0.5 ad=40.6 as=40.6 pd=280.6 ps=280.6
xmp2 fn sumn tail tail sky130_fd_pr__pfet_01v8 w=140 l=0.5 ad=40.6 as=40.6 pd=280.6 ps=280.6

* pmos sources, 120 uA, gm/id 14 at l=1; vdsat 0.14 V at ss 100 C for gain at the swing ends,
* 264 um^2 each, well above the 100 um^2 that offset needs
xmsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=264 l=1 ad=76.56 as=76.56 pd=528.58 ps=528.58
xmsn sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=264 l=1 ad=76.56 as=76.56 pd=528.58 ps=528.58

* pmos cascodes, gm/id 15; l=0.5 keeps the output node small, the nmos side sets the gain
xmcp outp vbpc sp vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58
xmcn outn vbpc sn vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58

* nmos cascodes, 120 uA, gm/id 15 at l=1, vdsat 0.14 V at ss 100 C
xmkp outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=76.8 l=1 ad=22.27 as=22.27 pd=154.18 ps=154.18
xmkn outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=76.8 l=1 ad=22.27 as=22.27 pd=154.18 ps=154.18

* folding sinks, 220 uA, gm/id 15 at l=1.2, fixed half and cmfb half; 240 um^2 a side for offset
xmfp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58
xmfn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58
xmgp fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58
xmgn fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58

* output caps, 0.5 pF; with the cmfb caps they narrow the hold-loop noise bandwidth
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends ota
