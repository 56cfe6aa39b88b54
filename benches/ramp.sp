dahsampler supply ramp and dip with en high

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice

* The deck reads clock edges, ready and bias_ok's return alone. It runs at ngspice's default
* relative tolerance with device bypass, and its step stays capped at 2 ns (doc/design_notes.md,
* "Sign-off time"): with a 5 or 10 ns cap the kit's flip-flops came out of the sequencer's clear
* with their old state in some runs, so ready rose with bias_ok. Its operating point is the macro
* without a supply, which has one state only.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu bypass=1

* SUPPLIES
* Ramp from 0 at 100 ns to the corner's supply at 1.1 us, fall to 0.9 V from 3 us to 3.1 us, hold
* for 0.5 us and ramp back by 4.6 us. 0.9 V is below the supply at which bias_ok falls at every
* corner, and the flip-flops keep their state there (doc/design_notes.md). The bias stops within
* nanoseconds of the fall, so a longer dip adds nothing but run time, which with a broken clear is
* spent stepping the whole macro at 0.9 V. The bench supply follows, as it would on a shared rail.
vsupply vdd 0 pwl(0 0 100n 0 1.1u {vdd} 3u {vdd} 3.1u 0.9 3.6u 0.9 4.6u {vdd})
vbench vdd_bench 0 pwl(0 0 100n 0 1.1u {vdd} 3u {vdd} 3.1u 0.9 3.6u 0.9 4.6u {vdd})

* CLOCK
* Rising edges at 100 ns + k x 200 ns after the kit inverter, through the ramp and the dip.
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
venable enable_b 0 0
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
save vdd clk ready xdut.bias_ok
tran 0.2n 6.5u 0 2n
wrdata ramp.txt v(vdd) v(clk) v(ready) v(xdut.bias_ok)
.endc
.end
