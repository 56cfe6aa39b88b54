dahsampler brown-out: holds and ready through a supply dip with en high

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* The deck reads edges and holds against a 0.1 % bar. It runs at ngspice's default relative
* tolerance with device bypass, and its step stays capped at 2 ns (doc/design_notes.md, "Sign-off
* time"): with a 5 or 10 ns cap the kit's flip-flops came out of the sequencer's clear with their
* old state in some runs, so ready rose with bias_ok. Its operating point is the macro without a
* supply, which has one state only.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu bypass=1

* DIP LEVEL
* The row's at sets dip for each run, and 1.3 V serves a run without it.
.param dip=1.3

* SUPPLIES
* Ramp from 0 to the corner's supply by 0.5 us, fall to the dip level from 2.2 us to 3.2 us, hold
* for 2 us and ramp back by 6.2 us. The bench supply follows, as it would on a shared rail. Ready
* rises at 1.7 us, or 1.9 us with a late bias_ok, so two holds are read before the fall. The
* 1.8 us after the return hold a whole wake and its first hold, which must end before 8 us.
vsupply vdd 0 pwl(0 0 0.5u {vdd} 2.2u {vdd} 3.2u {dip} 5.2u {dip} 6.2u {vdd})
vbench vdd_bench 0 pwl(0 0 0.5u {vdd} 2.2u {vdd} 3.2u {dip} 5.2u {dip} 6.2u {vdd})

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
* Full scale, so the top output sits at 1.15 V, where the OTA runs out of headroom first.
vinp sinp 0 1.15
vinn sinn 0 0.65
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
save vdd clk ready xdut.bias_ok outp outn
tran 0.2n 8u 0 2n
wrdata brownout.txt v(vdd) v(clk) v(ready) v(xdut.bias_ok) v(outp) v(outn)
.endc
.end
