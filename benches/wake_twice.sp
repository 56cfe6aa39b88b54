dahsampler two wakes with a sleep between

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-4 method=gear klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* Runs through sleep. Rising edges at 100 ns + k x 200 ns after the kit inverter.
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
* Rises 5 ns after the rising edges at 1.3 us and 4.3 us, with a sleep from 3.5 us between.
venable enable_b 0 pwl(0 {vdd} 1304.5n {vdd} 1305.5n 0 3504.5n 0 3505.5n {vdd} 4304.5n {vdd} 4305.5n 0)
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
save clk en ready outp outn vdd
tran 0.2n 6.5u 0 0.5n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran ready_first trig v(en) val=$&half rise=1 targ v(ready) val=$&half rise=1
meas tran ready_second trig v(en) val=$&half rise=2 targ v(ready) val=$&half rise=2
meas tran ready_second_at when v(ready)=$&half rise=2
let held = v(outp) - v(outn)
let read_at = ready_second_at + 90e-9
meas tran held_second find held at=$&read_at
let ready_first_ns = ready_first * 1e9
let ready_second_ns = ready_second * 1e9
echo "ready_first_ns = $&ready_first_ns"
echo "ready_second_ns = $&ready_second_ns"
echo "held_second_v = $&held_second"
.endc
.end
