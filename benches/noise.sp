sampler noise, .noise in hold and in track plus the sampled charge

.include ../circuits/sampler.spice
.param clkon=0 beta=0.72
* klu gives wrong .noise results in ngspice 45
.options sparse

vdd vdd 0 {vdd}
iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

* clock held in one phase: 0 for hold, 1 for track
vclk clks 0 {clkon*vdd}
rclk clks clk 500

vinp inps 0 0.9 ac 0.5
vinn inns 0 0.9 ac -0.5
rinp inps inp 50
rinn inns inn 50

xdut inp inn outp outn clk iref vdd 0 sampler
cloadp outp 0 1p
cloadn outn 0 1p

* test current into the outputs for beta
iacp 0 outp dc 0 ac 1u
iacn 0 outn dc 0 ac -1u

* dc aids, noiseless, as in the loop bench
bsum sumref 0 v='v(xdut.vcm_in) + 0.72*(v(xdut.vocm) - 0.9)'
raidp xdut.sump sumref 1g noisy=0
raidn xdut.sumn sumref 1g noisy=0
bcmfb cmfbref 0 v='v(xdut.vbn) + (v(outp) + v(outn))/2 - v(xdut.vocm)'
raidc xdut.xcore.vcmfb cmfbref 1meg noisy=0
bgip gipref 0 v='v(inp) + v(vdd)'
bgin ginref 0 v='v(inn) + v(vdd)'
bgfp gfpref 0 v='v(outp) + v(vdd)'
bgfn gfnref 0 v='v(outn) + v(vdd)'
raidip xdut.xswip.g gipref 1g noisy=0
raidin xdut.xswin.g ginref 1g noisy=0
raidfp xdut.xswfp.g gfpref 1g noisy=0
raidfn xdut.xswfn.g gfnref 1g noisy=0

* charge on the caps referred to the held output, vbot - vsum / beta
bsampled sampled 0 v='v(xdut.botp) - v(xdut.botn) - (v(xdut.sump) - v(xdut.sumn))/beta'

.control
set num_threads=1

* hold
op
let cm = abs((v(outp) + v(outn))/2 - v(xdut.vocm))
set cm_hold = "$&cm"
ac lin 1 1meg 1meg
let b = abs((v(xdut.sump) - v(xdut.sumn))/(v(outp) - v(outn)))
set beta_hold = "$&b"
noise v(outp,outn) vinp dec 20 1k 10g
let total = onoise_total
wrdata noise_hold.txt noise1.onoise_spectrum
set hold_v = "$&total"

* track
alterparam clkon=1
alterparam beta=$beta_hold
reset
op
let cm = abs((v(outp) + v(outn))/2 - v(xdut.vocm))
set cm_track = "$&cm"
noise v(sampled) vinp dec 20 1k 10g
let total = onoise_total
set track_v = "$&total"

setplot const
let cm_error_mv = 1e3*$cm_hold
if $cm_track > $cm_hold
  let cm_error_mv = 1e3*$cm_track
end
echo "beta = $beta_hold"
echo "cm_error_mv = $&cm_error_mv"
if cm_error_mv > 20
  echo "noise: output common mode more than 20 mV from vocm"
  quit
end
let hold_uv = 1e6*$hold_v
let track_uv = 1e6*$track_v
let total_uv = sqrt(hold_uv^2 + track_uv^2)
echo "hold_uv = $&hold_uv"
echo "track_uv = $&track_uv"
echo "total_uv = $&total_uv"
.endc

.end
