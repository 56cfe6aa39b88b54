dahsampler core with its enables from the bench, offset and slew holds

.param gain2=0
.include ../ip/dahsampler_core.spice
* It runs at ngspice's default relative tolerance with a 1 ns step cap (doc/design_notes.md,
* "Sign-off time"). The slew and the bandwidth moved by 0.5 % at most against a 0.2 ns cap. Device
* bypass would move the model's agreement by up to 0.27 mV.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* 5 MHz, rising at 100 ns + k x 200 ns through the kit inverter
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLES
* The sequencer's outputs in place of the sequencer: the bias from 50 ns, the clock and the
* common-mode reset on the falling edge at 800 ns, the reset released on the falling edge at
* 1.2 us, so the hold at 1.3 us is the first valid one.
vbias_en bias_en_b 0 pwl(0 {vdd} 49.5n {vdd} 50.5n 0)
vclk_en clk_en_b 0 pwl(0 {vdd} 799.5n {vdd} 800.5n 0)
vcm_rst cm_rst_b 0 pwl(0 {vdd} 799.5n {vdd} 800.5n 0 1199.5n 0 1200.5n {vdd})
xbias_en bias_en_b 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__inv_1
xclk_en clk_en_b 0 0 vdd_bench vdd_bench clk_en sky130_fd_sc_hd__inv_1
xcm_rst cm_rst_b 0 0 vdd_bench vdd_bench cm_rst sky130_fd_sc_hd__inv_1
vgain2 gain2_b 0 {vdd * (1 - gain2)}
xg2 gain2_b 0 0 vdd_bench vdd_bench g2 sky130_fd_sc_hd__inv_1

* INPUT
* Holds at 1.3, 1.5, 1.7 and 1.9 us take 0, +0.5 V, -0.5 V and 0 differential at unity and half
* that at gain two, each level set in the middle of its sampling phase.
* The levels are offsets from 0.9 V written for unity, divided by the gain, so the held
* output spans the same range in both modes.
vlevelp levelp 0 pwl(
+ 0 0 1449.5n 0 1450.5n 0.25 1649.5n 0.25 1650.5n -0.25
+ 1849.5n -0.25 1850.5n 0)
vleveln leveln 0 pwl(
+ 0 0 1449.5n 0 1450.5n -0.25 1649.5n -0.25 1650.5n 0.25
+ 1849.5n 0.25 1850.5n 0)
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
save clk sinp sinn outp outn
tran 0.1n 2.05u 0 1n
wrdata step.txt v(clk) v(sinp) v(sinn) v(outp) v(outn)
.endc
.end
