.include clock_chan.spice

.subckt clock_gen clk run mode cha ph1 ph1_b ph1e ph1e_b ph2 ph2_b bph1 bph1_b bph1e bph1e_b bph2 bph2_b vdd vss

* the two channels, matched: each clk_b falls from the master's falling edge through its
* own select gate; mode low sets mq high and qb low, and channel a runs alone from a 10 MHz clk
xcha clk mq qb ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd vss clock_chan
xchb clk mqb q bph1 bph1_b bph1e bph1e_b bph2 bph2_b vdd vss clock_chan

* divider clock, held in one-channel mode; four gates behind clk, so that mq and q move only
* after both select gates have passed the master's falling edge
xk1n1 k1 clk kx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xk1n2 kx mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xk1p1 k1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xk1p2 k1 mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xk2n k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2p k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ckb and ck drive eight transmission gates each, whose channels kick them
xk3n ckb k2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3p ckb k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk4n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* each driver's input edge kicked its output 0.1 V past a rail before it switched
xck2n vss k2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p vdd k2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcckbn vss ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcckbp vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcckn vss ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcckp vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the divider toggles at 10 MHz into gates alone, so its devices are minimum, with series
* pfets at twice the width

* run latch, open while clk is low: run low resets at once, its release waits for a low
* clk and so takes effect at the next rising edge
xrtn rn ckb run vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtp rn ck run vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrl1n run_lb rn rx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrl2n rx run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrl1p run_lb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrl2p run_lb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrin run_l run_lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrip run_l run_lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrfn rn ck run_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrfp rn ckb run_l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the transmission gates' clock edges kick rn; a gate either way holds it
xcrnn vss rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrnp vdd rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* forces: mode low (one channel) sets mq and q, a held run sets mq and clears q
xmon mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmop mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* rst_b = !(mode & run_lb)
* mode on the rail side of each stack, so that no floating node sits under a moving gate
xcr1n rst_b run_lb cx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcr2n cx mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcr1p rst_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcr2p rst_b run_lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* set_b = !(mode_b | run_lb)
xcs1n set_b mode_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcs2n set_b run_lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcs1p set_b run_lb cy vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcs2p cy mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* master latch, open while clk is low: mq = !q, so mq falls with each channel a sample
xmtn mn ckb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp mn ck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mq = !(mn & set_b)
xml1n mq mn mx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2n mx set_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1p mq mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2p mq set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmin mqb mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip mqb mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmfn mn ck mqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfp mn ckb mqb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmnn vss mn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmnp vdd mn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slave latch, open while clk is high: q takes mq at the rising edge, half a period
* before the falling edge that it selects
xstn sn ck mq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstp sn ckb mq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* qb = !((sn | mode_b) & rst_b)
xsl1n qb sn sx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsl2n qb mode_b sx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsl3n sx rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsl1p qb sn sy vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsl2p sy mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsl3p qb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsin q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsip q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsfn sn ckb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfp sn ck q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcsnn vss sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcsnp vdd sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cha, high while channel a holds; one converter input and wire
xchn cha mq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchp cha mq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwire_clk clk vss 4f
cwire_k1 k1 vss 1f
cwire_ck ck vss 2f
cwire_ckb ckb vss 2f
cwire_mq mq vss 2f
cwire_mqb mqb vss 2f
cwire_q q vss 2f
cwire_qb qb vss 2f
cwire_cha cha vss 10f

.ends clock_gen
