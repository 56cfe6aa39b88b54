.subckt dahsampler_core vdd vss inp inn outp outn vcm vcmi clk bias_en clk_en cm_rst bias_ok g2

xbias vdd vss bias_en vcm vbn vbp vcasn vcasp vbref bias_ok bias
xota vdd vss topp topn bot1p bot1n bot2p bot2n outp outn ctrl vbn vbp vcasn vcasp ota
xcmfb vdd vss outp outn ctrl vcm vbref ph1 ph1b ph2 ph2b cm_rst bias_en cmfb
xsha vdd vss inp inn vcmi topp topn bot1p bot1n bot2p bot2n outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2u ph2ub ph2g ph2gb sha
xclkgen vdd vss clk clk_en cm_rst g2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2u ph2ub ph2g ph2gb clkgen

* WIRE LOADS
* Phase lines run the length of the switch row; outputs and bottom plates cross the capacitor array.
* ph2 drives the flips of Cs1 and the CMFB's ph2 gates, ph2u the flips of Cs2, ph2g the Cs2 short.
cw_ph1 ph1 vss 15f
cw_ph1b ph1b vss 15f
cw_ph1e ph1e vss 8f
cw_ph1eb ph1eb vss 8f
cw_ph2 ph2 vss 15f
cw_ph2b ph2b vss 15f
cw_ph2u ph2u vss 10f
cw_ph2ub ph2ub vss 10f
cw_ph2g ph2g vss 5f
cw_ph2gb ph2gb vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_bot1p bot1p vss 5f
cw_bot1n bot1n vss 5f
cw_bot2p bot2p vss 5f
cw_bot2n bot2n vss 5f
cw_vbref vbref vss 5f
.ends dahsampler_core
