dahsampler whole macro from enable, first holds after the common-mode reset

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-4 method=gear klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* 5 MHz, rising at 100 ns + k x 200 ns after the kit inverter, as on the sim bench
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
venable enable_b 0 pwl(0 {vdd} 304.5n {vdd} 305.5n 0)
xenable enable_b 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__inv_1

* INPUT
* The sim bench's levels up to 2.45 us, so the wake, the reset and the first holds after ready see
* the same input as there, then full scale with its sign changing every sample. Each level is set
* in the middle of its sampling phase. The record ends after the hold at 3.1 us, so a ready as late
* as the wake rows allow (2.3 us) still leaves five holds, full scale each way among them.
vinp sinp 0 pwl(
+ 0 1 1849.5n 1 1850.5n 0.775 2049.5n 0.775 2050.5n 1.025 2249.5n 1.025
+ 2250.5n 0.65 2449.5n 0.65 2450.5n 1.15 2649.5n 1.15 2650.5n 0.65 2849.5n 0.65
+ 2850.5n 1.15 3049.5n 1.15 3050.5n 0.65)
vinn sinn 0 pwl(
+ 0 0.8 1849.5n 0.8 1850.5n 1.025 2049.5n 1.025 2050.5n 0.775 2249.5n 0.775
+ 2250.5n 1.15 2449.5n 1.15 2450.5n 0.65 2649.5n 0.65 2650.5n 1.15 2849.5n 1.15
+ 2850.5n 0.65 3049.5n 0.65 3050.5n 1.15)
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
tran 0.2n 3.25u 0 2n
wrdata match.txt v(clk) v(ready) v(sinp) v(sinn) v(outp) v(outn)
.endc
.end
