.subckt cmfb outp outn vcmfb vocm vbn ph1 ph1_b ph2 ph2_b vdd vss

* sense caps, 1 pF against the 2.4 pF of cmfb-half gates on vcmfb; they took 0.5 pF of the hold
* load from the output caps, which raises the common-mode loop gain
xcsp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* refresh caps, 0.4 pF, charged to vocm - vbn in track and put across the sense caps in hold;
* a wrong common mode falls to 0.71 of itself each cycle
xcrp ap bp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcrn an bn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* track, lvt transmission gates; about 7 kohm at ss 1.62 V 0 C against 0.4 pF
xs1n bp ph1 vocm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p bp ph1_b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n ap ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p ap ph1_b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n bn ph1 vocm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p bn ph1_b vocm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n an ph1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p an ph1_b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold; 2.4 kohm at ss 1.62 V 0 C, because ron times the refresh cap is a doublet in the hold loop
* that slowed the settling to a 6 ns time constant at a third of this width
xs5n bp ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs5p bp ph2_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs6n ap ph2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs6p ap ph2_b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs7n bn ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs7p bn ph2_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs8n an ph2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs8p an ph2_b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends cmfb
