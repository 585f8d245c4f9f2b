.subckt ota sump sumn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd vss

* tail, 250 uA from its 1:14 mirror; vdsat 0.15 V for the 0.22 V left at ss 1.62 V 0 C
xmt tail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=0.5 ad=60.9 as=60.9 pd=420.58 ps=420.58

* input pair, 126 uA each, gm1 1.52 mS at gm/id 12.3 (ss 100 C); l=0.35 doubles w/l at 50 um^2,
* so gm1 rises with the current while the 0.23 pF gate keeps beta at 0.78; n-well on the common source.
* at ss 100 C, CL,eff of 3.7 pF gives tau = CL,eff/(beta gm1) of 3.1 ns, and the settle bench reads 3.3 ns.
* hold noise at ff 100 C is 174 uV, n = 7 over 2kT/(beta CL,eff) with beta 0.74 and CL,eff 3.3 pF
xmp1 fp sump tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.35 ad=41.76 as=41.76 pd=288.58 ps=288.58
xmp2 fn sumn tail tail sky130_fd_pr__pfet_01v8 w=144 l=0.35 ad=41.76 as=41.76 pd=288.58 ps=288.58

* pmos sources, 134 uA, 1.06 times the half tail so that gm moves to the pair; gm 1.0 gm1,
* vdsat 0.13 V at 100 C for gain at the swing ends
xmsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=310.4 l=1 ad=90.016 as=90.016 pd=621.38 ps=621.38
xmsn sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=310.4 l=1 ad=90.016 as=90.016 pd=621.38 ps=621.38

* pmos cascodes, gm/id 12.6 at 100 C; l=0.5 keeps the output node small, the nmos side sets the gain
xmcp outp vbpc sp vdd sky130_fd_pr__pfet_01v8 w=211.2 l=0.5 ad=61.248 as=61.248 pd=422.98 ps=422.98
xmcn outn vbpc sn vdd sky130_fd_pr__pfet_01v8 w=211.2 l=0.5 ad=61.248 as=61.248 pd=422.98 ps=422.98

* nmos cascodes, 134 uA at l=1, vdsat 0.14 V at 100 C
xmkp outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
xmkn outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58

* folding sinks, 260 uA a side in a fixed half and a cmfb half, gm/id 12.6 and vdsat 0.15 V at 100 C.
* they make most of the hold noise, so l=1.8 holds them to 1.06 gm1 each half; at l=2.4 the
* 3.4 pF of cmfb-half gate on vcmfb slowed the common mode after a late iref (start-up 990 ns)
xmfp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=127.68 l=1.8 ad=37.03 as=37.03 pd=255.94 ps=255.94
xmfn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=127.68 l=1.8 ad=37.03 as=37.03 pd=255.94 ps=255.94
xmgp fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=127.68 l=1.8 ad=37.03 as=37.03 pd=255.94 ps=255.94
xmgn fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=127.68 l=1.8 ad=37.03 as=37.03 pd=255.94 ps=255.94

* output caps, 0.5 pF; with the 1.4 pF of cmfb caps they narrow the hold-loop noise bandwidth
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends ota
