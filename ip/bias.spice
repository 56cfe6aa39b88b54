.subckt bias vdd vss bias_en vbn vbp vcasn vcasp vbref

* CONSTANT-GM CORE
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmn2 pg ng nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=2.32 ps=12.3      $ K = 4
xrb nr vss vss sky130_fd_pr__res_high_po w=1.41 l=30                                      $ about 12 uA in the core at tt
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2

* TAIL AND SOURCE BIAS
xmp3 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ tail is 16x
xmn3 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.4 l=1 nf=2 ad=2.73 as=2.73 pd=1.16 ps=10.6  $ sources are 16x

* CASCODE BIAS
* Long, narrow diodes put each cascode gate one overdrive and some margin beyond its mirror.
xmp4 vcasn pg vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=1.16 ps=15.2
xmnc vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn4 vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* SINK REPLICA FOR VBREF
* One eighth of an OTA half, with the input device replaced by half the tail. Its sink is
* diode-connected through its cascode, so vbref is the gate voltage the real sinks need.
xrp3 repf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=1 nf=2 ad=5.44 as=5.44 pd=1.16 ps=19.9
xrn1 repf vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp5 vbref vcasp repf vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.5 nf=2 ad=2.76 as=2.76 pd=1.16 ps=10.7
xrn7 vbref vcasn reps vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn9 reps vbref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* START-UP
* The sense inverter is weak on top, so it flips only while ng sits near ground. It and the
* injector are both cut off by bias_en, because power-down holds the core in its zero state.
xsp1 sense bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 start ng sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn start ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd start bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms pg start inject vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse inject bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* WIRE LOADS
cw_ng ng vss 2f
cw_pg pg vss 3f
cw_nr nr vss 2f
cw_repf repf vss 1f
cw_reps reps vss 1f
cw_start start vss 1f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_vcasn vcasn vss 10f
cw_vcasp vcasp vss 10f
cw_vbref vbref vss 5f
.ends bias
