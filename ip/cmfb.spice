.subckt cmfb vdd vss outp outn ctrl vcm vbref ph1 ph1b ph2 ph2b cm_rst bias_en

* The MIM top plate (c0) goes on ctrl or on the ctrl side of Cr, and the bottom plate (c1, metal 3,
* the one with substrate capacitance) on the output side. ctrl is a floating node, so it gets the
* plate with the least parasitic, and the bottom-plate parasitic lands on driven nodes.

* SENSE CAPACITORS
xccp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 $ 600 fF
xccn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 $ 600 fF

* REFRESH CAPACITORS
xcrp refresh_p_ctrl refresh_p_out sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55 $ 150 fF
xcrn refresh_n_ctrl refresh_n_out sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55 $ 150 fF

* VBREF DECOUPLING
* The ph2 switches open onto vbref, which is a replica gate of several kohm. The local capacitor
* makes their charge split as it does between Cr and ctrl in ph1, so the cancellation holds.
xdecap vbref vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 $ 600 fF, same cell as Cc

* CHARGE CR IN PH2
xchpn refresh_p_out ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lvt conducts at 0.9 V at ss
xchpp refresh_p_out ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cancels the nfet charge
xchpc refresh_p_ctrl ph2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; lvt, because vbref reaches 0.8 V at ss
xchnn refresh_n_out ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xchpn
xchnp refresh_n_out ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xchpp
xchnc refresh_n_ctrl ph2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xchpc

* SHARE CR WITH CC IN PH1
* The ctrl-side switches are single nfets, because ctrl and vbref sit near 0.75 V, where a pfet
* adds junction and little channel. The charge that the ph2 switch leaves on Cr is cancelled by the
* share of channel charge that the ph1 switch leaves on Cr, so the ph1 switch is a little wider.
xshpn refresh_p_out ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xchpn
xshpp refresh_p_out ph1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xchpp
xshpc refresh_p_ctrl ph1 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ centres the injection offset, -1.3 to 1.8 mV over corners
xshnn refresh_n_out ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xchpn
xshnp refresh_n_out ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xchpp
xshnc refresh_n_ctrl ph1 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as xshpc

* RESET
xrstpn outp cm_rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 kohm at ss with xrstpp; the OTA's imbalance current through it sets the residue that reset leaves on Cc
xrstpp outp cm_rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.5 times the nfet, as before the resize
xrstnn outn cm_rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xrstpn
xrstnp outn cm_rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xrstpp
xrstc ctrl cm_rst vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; lvt settles ctrl from 0 V well within the reset
xrstin cm_rstb cm_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrstip cm_rstb cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=0.2 leaks 0.5 nA, not 66 nA, at ff and 105 C
cw_cm_rstb cm_rstb vss 3f $ wire

* POWER-DOWN
xpdc ctrl bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 10 pA off at ff and 105 C
xpdin bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpdip bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while active; l=0.2 for leakage, as xrstip
cw_bias_enb bias_enb vss 1f $ wire

* WIRE
cw_refresh_p_out refresh_p_out vss 2f $ wire
cw_refresh_n_out refresh_n_out vss 2f $ wire
cw_refresh_p_ctrl refresh_p_ctrl vss 1f $ wire
cw_refresh_n_ctrl refresh_n_ctrl vss 1f $ wire

.ends cmfb
