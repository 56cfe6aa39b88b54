dahsampler sleep current after a burst

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-4 method=gear klu

* SUPPLIES
* Only the macro hangs on vsupply, so its current is the macro's alone.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* Runs through the burst and the sleep after it. Rising edges at 100 ns + k x 200 ns after the
* kit inverter.
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
* High from 5 ns after the rising edge at 300 ns to 5 ns after the one at 2.5 us: a whole wake
* and a few valid holds, 2.2 us awake. The current is read 1 to 2 us after en falls.
venable enable_b 0 pwl(0 {vdd} 304.5n {vdd} 305.5n 0 2504.5n 0 2505.5n {vdd})
xenable enable_b 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__inv_1

* UNITY GAIN
xgain2 vdd_bench 0 0 vdd_bench vdd_bench gain2 sky130_fd_sc_hd__inv_1

* INPUT AND REFERENCES
vinp sinp 0 1.1
vinn sinn 0 0.7
rinp sinp inp 500
rinn sinn inn 500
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
save clk en ready vsupply#branch
tran 0.2n 4.6u 0 2n
let idd = -i(vsupply)
wrdata burst.txt v(clk) v(en) v(ready) idd
.endc
.end
