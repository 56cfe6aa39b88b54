.subckt ota vdd vss topp topn bot1p bot1n bot2p bot2n outp outn ctrl vbn vbp vcasn vcasp

* TAIL AND INPUT PAIR
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=13.9 as=13.9 pd=4.64 ps=16.6          $ 16x the bias diode, 200 uA; L=1 for tail impedance
xm1 foldp topp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=17  $ gm/Id near 18 keeps Vgs low, so the tail keeps its headroom at ss
xm2 foldn topn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=17

* PMOS SOURCES AND CASCODES
* The sources carry 1.5 times the pair's share, so the folded branch runs at half the pair's
* current and the sinks need little gm, for low noise and a low input-referred offset.
xm3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=16 ad=34.8 as=39.15 pd=4.64 ps=35.22  $ 3.2x the bias diode, 140 uA; 2 um for area and a low offset
xm4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=16 ad=34.8 as=39.15 pd=4.64 ps=35.22
xm5 outp vcasp foldp vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.48   $ folding pole near 500 MHz
xm6 outn vcasp foldn vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.48

* NMOS CASCODES AND SINKS
xm7 outp vcasn sinkp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm8 outn vcasn sinkn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xm9 sinkp ctrl vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74      $ gate is the common-mode control node; the vbref replica copies it
xm10 sinkn ctrl vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74    $ a third of the pair's gm; small gate area keeps ctrl light

* SAMPLING CAPACITORS
* Top plate (c0) on the amplifier input, so the bottom plate's parasitic hangs on the driven node.
* Each side's 2 pF is Cs1 and Cs2 of 1 pF, with their own bottom plates: both flip at unity, and at
* gain two only Cs1 flips, so the gain is (Cs1 + Cs2) / Cs1. Their ratio sets that gain, so each is
* two 0.5 pF units of one shape, drawn A B B A, and every unit is its own instance with its own
* mismatch draw: 0.18 % sigma a unit, 0.09 % sigma on the gain.
xcs1pa topp bot1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                           $ 0.5 pF unit; four make the 2 pF of kT/C, 64 uV rms differential
xcs2pa topp bot2p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs2pb topp bot2p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs1pb topp bot1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs1na topn bot1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs2na topn bot2n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs2nb topn bot2n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs1nb topn bot1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* HOLD LOAD
* A differential load narrows the hold-phase noise bandwidth, which settling can spare. Two
* halves of opposite orientation give each output one bottom plate.
xclp outp outn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2                                              $ 300 fF
xcln outn outp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

.ends ota
