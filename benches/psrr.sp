dahsampler held error under a 20 MHz supply square wave

* Five transients share one mismatch draw: no ripple, then a rising and a falling ripple edge
* centred on the sampling instant (1 ns after the rising clock edge) and on the 90 ns read
* point. The ripple is locked to the clock, so one waveform can't put an edge on both. The step is
* capped at 5 ns; the ripple's and the clock's edges are breakpoints, so the solver still steps
* through each of them.
.param ripple=0
.param ripple_delay=0.5n
.param gain2=0
.include ../ip/dahsampler_core.spice
* It runs at ngspice's default relative tolerance with a 5 ns step cap (doc/design_notes.md,
* "Sign-off time"). The transients have no device bypass, because the bias starts in the operating
* point, and bypass can move that point to the zero-current state.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu

* RIPPLED SUPPLY
vsupply vdd 0 pulse({vdd - ripple / 2} {vdd + ripple / 2} {ripple_delay} 1n 1n 24n 50n)

* ENABLES, RESET AND CLOCK FROM KIT INVERTERS ON THE SAME SUPPLY
* The bias runs from the operating point and the common-mode reset ends at 400 ns, after two
* clocks as in a wake, so the holds from 700 ns on are read.
venable enable_b 0 0
xbias_en enable_b 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_1
xclk_en enable_b 0 0 vdd vdd clk_en sky130_fd_sc_hd__inv_1
vreset reset_b 0 pwl(0 0 399.5n 0 400.5n {vdd})
xcm_rst reset_b 0 0 vdd vdd cm_rst sky130_fd_sc_hd__inv_1
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
vgain2 gain2_b 0 {vdd * (1 - gain2)}
xg2 gain2_b 0 0 vdd vdd g2 sky130_fd_sc_hd__inv_1

* INPUT AND REFERENCES
* The input is divided by the gain, so the held output is the same in both modes.
vinp sinp mid {0.225 / (1 + gain2)}
vinn sinn mid {-0.225 / (1 + gain2)}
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save clk outp outn vdd bias_ok gain

tran 0.1n 1u 0 5n
wrdata psrr0.txt v(clk) v(outp) v(outn) v(vdd) v(bias_ok) v(gain)

alterparam ripple=0.05
alterparam ripple_delay=0.5n
reset
tran 0.1n 1u 0 5n
wrdata psrr1.txt v(clk) v(outp) v(outn) v(vdd) v(bias_ok) v(gain)

alterparam ripple_delay=25.5n
reset
tran 0.1n 1u 0 5n
wrdata psrr2.txt v(clk) v(outp) v(outn) v(vdd) v(bias_ok) v(gain)

alterparam ripple_delay=39.5n
reset
tran 0.1n 1u 0 5n
wrdata psrr3.txt v(clk) v(outp) v(outn) v(vdd) v(bias_ok) v(gain)

alterparam ripple_delay=14.5n
reset
tran 0.1n 1u 0 5n
wrdata psrr4.txt v(clk) v(outp) v(outn) v(vdd) v(bias_ok) v(gain)
.endc
.end
