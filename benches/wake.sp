dahsampler power-down, wake-up, first valid sample and sleep after the burst

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* The deck reads edges, currents far below their bars and holds against a 0.1 % bar, so it runs at
* ngspice's default relative tolerance with a 10 ns step cap (doc/design_notes.md, "Sign-off time").
* Device bypass would add up to 0.014 % to the first sample's error.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu

* SUPPLIES
* Only the macro hangs on vsupply, so its current is the macro's alone.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* Runs through both sleeps. Rising edges at 100 ns + k x 200 ns after the kit inverter.
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
* Rises 5 ns after the rising edge at 1.3 us, the synchroniser's worst case, and falls 5 ns after
* the one at 5.1 us. With ready as late as the 2 us wake rows allow, the steady-state hold eight
* after the first valid one has ended by then. The sleep current after that burst is read 1 to 2 us
* after en falls.
venable enable_b 0 pwl(0 {vdd} 1304.5n {vdd} 1305.5n 0 5104.5n 0 5105.5n {vdd})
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
save clk en ready sinp sinn outp outn vsupply#branch
tran 0.2n 7.15u 0 10n
let idd = -i(vsupply)
wrdata wake.txt v(clk) v(en) v(ready) v(sinp) v(sinn) v(outp) v(outn) idd
.endc
.end
