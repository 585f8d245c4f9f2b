ota_core open-loop gain, a bench servo holding each differential output level, clocks static in hold

.include ../circuits/ota_core.spice

vdd vdd 0 {vdd}
iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

* hold phase
vph1 ph1 0 0
vph1b ph1_b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2_b 0 0

xcore sump sumn outp outn iref ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vcm_in vocm vdd 0 ota_core

* summing-node hold common mode, as in the loop bench: vcm_in, moved through beta = 0.72
* as the outputs go from the 0.9 V input common mode to vocm
bcm cm 0 v='v(vcm_in) + 0.72*(v(vocm) - 0.9)'

* servo: the input difference follows the output's error from the level through 1 Mohm and 1 F,
* a pole near 0.16 uHz, so it sets the operating point and is open at the 10 Hz read
vlvl lvl 0 0
bservo err 0 v='v(outp) - v(outn) - v(lvl)'
rservo err hold 1meg
cservo hold 0 1
esp xp cm hold 0 0.5
esn xn cm hold 0 -0.5
vacp sump xp dc 0 ac 0.5
vacn sumn xn dc 0 ac -0.5

* dc aid: the switched-capacitor cmfb holds no charge in dc, so vcmfb gets 1 Mohm to the level
* that the refresh caps set in hold; the post checks the output common mode against vocm
bcmfb cmfbref 0 v='v(vbn) + (v(outp) + v(outn))/2 - v(vocm)'
raidc xcore.vcmfb cmfbref 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let rec_level = 0*vector(7)
let rec_outp = 0*vector(7)
let rec_outn = 0*vector(7)
let rec_vocm = 0*vector(7)
let rec_re = 0*vector(7)
let rec_im = 0*vector(7)
let k = 0
foreach level -0.6 -0.4 -0.2 0 0.2 0.4 0.6
  alter vlvl dc = $level
  op
  let rec_level[k] = v(lvl)
  let rec_outp[k] = v(outp)
  let rec_outn[k] = v(outn)
  let rec_vocm[k] = v(vocm)
  * each plot goes before the next analysis, so a failed one leaves zeros that the post refuses
  destroy all
  ac lin 1 10 10
  let g = (v(outp) - v(outn))/(v(sump) - v(sumn))
  let rec_re[k] = real(g)
  let rec_im[k] = imag(g)
  destroy all
  let k = k + 1
end
setplot new
let level = const.rec_level
let outp = const.rec_outp
let outn = const.rec_outn
let vocm = const.rec_vocm
let gain_re = const.rec_re
let gain_im = const.rec_im
setscale level
wrdata gain.txt outp outn vocm gain_re gain_im
.endc

.end
