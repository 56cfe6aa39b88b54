dahsampler input-referred noise estimate from .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate: the noise sampled on Cs at the end of the sampling phase, and the noise of the
* hold-phase network at the output over the held gain, added in power. The DC instruments are
* those of the loop bench. A noiseless B source forms the differential charge voltage on the four Cs.
.param sampling=1
.param gain2=0

.include ../ip/bias.spice
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/sha.spice

* SUPPLY, REFERENCES AND PHASES
vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 200
vvcmi vcmi_src 0 0.9
rvcmi vcmi_src vcmi 200
vph1 ph1 0 {sampling ? vdd : 0}
vph1b ph1b 0 {sampling ? 0 : vdd}
vph1e ph1e 0 {sampling ? vdd : 0}
vph1eb ph1eb 0 {sampling ? 0 : vdd}
vph2 ph2 0 {sampling ? 0 : vdd}
vph2b ph2b 0 {sampling ? vdd : 0}
vph2u ph2u 0 {vdd * (1 - sampling) * (1 - gain2)}
vph2ub ph2ub 0 {vdd - vdd * (1 - sampling) * (1 - gain2)}
vph2g ph2g 0 {vdd * (1 - sampling) * gain2}
vph2gb ph2gb 0 {vdd - vdd * (1 - sampling) * gain2}
vrst cm_rst 0 0
ven bias_en 0 {vdd}
vinp sinp 0 dc 0.9 ac 1
vinn sinn 0 0.9
rinp sinp inp 500
rinn sinn inn 500

* BLOCKS
xbias vdd 0 bias_en vcm vbn vbp vcasn vcasp vbref bias_ok bias
xota vdd 0 topp topn bot1p bot1n bot2p bot2n outp outn ctrl vbn vbp vcasn vcasp ota
xcmfb vdd 0 outp outn ctrl vcm vbref ph1 ph1b ph2 ph2b cm_rst bias_en cmfb
xsha vdd 0 inp inn vcmi topp topn bot1p bot1n bot2p bot2n outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2u ph2ub ph2g ph2gb sha
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* DC INSTRUMENTS
ltopp topp vcmi_dc 1G
ltopn topn vcmi_dc 1G
vtopdc vcmi_dc vcmi 0
bheld held 0 v=(v(outp) + v(outn)) / 2 - v(vcm) + v(vbref)
lheld held ctrl 1G
bcharge charge 0 v=(v(bot1p)+v(bot2p)-v(bot1n)-v(bot2n))/2-v(topp)+v(topn)
vgain gain 0 {1 + gain2}

.control
set num_threads=1
save outp outn topp topn vcmi onoise_spectrum onoise_total

* SAMPLING PHASE
op
let top_error = max(abs(v(topp) - v(vcmi)), abs(v(topn) - v(vcmi)))
set sampling_top_error = "$&top_error"
noise v(charge) vinp dec 20 1k 10G
let sampled = onoise_total
set sampled = "$&sampled"

* HOLD PHASE
alterparam sampling=0
reset
op
let cm_error = abs((v(outp) + v(outn)) / 2 - 0.9)
let top_error = max(abs(v(topp) - v(vcmi)), abs(v(topn) - v(vcmi)))
set cm_error = "$&cm_error"
set hold_top_error = "$&top_error"
let held_gain = v(gain)
set held_gain = "$&held_gain"
noise v(outp, outn) vinp dec 20 1k 10G
let held = onoise_total / $held_gain
set held = "$&held"

let off = ($cm_error gt 0.03) | ($hold_top_error gt 0.03) | ($sampling_top_error gt 0.03)
if off
  echo "operating point off: output common mode or a top plate more than 30 mV out"
else
  let sampled_uv = 1e6 * $sampled
  let hold_uv = 1e6 * $held
  let total_uv = sqrt(sampled_uv^2 + hold_uv^2)
  echo "sampled_uv = $&sampled_uv"
  echo "hold_uv = $&hold_uv"
  echo "total_uv = $&total_uv"
end
.endc
.end
