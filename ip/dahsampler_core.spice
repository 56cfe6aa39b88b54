.subckt dahsampler_core vdd vss inp inn outp outn vcm vcmi clk bias_en clk_en cm_rst bias_ok

xbias vdd vss bias_en vcm vbn vbp vcasn vcasp vbref bias_ok bias
xota vdd vss topp topn botp botn outp outn ctrl vbn vbp vcasn vcasp ota
xcmfb vdd vss outp outn ctrl vcm vbref ph1 ph1b ph2 ph2b cm_rst bias_en cmfb
xsha vdd vss inp inn vcmi topp topn botp botn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b sha
xclkgen vdd vss clk clk_en ph1 ph1b ph1e ph1eb ph2 ph2b clkgen

* WIRE LOADS
* Phase lines run the length of the switch row; outputs and bottom plates cross the capacitor array.
cw_ph1 ph1 vss 15f
cw_ph1b ph1b vss 15f
cw_ph1e ph1e vss 8f
cw_ph1eb ph1eb vss 8f
cw_ph2 ph2 vss 15f
cw_ph2b ph2b vss 15f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_botp botp vss 5f
cw_botn botn vss 5f
cw_vbref vbref vss 5f
.ends dahsampler_core
