.subckt bias vdd vss bias_en vcm vbn vbp vcasn vcasp vbref bias_ok

* CONSTANT-GM CORE
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmn2 pg ng nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=2.32 ps=12.3      $ K = 4
xrb nr vss vss sky130_fd_pr__res_high_po w=1.41 l=30                                      $ about 12 uA in the core at tt
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2

* TAIL AND SOURCE BIAS
xmp3 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ tail is 16x
xmn3 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16         $ 45 uA slews the 13 pF of source gates on vbp in about 300 ns at ss
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=75.2 l=2 nf=8 ad=10.904 as=13.63 pd=2.32 ps=21.7  $ sources are 3.2x, at their length

* CASCODE BIAS
* Long, narrow diodes put each cascode gate one overdrive and some margin beyond its mirror. The
* PMOS diode is sized so that the sources keep about a quarter of their saturation voltage spare
* at every corner: the rest goes to the output's headroom, which sets where holds fail on a low
* supply at ff and 105 C (1.57 V in place of 1.62 V for a 1.15 V output).
xmp4 vcasn pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2
xmnc vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn4 vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* SINK REPLICA FOR VBREF
* A whole OTA half at the OTA's own sizes, so vbref keeps the current density, the lengths and
* the mismatch area of the sinks it biases. Its sink is diode-connected through its cascode,
* so vbref is the gate voltage that the real sinks need.
xrp3 repf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=16 ad=34.8 as=39.15 pd=4.64 ps=35.22  $ as xm3
xrt reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74  $ half the tail, one input's share
xri repf vcasn reptail vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32  $ holds reptail near the OTA's tail node, 0.21 to 0.39 V over corners
xrp5 vbref vcasp repf vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.48  $ as xm5
xrn7 vbref vcasn reps vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16  $ as xm7
xrn9 reps vbref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74  $ as xm9

* START-UP
* The sense inverter is weak on top, so it flips only while ng sits near ground. It and the
* injector are both cut off by bias_en, because power-down holds the core in its zero state.
xsp1 sense bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 start ng sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn start ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd start bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms pg start inject vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse inject bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS OK
* Below about 1.3 V the core falls out of regulation without reaching its zero-current state, and
* ng still sits near 0.5 V at 0.9 V, so the sense inverter alone would report a running core. xhn
* pulls headroom low once pg falls a threshold below ng, which happens only when the PMOS mirror
* runs out of supply.
xhp headroom pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ weak copy of xmp2
xhn headroom ng pg vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ trips at a supply of 1.2 to 1.36 V
xhs headroom start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ beats xhp while the injector pulls pg down
xbop bias_ok not_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the clear gate and its wire
xbon bias_ok not_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L = 0.5 for sleep leakage

* OUTPUT HEADROOM REPLICA
* A quarter of one OTA half, so the source, the fold current and the cascode run at the OTA's own
* densities from the same bias lines. top is loaded a little under the cascode's current, so it
* settles where the stack can no longer carry it, one headroom under the supply at every corner.
xos hfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.74          $ a quarter of xm3
xoft hfoldc vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16          $ a quarter of one input's share of the tail
xof hfoldc vcasn hfold vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ keeps xoft's drain near the OTA tail's
xoc top vcasp hfold vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 nf=2 ad=1.81 as=3.63 pd=0.58 ps=13.66    $ a quarter of xm5
xol top vbn vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=4.78 ps=4.78                 $ with the divider, about 0.9 of xoc's current

* HEADROOM COMPARATOR
* bias_ok falls once top falls under about 1.56 times vcm (1.41 V). At ff and 105 C the supply is
* then about 1.62 V, above the 1.57 V where a 1.15 V output first holds 0.1 % low, and 50 mV under
* the ripple row's trough at 1.7 V; at the other corners 1.55 to 1.59 V. The divider is three
* units over five and a quarter, its bottom piece of 0.13 unit shorted by xhyst while bias_ok is
* low, which raises the return threshold by about 25 mV, so the clear can't chatter on a slow
* supply. The comparator's devices are long and its tail is 16 uA, for an offset of a few
* millivolts at the supply and a trip that keeps up with a fast fall.
xrd1 top rd1 vss sky130_fd_pr__res_high_po w=0.35 l=80                                                $ 74 kohm a unit
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd3 rd2 tap vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd4 tap rd4 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrd9 rd8 rdh vss sky130_fd_pr__res_high_po w=0.35 l=10
xrdh rdh vss vss sky130_fd_pr__res_high_po w=0.35 l=10.4
xhyst rdh not_ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1 cmp_o tap ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ lvt leaves the tail room at ss and -40 C
xcp2 cmp_d vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xct ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 16 uA
xcl1 cmp_o cmp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ lvt keeps the mirror working down to the core's own trip
xcl2 cmp_d cmp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xco room_ok cmp_o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs room_ok vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ twice xco's balanced current, so a tie reads short

* BIAS OK GATE
* bias_ok needs both the running core (headroom) and the output headroom (room_ok).
xgp1 not_ok headroom vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp2 not_ok room_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn1 not_ok headroom gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgn2 gate_mid room_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* POWER-DOWN
xip bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpd1 pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 ng bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 vbp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 vbn bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 vcasp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd6 vcasn bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd7 vbref bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd8 headroom bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ headroom floats otherwise
xpd9 top bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ each wake starts short of headroom
xpd10 room_ok bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd11 cmp_o bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ holds xco off, so it can't drive xpd10's clamp
xpd12 cmp_d bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ holds the mirror off

* WIRE LOADS
cw_ng ng vss 2f
cw_pg pg vss 3f
cw_nr nr vss 2f
cw_repf repf vss 1f
cw_reps reps vss 1f
cw_reptail reptail vss 1f
cw_start start vss 1f
cw_headroom headroom vss 1f
cw_not_ok not_ok vss 1f
cw_hfold hfold vss 1f
cw_top top vss 2f
cw_tap tap vss 2f
cw_ctail ctail vss 1f
cw_cmp_d cmp_d vss 1f
cw_cmp_o cmp_o vss 1f
cw_room_ok room_ok vss 1f
cw_bias_ok bias_ok vss 3f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_vcasn vcasn vss 10f
cw_vcasp vcasp vss 10f
cw_vbref vbref vss 5f
.ends bias
