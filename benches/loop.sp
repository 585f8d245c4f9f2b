sampler hold loop, middlebrook voltage and current injection at the summing nodes

.include ../circuits/sampler.spice
.param sv=1 si=0

vdd vdd 0 {vdd}
iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

* clock held low, hold phase
vclk clks 0 0
rclk clks clk 500
xclk clk vdd 0 ph1 ph1_b ph1e ph1e_b ph2 ph2_b vdd 0 clock_chan

vinp inps 0 0.9
vinn inns 0 0.9
rinp inps inp 50
rinn inns inn 50

* the sampler's blocks, with the summing nodes cut between plate (y) and gate (x)
xswip inp botp ph1 ph1_b vdd 0 bootstrap_switch
xswin inn botn ph1 ph1_b vdd 0 bootstrap_switch
xswfp outp botp ph2 ph2_b vdd 0 bootstrap_switch
xswfn outn botn ph2 ph2_b vdd 0 bootstrap_switch
xnet botp botn yp yn outp outn vcm_in ph1 ph1_b ph1e ph1e_b vdd 0 sampling_network
xcore xp xn outp outn iref ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vcm_in vocm vdd 0 ota_core
cloadp outp 0 1p
cloadn outn 0 1p

* injection: y, ammeter, current node m, series source, ammeter, x
vmyp yp mp 0
vmyn yn mn 0
iinjp 0 mp dc 0 ac {si}
iinjn 0 mn dc 0 ac {-si}
vinjp kp mp dc 0 ac {sv/2}
vinjn kn mn dc 0 ac {-sv/2}
vmxp kp xp 0
vmxn kn xn 0

* dc aids, noiseless. Off-switch leakage reaches a few gohm at 27 C and less when hot,
* so the aids are 1 gohm on the summing nodes (a pole near 100 hz, far below the sweep)
* and 1 megohm on vcmfb, which carries common mode only and so leaves the differential
* loop alone. Each boosted gate sits at its input plus vdd, because its boost cap floats in dc.
bsum sumref 0 v='v(vcm_in) + 0.72*(v(vocm) - 0.9)'
raidp xp sumref 1g noisy=0
raidn xn sumref 1g noisy=0
bcmfb cmfbref 0 v='v(vbn) + (v(outp) + v(outn))/2 - v(vocm)'
raidc xcore.vcmfb cmfbref 1meg noisy=0
bgp gpref 0 v='v(outp) + v(vdd)'
bgn gnref 0 v='v(outn) + v(vdd)'
raidgp xswfp.g gpref 1g noisy=0
raidgn xswfn.g gnref 1g noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vocm = v(vocm)
let outp = v(outp)
let outn = v(outn)
wrdata loop_op.txt outp outn vocm
ac dec 20 10k 10g
let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)
wrdata loop_v.txt vx vy
alterparam sv=0
alterparam si=1
reset
ac dec 20 10k 10g
let ix = i(vmxp) - i(vmxn)
let iy = i(vmyp) - i(vmyn)
wrdata loop_i.txt ix iy
.endc

.end
