dahsampler whole macro from enable, the mode changing every second sample

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* It runs at ngspice's default relative tolerance with device bypass and a 5 ns step cap
* (doc/design_notes.md, "Sign-off time"). Its operating point is the powered-down macro, which has
* one state only. The figure then reads up to 0.12 mV where it read 0.005 mV at 1e-4, against a 1 mV
* bar.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu bypass=1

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

* GAIN AND INPUT
* Each level is held for two samples, from the hold at 2.1 us on, and the mode changes with every
* level after the first: unity, two, unity and so on. gain2 changes 50 ns into the hold before a
* change and the input in the middle of the sampling phase. Each level is full scale for its mode
* and most change sign with the mode, so a memory of either shows in the first hold after it.
vgain2 gain2_b 0 pwl(
+ 0 {vdd} 2349.5n {vdd} 2350.5n 0 2749.5n 0 2750.5n {vdd} 3149.5n {vdd} 3150.5n 0
+ 3549.5n 0 3550.5n {vdd} 3949.5n {vdd} 3950.5n 0)
xgain2 gain2_b 0 0 vdd_bench vdd_bench gain2 sky130_fd_sc_hd__inv_1
vinp sinp 0 pwl(
+ 0 0.9 2049.5n 0.9 2050.5n 1.15 2449.5n 1.15 2450.5n 0.775 2849.5n 0.775 2850.5n 1.15
+ 3249.5n 1.15 3250.5n 1.025 3649.5n 1.025 3650.5n 0.65 4049.5n 0.65 4050.5n 1.025)
vinn sinn 0 pwl(
+ 0 0.9 2049.5n 0.9 2050.5n 0.65 2449.5n 0.65 2450.5n 1.025 2849.5n 1.025 2850.5n 0.65
+ 3249.5n 0.65 3250.5n 0.775 3649.5n 0.775 3650.5n 1.15 4049.5n 1.15 4050.5n 0.775)
rinp sinp inp 500
rinn sinn inn 500

* REFERENCES
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 200
vvcmi vcmi_src 0 0.9
rvcmi vcmi_src vcmi 200

* MACRO AND SAR LOAD
xdut vdd 0 inp inn outp outn vcm vcmi clk en gain2 ready dahsampler
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save clk ready gain2 sinp sinn outp outn
tran 0.2n 4.4u 0 5n
wrdata mode.txt v(clk) v(ready) v(gain2) v(sinp) v(sinn) v(outp) v(outn)
.endc
.end
