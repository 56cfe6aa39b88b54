dahsampler core with its enables from the bench, first holds after the common-mode reset

.param gain2=0
.include ../ip/dahsampler_core.spice
* It runs at ngspice's default relative tolerance with device bypass and a 5 ns step cap
* (doc/design_notes.md, "Sign-off time"). Its operating point is the powered-down core, which has
* one state only. The held error moved by under 0.03 mV and the output common mode by under 0.2 mV,
* against margins of 1.7 and 20 mV.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu bypass=1

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* 5 MHz, rising at 100 ns + k x 200 ns through the kit inverter
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLES AND GAIN
* The sequencer's outputs in place of the sequencer, with its edges: the bias from 50 ns, the
* clock and the common-mode reset on the falling edge at 800 ns, the reset released two clocks
* later on the falling edge at 1.2 us, so the hold at 1.3 us is the first valid one.
vbias_en bias_en_b 0 pwl(0 {vdd} 49.5n {vdd} 50.5n 0)
vclk_en clk_en_b 0 pwl(0 {vdd} 799.5n {vdd} 800.5n 0)
vcm_rst cm_rst_b 0 pwl(0 {vdd} 799.5n {vdd} 800.5n 0 1199.5n 0 1200.5n {vdd})
xbias_en bias_en_b 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__inv_1
xclk_en clk_en_b 0 0 vdd_bench vdd_bench clk_en sky130_fd_sc_hd__inv_1
xcm_rst cm_rst_b 0 0 vdd_bench vdd_bench cm_rst sky130_fd_sc_hd__inv_1
vgain2 gain2_b 0 {vdd * (1 - gain2)}
xg2 gain2_b 0 0 vdd_bench vdd_bench g2 sky130_fd_sc_hd__inv_1

* INPUT
* Full scale through the reset, its sign changing in every sampling phase, then the sim bench's
* first levels after ready, then full scale with its sign changing every sample. Each level is set
* in the middle of its sampling phase. reset_swing=0 gives zero differential input through the
* reset. The levels are offsets from 0.9 V written for unity, divided by the gain, so the held
* output spans the same range in both modes.
.param reset_swing=0.25
vlevelp levelp 0 pwl(
+ 0 {reset_swing} 249.5n {reset_swing} 250.5n {-reset_swing} 449.5n {-reset_swing}
+ 450.5n {reset_swing} 649.5n {reset_swing} 650.5n {-reset_swing} 849.5n {-reset_swing}
+ 850.5n {reset_swing} 1049.5n {reset_swing} 1050.5n {-reset_swing} 1249.5n {-reset_swing}
+ 1250.5n -0.125 1449.5n -0.125 1450.5n 0.125
+ 1649.5n 0.125 1650.5n -0.25 1849.5n -0.25 1850.5n 0.25 2049.5n 0.25
+ 2050.5n -0.25 2249.5n -0.25 2250.5n 0.25)
vleveln leveln 0 pwl(
+ 0 {-reset_swing} 249.5n {-reset_swing} 250.5n {reset_swing} 449.5n {reset_swing}
+ 450.5n {-reset_swing} 649.5n {-reset_swing} 650.5n {reset_swing} 849.5n {reset_swing}
+ 850.5n {-reset_swing} 1049.5n {-reset_swing} 1050.5n {reset_swing} 1249.5n {reset_swing}
+ 1250.5n 0.125 1449.5n 0.125 1450.5n -0.125
+ 1649.5n -0.125 1650.5n 0.25 1849.5n 0.25 1850.5n -0.25 2049.5n -0.25
+ 2050.5n 0.25 2249.5n 0.25 2250.5n -0.25)
vmid mid 0 0.9
esinp sinp mid levelp 0 {1 / (1 + gain2)}
esinn sinn mid leveln 0 {1 / (1 + gain2)}
vgain gain 0 {1 + gain2}
rinp sinp inp 500
rinn sinn inn 500

* REFERENCES
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 200
vvcmi vcmi_src 0 0.9
rvcmi vcmi_src vcmi 200

* CORE AND SAR LOAD
xcore vdd 0 inp inn outp outn vcm vcmi clk bias_en clk_en cm_rst bias_ok g2 dahsampler_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cw_bias_ok bias_ok 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save clk sinp sinn outp outn gain
tran 0.2n 2.25u 0 5n
wrdata match.txt v(clk) v(sinp) v(sinn) v(outp) v(outn) v(gain)
.endc
.end
