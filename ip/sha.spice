.subckt sha vdd vss inp inn vcmi topp topn botp botn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b

* Every switch is lvt. At ss, 1.7 V and -40 C a plain 01v8 pair has a dead band at mid-rail
* (160 to 340 kohm um from 0.9 to 1.0 V), so no sensible width meets the on-resistance budgets.
* Shared drains (the smaller diffusion) face the node that the OTA sees.

* INPUT SWITCHES
xinpn botp ph1 inp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ carries 0.65-0.8 V, 445 ohm worst at ss with xinpp
xinpp botp ph1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ carries 1.0-1.15 V alone
xinnn botn ph1 inn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ as xinpn
xinnp botn ph1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ as xinpp

* TOP-PLATE SWITCHES
xtoppn topp ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 930 ohm at 0.9 V at ss with xtoppp
xtoppp topp ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ the pair puts 8 fF on topp, 0.4 % of the feedback factor
xtopnn topn ph1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xtoppn
xtopnp topn ph1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as xtoppp

* FLIP SWITCHES
xflippn botp ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 nf=6 ad=3.19 as=4.253 pd=23.74 ps=31.65 $ 285 ohm worst at ss with xflippp
xflippp botp ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=12 ad=8.12 as=9.473 pd=59.48 ps=69.39 $ carries the high outputs alone
xflipnn botn ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 nf=6 ad=3.19 as=4.253 pd=23.74 ps=31.65 $ as xflippn
xflipnp botn ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=12 ad=8.12 as=9.473 pd=59.48 ps=69.39 $ as xflippp

* OUTPUT SHORT
xshortn outp ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 850 ohm at 0.9 V at ss with xshortp
xshortp outp ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ odd finger count loads both outputs alike

.ends sha
