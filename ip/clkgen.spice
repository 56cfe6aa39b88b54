.subckt clkgen vdd vss clk clk_en cm_rst g2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2u ph2ub ph2g ph2gb
* Every PMOS is at least 0.2 um long. At 0.15 um the pfet_01v8 leaks about 85 nA/um at ff, 105 C,
* which would put over 1 uA on the sleep current, and at 0.2 um it leaks about 0.13 nA/um.

* ENABLE GATE
* clk enters this NAND and nothing else, so in sleep no other node moves.
* The common-mode reset holds ph2 off and ph1 on. The OTA then sees its top plates at vcmi and its
* outputs shorted, so no differential drive flows through the reset switches and leaves its share
* on Cc. A third input here costs four devices and no clock, where sampling vcmi through the reset
* would need a gated phase of its own for the input switches.
xm1 ph2_request_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gate inputs only
xm2 ph2_request_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node high in sleep
xm91 ph2_request_b cm_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node high in the reset
xm3 ph2_request_b clk gate_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clk on top, so in sleep it only stirs the stack node
xm4 gate_stack clk_en reset_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three at 1.5 times the width of two, for the same fall
xm92 reset_stack cm_rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ at the bottom, since cm_rst moves only while clk is low
xm93 cm_rst_b cm_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm94 cm_rst_b cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum at twice the NMOS

* ph1 request, low while clk is low and clk_en is high
xm5 ph1_request_b ph2_request_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same NAND as the enable gate
xm6 ph1_request_b clk_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps ph1 off in sleep
xm7 ph1_request_b ph2_request_b request_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same stack as the enable gate
xm8 request_stack clk_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same stack as the enable gate

* NON-OVERLAP LOOP
* Each NOR waits for the other phase's driven output, so the driver delays count in the gap.
xm9 ph1_nor_stack ph1_request_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width for an even edge
xm10 ph1_loop ph2 ph1_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xm11 ph1_loop ph1_request_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load, one buffer input
xm12 ph1_loop ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on ph2

xm13 ph2_nor_stack ph2_request_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the ph1 NOR
xm14 ph2_loop ph1_late ph2_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xm15 ph2_loop ph2_request_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load, one buffer input
xm16 ph2_loop ph1_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on ph1_late

* ph1 is delayed by two long inverters before it releases ph2. Without them ph2 rises only 0.52 ns
* after ph1 falls at ff, with no margin on the 0.5 ns needed.
xm17 ph1_late_b ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 um long for about 0.15 ns a stage
xm18 ph1_late_b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 times the NMOS for even edges
xm19 ph1_late ph1_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second delay stage
xm20 ph1_late ph1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 times the NMOS for even edges

* PH1
xm21 ph1_loop_b ph1_loop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer off the NOR
xm22 ph1_loop_b ph1_loop vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 3 times the NMOS for even edges
xm23 ph1_early ph1_loop_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the delay line and the ph1e NAND
xm24 ph1_early ph1_loop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 3 times the NMOS for even edges

* Three long inverters set the ph1e lead, about 0.55 ns at ff against the 0.3 ns needed.
xm25 ph1_delay1 ph1_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel gives delay at low current
xm26 ph1_delay1 ph1_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 times the NMOS for even edges
xm27 ph1_delay2 ph1_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second delay stage
xm28 ph1_delay2 ph1_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 times the NMOS for even edges
xm29 ph1_delay3 ph1_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ third delay stage, odd count with the restoring inverter
xm30 ph1_delay3 ph1_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 times the NMOS for even edges
xm31 ph1_delayed ph1_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ restores a sharp edge, else ph1b lags ph1
xm32 ph1_delayed ph1_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 times the NMOS for even edges

* The bar is reached through an always-on transmission gate in place of an inverter,
* so both drivers switch within about 50 ps.
xm33 ph1_pre ph1_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout of about 4 into the driver
xm34 ph1_pre ph1_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 3 times the NMOS for even edges
xm35 ph1b_pre vdd ph1_delayed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay matched to the inverter beside it
xm36 ph1b_pre vss ph1_delayed vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as wide as the inverter's PMOS
xm37 ph1 ph1_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 150 fF in 0.25 ns at tt
xm38 ph1 ph1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 150 fF in 0.35 ns at tt
xm39 ph1b ph1b_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as the ph1 driver
xm40 ph1b ph1b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same as the ph1 driver

* PH1E
* ph1e is the AND of the early and the delayed ph1, so it falls early and rises with ph1.
xm41 ph1e_nand ph1_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ two small loads
xm42 ph1e_nand ph1_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ two small loads
xm43 ph1e_nand ph1_early ph1e_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, so twice the width
xm44 ph1e_stack ph1_delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, so twice the width
xm45 ph1eb_pre ph1e_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout of about 4 into the smaller driver
xm46 ph1eb_pre ph1e_nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 3 times the NMOS for even edges
xm47 ph1e_pre vdd ph1e_nand vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay matched to the inverter beside it
xm48 ph1e_pre vss ph1e_nand vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as wide as the inverter's PMOS
xm49 ph1eb ph1eb_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 fF in 0.25 ns at tt
xm50 ph1eb ph1eb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 60 fF in 0.35 ns at tt
xm51 ph1e ph1e_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ph1eb driver
xm52 ph1e ph1e_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the ph1eb driver

