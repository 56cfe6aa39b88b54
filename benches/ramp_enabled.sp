dahsampler supply ramp with en high

.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
.options reltol=1e-4 method=gear

* SUPPLIES
* Both ramp from 0 at 100 ns to the corner's supply at 1.1 us.
vsupply vdd 0 pwl(0 0 100n 0 1.1u {vdd})
vbench vdd_bench 0 pwl(0 0 100n 0 1.1u {vdd})

* CLOCK
* Rising edges at 100 ns + k x 200 ns after the kit inverter, on the ramping bench supply.
vclock clock_b 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
* High from the start. The operating point at 0 V starts every flip-flop cleared, so this run
* can't show the random power-up state of silicon.
venable enable_b 0 0
xenable enable_b 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__inv_1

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
xdut vdd 0 inp inn outp outn vcm vcmi clk en ready dahsampler
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
set num_threads=1
save clk en ready outp outn vdd
tran 0.2n 3u 0 0.5n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran ready_at when v(ready)=$&half rise=1
let held = v(outp) - v(outn)
meas tran held_last find held at=2790n
let ready_ns = ready_at * 1e9
echo "ready_ns = $&ready_ns"
echo "held_last_v = $&held_last"
.endc
.end
