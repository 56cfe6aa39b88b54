dahsampler core with its enables from the bench, full scale each way for the held gain

.param gain2=0
.include ../ip/dahsampler_core.spice
* It runs at ngspice's default relative tolerance with a 5 ns step cap (doc/design_notes.md,
* "Sign-off time"). It has no device bypass, because the bias starts in the operating point, and
* bypass can move that point to the zero-current state.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* ENABLES, RESET, CLOCK AND GAIN FROM KIT INVERTERS
* The bias and the clock run from the start and the common-mode reset ends at 600 ns, so the holds
* from 900 ns on are read.
venable enable_b 0 0
xbias_en enable_b 0 0 vdd_bench vdd_bench bias_en sky130_fd_sc_hd__inv_1
xclk_en enable_b 0 0 vdd_bench vdd_bench clk_en sky130_fd_sc_hd__inv_1
vreset reset_b 0 pwl(0 0 599.5n 0 600.5n {vdd})
xcm_rst reset_b 0 0 vdd_bench vdd_bench cm_rst sky130_fd_sc_hd__inv_1
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1
vgain2 gain2_b 0 {vdd * (1 - gain2)}
xg2 gain2_b 0 0 vdd_bench vdd_bench g2 sky130_fd_sc_hd__inv_1

* INPUT AND REFERENCES
* Full scale for the mode, its sign changing in the middle of every sampling phase, so the holds
* at 900 ns and 1.3 us take it negative and those at 1.1 and 1.5 us positive.
vinp sinp mid pulse({0.25 / (1 + gain2)} {-0.25 / (1 + gain2)} 49.5n 1n 1n 199n 400n)
vinn sinn mid pulse({-0.25 / (1 + gain2)} {0.25 / (1 + gain2)} 49.5n 1n 1n 199n 400n)
vmid mid 0 0.9
vgain gain 0 {1 + gain2}
rinp sinp inp 500
rinn sinn inn 500
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 200
vvcmi vcmi_src 0 0.9
rvcmi vcmi_src vcmi 200

* CORE AND SAR LOAD
xdut vdd 0 inp inn outp outn vcm vcmi clk bias_en clk_en cm_rst bias_ok g2 dahsampler_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cw_bias_ok bias_ok 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save clk sinp sinn outp outn gain
tran 0.2n 1.62u 0 5n
wrdata gain.txt v(clk) v(sinp) v(sinn) v(outp) v(outn) v(gain)
.endc
.end
