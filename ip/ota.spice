.subckt ota vdd vss topp topn botp botn outp outn ctrl vbn vbp vcasn vcasp

* TAIL AND INPUT PAIR
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=13.9 as=13.9 pd=4.64 ps=16.6          $ 16x the bias diode, 200 uA; L=1 for tail impedance
xm1 foldp topp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=17  $ gm/Id near 18 keeps Vgs low, so the tail keeps its headroom at ss
xm2 foldn topn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=6.96 ps=17

* PMOS SOURCES AND CASCODES
xm3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=20 ad=43.5 as=43.5 pd=11.6 ps=26.6     $ 16x the bias diode; long for ro at the folding node
xm4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=20 ad=43.5 as=43.5 pd=11.6 ps=26.6
xm5 outp vcasp foldp vdd sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=10 ad=22 as=22 pd=5.8 ps=21          $ folding pole near 600 MHz against 1.7 mS of gm
xm6 outn vcasp foldn vdd sky130_fd_pr__pfet_01v8 w=76 l=0.5 nf=10 ad=22 as=22 pd=5.8 ps=21

* NMOS CASCODES AND SINKS
xm7 outp vcasn sinkp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.2
xm8 outn vcasn sinkn vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.2
xm9 sinkp ctrl vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=2.32 ps=14.3        $ gate is the common-mode control node; 8x the vbref replica
xm10 sinkn ctrl vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=2.32 ps=14.3

* SAMPLING CAPACITORS
* Top plate (c0) on the amplifier input, so the bottom plate's parasitic hangs on the driven node.
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                            $ 2 pF, kT/C of 64 uV rms differential
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends ota