* PH2
xm53 ph2_loop_b ph2_loop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer off the NOR
xm54 ph2_loop_b ph2_loop vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 3 times the NMOS for even edges
xm55 ph2_buffered ph2_loop_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the pre-driver and the pass gate
xm56 ph2_buffered ph2_loop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 3 times the NMOS for even edges
xm57 ph2_pre ph2_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout of about 4 into the driver
xm58 ph2_pre ph2_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 3 times the NMOS for even edges
xm59 ph2b_pre vdd ph2_buffered vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay matched to the inverter beside it
xm60 ph2b_pre vss ph2_buffered vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as wide as the inverter's PMOS
xm61 ph2 ph2_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ kept from the unsplit flip; on half of it the edges are under 0.15 ns at tt
xm62 ph2 ph2_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ kept with xm61, so that ph2u can copy the chain
xm63 ph2b ph2b_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as the ph2 driver
xm64 ph2b ph2b_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same as the ph2 driver

* GAIN SELECT
xm65 g2_b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, g2 has the whole sampling phase to settle
xm66 g2_b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum at twice the NMOS

* GATED HOLD PHASES
* Each gated phase repeats the ph2 chain from ph2_loop_b on, with a NOR on the gain select in place
* of the first inverter. ph2_loop_b alone ends all three, so a g2 edge that races the end of a hold
* can cut a gated phase short or leave a runt on it, but can't keep it high after ph2.

* ph2u at unity
xm67 ph2u_stack g2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.2 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ slow input on the rail side
xm68 ph2u_buffered ph2_loop_b ph2u_stack vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.2 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ twice xm56 for the stack, plus the drains of xm69 and xm70
xm69 ph2u_buffered ph2_loop_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a little wider than xm55, so ph2u ends just ahead of ph2
xm70 ph2u_buffered g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds ph2u off at gain two
xm71 ph2u_pre ph2u_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as xm57
xm72 ph2u_pre ph2u_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xm58
xm73 ph2ub_pre vdd ph2u_buffered vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm59
xm74 ph2ub_pre vss ph2u_buffered vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xm60
xm75 ph2u ph2u_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the ph2 driver; the Cs2 flips load it a little less than ph2
xm76 ph2u ph2u_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as the ph2 driver
xm77 ph2ub ph2ub_pre vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the ph2 driver
xm78 ph2ub ph2ub_pre vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as the ph2 driver

* ph2g at gain two
xm79 ph2g_stack g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.2 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ slow input on the rail side
xm80 ph2g_buffered ph2_loop_b ph2g_stack vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.2 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ sets ph2g's rise against ph2's
xm81 ph2g_buffered ph2_loop_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.25 um long; at 0.15 um the light chain ended ph2g 0.1 ns ahead of ph2 at ss
xm82 ph2g_buffered g2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds ph2g off at unity
xm83 ph2g_pre ph2g_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the ph1e pre-driver
xm84 ph2g_pre ph2g_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 3 times the NMOS for even edges
xm85 ph2gb_pre vdd ph2g_buffered vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay matched to the inverter beside it
xm86 ph2gb_pre vss ph2g_buffered vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as wide as the inverter's PMOS
xm87 ph2g ph2g_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the Cs2 short is about a third of the ph2 load
xm88 ph2g ph2g_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the ph1e driver
xm89 ph2gb ph2gb_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ph2g driver
xm90 ph2gb ph2gb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the ph2g driver

* WIRE LOADS
cw1 ph2_request_b vss 2f $ wire
cw2 ph1_request_b vss 1.5f $ wire
cw3 gate_stack vss 0.5f $ wire
cw4 request_stack vss 0.5f $ wire
cw36 reset_stack vss 0.5f $ wire
cw37 cm_rst_b vss 1f $ wire
cw5 ph1_nor_stack vss 0.5f $ wire
cw6 ph2_nor_stack vss 0.5f $ wire
cw7 ph1_loop vss 1.5f $ wire
cw8 ph2_loop vss 1.5f $ wire
cw9 ph1_late_b vss 1f $ wire
cw10 ph1_late vss 1f $ wire
cw11 ph1_loop_b vss 1f $ wire
cw12 ph1_early vss 2f $ wire
cw13 ph1_delay1 vss 1f $ wire
cw14 ph1_delay2 vss 1f $ wire
cw15 ph1_delay3 vss 1f $ wire
cw16 ph1_delayed vss 2f $ wire
cw17 ph1_pre vss 2f $ wire
cw18 ph1b_pre vss 2f $ wire
cw19 ph1e_nand vss 1.5f $ wire
cw20 ph1e_stack vss 0.5f $ wire
cw21 ph1eb_pre vss 1.5f $ wire
cw22 ph1e_pre vss 1.5f $ wire
cw23 ph2_loop_b vss 2f $ wire
cw24 ph2_buffered vss 2f $ wire
cw25 ph2_pre vss 2f $ wire
cw26 ph2b_pre vss 2f $ wire
cw27 g2_b vss 1.5f $ wire
cw28 ph2u_stack vss 0.5f $ wire
cw29 ph2u_buffered vss 2f $ wire
cw30 ph2u_pre vss 2f $ wire
cw31 ph2ub_pre vss 2f $ wire
cw32 ph2g_stack vss 0.5f $ wire
cw33 ph2g_buffered vss 1.5f $ wire
cw34 ph2g_pre vss 1.5f $ wire
cw35 ph2gb_pre vss 1.5f $ wire
.ends clkgen
