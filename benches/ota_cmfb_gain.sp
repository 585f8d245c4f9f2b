ota_cmfb open-loop gain on a drawn core's bias lines, bench servos holding the output levels, clocks static in hold

.include ../circuits/ota_cmfb.spice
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

xcore csump csumn coutp coutn iref ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vcm_in vocm vdd 0 ota_core
xdut sump sumn outp outn ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vocm vdd 0 ota_cmfb

* summing-node hold common mode, as in the gain bench
bcm cm 0 v='v(vcm_in) + 0.72*(v(vocm) - 0.9)'

* the core's own ota, held at level 0 by a servo of its own, so that it sits in its
* operating point and not at a rail; its cmfb gets the same dc aid as the cell's
bcerr cerr 0 v='v(coutp) - v(coutn)'
rcservo cerr chold 1meg
ccservo chold 0 1
ecsp csump cm chold 0 0.5
ecsn csumn cm chold 0 -0.5
bccmfb ccmfbref 0 v='v(vbn) + (v(coutp) + v(coutn))/2 - v(vocm)'
rcaidc xcore.vcmfb ccmfbref 1meg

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
raidc xdut.vcmfb cmfbref 1meg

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
