.subckt sha vdd vss inp inn vcmi topp topn bot1p bot1n bot2p bot2n outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2u ph2ub ph2g ph2gb

* Every switch is lvt. At ss, 1.7 V and -40 C a plain 01v8 pair has a dead band at mid-rail
* (160 to 340 kohm um from 0.9 to 1.0 V), so no sensible width meets the on-resistance budgets.
* Shared drains (the smaller diffusion) face the node that the OTA sees.

* INPUT SWITCHES
* Cs1 and Cs2 each have their own pair at half the width of one pair for the whole 2 pF, so each
* half samples with the time constant of the whole.
xin1pn bot1p ph1 inp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ carries 0.65-0.8 V, 890 ohm worst at ss with xin1pp, on 1 pF
xin1pp bot1p ph1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ carries 1.0-1.15 V alone
xin2pn bot2p ph1 inp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xin1pn
xin2pp bot2p ph1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ as xin1pp
xin1nn bot1n ph1 inn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xin1pn
xin1np bot1n ph1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ as xin1pp
xin2nn bot2n ph1 inn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ as xin1pn
xin2np bot2n ph1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ as xin1pp

* TOP-PLATE SWITCHES
xtoppn topp ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 930 ohm at 0.9 V at ss with xtoppp
xtoppp topp ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ the pair puts 8 fF on topp, 0.4 % of the feedback factor
xtopnn topn ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xtoppn
xtopnp topn ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as xtoppp

* FLIP SWITCHES
* Cs1 flips in every hold (ph2). Cs2 flips only at unity (ph2u, ph2 and not g2); at gain two (ph2g,
* ph2 and g2) its bottom plates are shorted together instead, which draws no charge from vcmi and
* leaves the top plates' common mode as at unity. Each flip pair is half the width of one pair for
* the whole 2 pF, so the pole that it makes with its own 1 pF stays where it was.
xflip1pn bot1p ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.35 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ 570 ohm worst at ss with xflip1pp, on 1 pF
xflip1pp bot1p ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=6 ad=4.06 as=5.413 pd=29.74 ps=39.65 $ carries the high outputs alone
xflip1nn bot1n ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.35 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ as xflip1pn
xflip1np bot1n ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=6 ad=4.06 as=5.413 pd=29.74 ps=39.65 $ as xflip1pp
xflip2pn bot2p ph2u outp vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.35 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ as xflip1pn
xflip2pp bot2p ph2ub outp vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=6 ad=4.06 as=5.413 pd=29.74 ps=39.65 $ as xflip1pp
xflip2nn bot2n ph2u outn vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.35 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ as xflip1pn
xflip2np bot2n ph2ub outn vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=6 ad=4.06 as=5.413 pd=29.74 ps=39.65 $ as xflip1pp

* CS2 SHORT AT GAIN TWO
* The shorted plates settle at the output common mode, mid-rail, and carry Cs2's differential charge.
xshort2n bot2p ph2g bot2n vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 850 ohm at 0.9 V at ss with xshort2p, 0.4 ns on Cs2
xshort2p bot2p ph2gb bot2n vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ odd finger count loads both plates alike

* OUTPUT SHORT
xshortn outp ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 850 ohm at 0.9 V at ss with xshortp
xshortp outp ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ odd finger count loads both outputs alike

.ends sha
