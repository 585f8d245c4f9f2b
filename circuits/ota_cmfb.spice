.include ota.spice
.include cmfb.spice

* ota_core less its bias, for a channel fed from another core's bias lines
.subckt ota_cmfb sump sumn outp outn ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vocm vdd vss
xota sump sumn outp outn vcmfb vbtail vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn vcmfb vocm vbn ph1 ph1_b ph2 ph2_b vdd vss cmfb
.ends ota_cmfb
