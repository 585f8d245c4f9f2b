.subckt sampling_network botp botn sump sumn outp outn vcm_in ph1 ph1_b ph1e ph1e_b vdd vss

* sampling capacitors, four 11 x 11 units a side, 1.0 pF at tt; bottom plate (c1) on the driven side
xcsp1 sump botp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp2 sump botp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp3 sump botp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp4 sump botp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn1 sumn botn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn2 sumn botn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn3 sumn botn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn4 sumn botn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* top-plate switches to vcm_in, 150 ohm at ss 1.62 V 0 C
xmtp sump ph1e vcm_in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtn sumn ph1e vcm_in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half-size dummies take back the channel charge of the top-plate switches
xmdp sump ph1e_b sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn sumn ph1e_b sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output reset, lvt so that it conducts at vocm at ss 1.62 V 0 C; 1.4 kohm there
xmrn outp ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrp outp ph1_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends sampling_network
