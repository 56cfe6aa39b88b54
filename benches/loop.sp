dahsampler hold-phase loop gain and phase margins

* The switches are frozen in the hold phase. In .ac the switched capacitors have no DC path,
* so the top plates reach vcmi through 1 GH inductors, and ctrl gets the held voltage of the
* Cc pair (output common mode less vcm - vbref) from a controlled source and a 1 GH inductor.
* One source on the common mode leaves the outputs free to split at DC. A resistor would not serve:
* off-switch leakage at ff through 1 Tohm moves a node by tens of volts. The inductors resonate
* with Cs near 4 Hz, so the sweep starts at 100 Hz, where they are far out of the loop.
.param adm=0
.param acm=0
.param offset=0
.param gain2=0

.include ../ip/bias.spice
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/sha.spice

* SUPPLY, REFERENCES AND FROZEN PHASES
vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 200
vvcmi vcmi_src 0 0.9
rvcmi vcmi_src vcmi 200
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph1e ph1e 0 0
vph1eb ph1eb 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vph2u ph2u 0 {vdd * (1 - gain2)}
vph2ub ph2ub 0 {vdd * gain2}
vph2g ph2g 0 {vdd * gain2}
vph2gb ph2gb 0 {vdd * (1 - gain2)}
vrst cm_rst 0 0
ven bias_en 0 {vdd}
vinp inp 0 0.9
vinn inn 0 0.9

* BLOCKS
xbias vdd 0 bias_en vcm vbn vbp vcasn vcasp vbref bias_ok bias
xota vdd 0 topp topn bot1p bot1n bot2p bot2n outp outn ctrl vbn vbp vcasn vcasp ota
xcmfb vdd 0 outp_c outn_c ctrl vcm vbref ph1 ph1b ph2 ph2b cm_rst bias_en cmfb
xsha vdd 0 inp inn vcmi topp topn bot1p bot1n bot2p bot2n outp_s outn_s ph1 ph1b ph1e ph1eb ph2 ph2b ph2u ph2ub ph2g ph2gb sha
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LOOP-BREAK PROBES
* Differential loop broken between the flip switches and the outputs, common-mode loop
* between the CMFB capacitors and the outputs. Both sides see far less capacitance forward
* than the 1.5 pF behind them, so voltage injection is accurate.
vprobe_sp outp_s outp dc 0 ac {adm}
vprobe_sn outn_s outn dc 0 ac {-adm}
vprobe_cp outp_c outp dc 0 ac {acm}
vprobe_cn outn_c outn dc 0 ac {acm}

* DC INSTRUMENTS
ltopp topp top_dcp 1G
ltopn topn top_dcn 1G
voffp top_dcp vcmi {offset / 2}
voffn top_dcn vcmi {-offset / 2}
bheld held 0 v=(v(outp_c) + v(outn_c)) / 2 - v(vcm) + v(vbref)
lheld held ctrl 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save outp outn topp topn vcmi outp_s outn_s outp_c outn_c

* OPERATING POINT
op
echo "outp = $&v(outp)" > loop_op.txt
echo "outn = $&v(outn)" >> loop_op.txt
echo "topp = $&v(topp)" >> loop_op.txt
echo "topn = $&v(topn)" >> loop_op.txt
echo "vcmi = $&v(vcmi)" >> loop_op.txt

* DIFFERENTIAL LOOP
alterparam adm=0.5
alterparam acm=0
reset
ac dec 20 100 10G
let t = -(v(outp) - v(outn)) / (v(outp_s) - v(outn_s))
let a = (v(outp) - v(outn)) / (v(topp) - v(topn))
wrdata loop_dm.txt t
wrdata loop_gain.txt a

* COMMON-MODE LOOP
alterparam adm=0
alterparam acm=0.5
reset
ac dec 20 100 10G
let t = -(v(outp) + v(outn)) / (v(outp_c) + v(outn_c))
wrdata loop_cm.txt t

* GAIN AT 0.25 V A SIDE
* A secant search on the top-plate offset puts the outputs 0.5 V apart, then the gain is read
* again. It is printed but judges no row. The split reached is printed and written beside the
* gain, because the post script and the model bench refuse a gain read away from 0.5 V.
alterparam acm=0
alterparam adm=0
set offset_a = 0
set offset_b = -1e-4
alterparam offset=$offset_a
reset
op
let split = v(outp) - v(outn)
set split_a = "$&split"
repeat 5
  alterparam offset=$offset_b
  reset
  op
  let split = v(outp) - v(outn)
  let next = $offset_b + (0.5 - split) * ($offset_b - $offset_a) / (split - $split_a)
  set offset_a = $offset_b
  set split_a = "$&split"
  set offset_b = "$&next"
end
alterparam offset=$offset_b
alterparam adm=0.5
reset
op
let split = v(outp) - v(outn)
echo "swing_split_v = $&split"
echo "swing_split_v = $&split" > loop_swing_split.txt
ac dec 20 100 10G
let a = (v(outp) - v(outn)) / (v(topp) - v(topn))
wrdata loop_gain_swing.txt a
.endc
.end
