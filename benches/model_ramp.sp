dahsampler whole macro from enable, ramp of held levels for the model comparison

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-4 method=gear klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* 5 MHz, rising at 100 ns + k x 200 ns through the kit inverter
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
venable enable_b 0 pwl(0 {vdd} 304.5n {vdd} 305.5n 0)
xenable enable_b 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__inv_1

* INPUT
* The model bench writes the sources vinp and vinn with 20 levels, one for each hold from 2.5 us,
* each set in the middle of its sampling phase.
.include ramp_input.spice
rinp sinp inp 500
rinn sinn inn 500

* REFERENCES
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 200
vvcmi vcmi_src 0 0.9
rvcmi vcmi_src vcmi 200

* MACRO AND SAR LOAD
xdut vdd 0 inp inn outp outn vcm vcmi clk en ready dahsampler
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save clk ready sinp sinn outp outn
tran 0.2n 6.45u 0 2n
wrdata ramp.txt v(clk) v(ready) v(sinp) v(sinn) v(outp) v(outn)
.endc
.end
