dahsampler core with its enables from the bench, ramp of held levels for the model comparison

.param gain2=0
.include ../ip/dahsampler_core.spice
* It runs at ngspice's default relative tolerance with a 5 ns step cap (doc/design_notes.md,
* "Sign-off time"). Device bypass would move the model's agreement by up to 0.27 mV.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* 5 MHz, rising at 100 ns + k x 200 ns through the kit inverter
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLES AND GAIN
* The sequencer's outputs in place of the sequencer, with its edges, as on the match bench: the
* bias from 50 ns, the clock and the common-mode reset on the falling edge at 800 ns, the reset
* released on the falling edge at 1.2 us, so the hold at 1.3 us is the first valid one.
vbias_en bias_en_b 0 pwl(0 {vdd} 49.5n {vdd} 50.5n 0)
vclk_en clk_en_b 0 pwl(0 {vdd} 799.5n {vdd} 800.5n 0)
vcm_rst cm_rst_b 0 pwl(0 {vdd} 799.5n {vdd} 800.5n 0 1199.5n 0 1200.5n {vdd})
xbias_en bias_en_b 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__inv_1
xclk_en clk_en_b 0 0 vdd_bench vdd_bench clk_en sky130_fd_sc_hd__inv_1
xcm_rst cm_rst_b 0 0 vdd_bench vdd_bench cm_rst sky130_fd_sc_hd__inv_1
vgain2 gain2_b 0 {vdd * (1 - gain2)}
xg2 gain2_b 0 0 vdd_bench vdd_bench g2 sky130_fd_sc_hd__inv_1

* INPUT
* The model bench writes the sources vinp and vinn with 20 levels, one for each hold from 1.3 us,
* each set in the middle of its sampling phase.
.include ramp_input.spice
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
save clk sinp sinn outp outn
tran 0.2n 5.25u 0 5n
wrdata ramp.txt v(clk) v(sinp) v(sinn) v(outp) v(outn)
.endc
.end
