dahsampler whole macro from enable, steps and levels

.param gain2=0
.include ../ip/dahsampler_core.spice
.include ../ip/dahsampler.spice
* It runs at ngspice's default relative tolerance with device bypass and a 5 ns step cap
* (doc/design_notes.md, "Sign-off time"). Its operating point is the powered-down macro, which has
* one state only. The settling figures then read a numerical floor of up to about 0.012 %, where
* they read under 1e-3 % at 1e-4, against a 0.1 % bar.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu bypass=1

* SUPPLIES
* Only the macro hangs on vsupply, so its current is the macro's alone.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* 5 MHz, rising at 100 ns + k x 200 ns, with the holds that start at 2.5 us and 3.6 us
* stretched to 1 us for the step each way. The source is inverted by the kit inverter.
vclock clock_b 0 pwl(
+ 0 {vdd} 99.5n {vdd} 100.5n 0 199.5n 0 200.5n {vdd} 299.5n {vdd}
+ 300.5n 0 399.5n 0 400.5n {vdd} 499.5n {vdd} 500.5n 0 599.5n 0
+ 600.5n {vdd} 699.5n {vdd} 700.5n 0 799.5n 0 800.5n {vdd} 899.5n {vdd}
+ 900.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0 1199.5n 0
+ 1200.5n {vdd} 1299.5n {vdd} 1300.5n 0 1399.5n 0 1400.5n {vdd} 1499.5n {vdd}
+ 1500.5n 0 1599.5n 0 1600.5n {vdd} 1699.5n {vdd} 1700.5n 0 1799.5n 0
+ 1800.5n {vdd} 1899.5n {vdd} 1900.5n 0 1999.5n 0 2000.5n {vdd} 2099.5n {vdd}
+ 2100.5n 0 2199.5n 0 2200.5n {vdd} 2299.5n {vdd} 2300.5n 0 2399.5n 0
+ 2400.5n {vdd} 2499.5n {vdd} 2500.5n 0 3499.5n 0 3500.5n {vdd} 3599.5n {vdd}
+ 3600.5n 0 4599.5n 0 4600.5n {vdd} 4699.5n {vdd} 4700.5n 0 4799.5n 0
+ 4800.5n {vdd} 4899.5n {vdd} 4900.5n 0 4999.5n 0 5000.5n {vdd} 5099.5n {vdd}
+ 5100.5n 0 5199.5n 0 5200.5n {vdd} 5299.5n {vdd} 5300.5n 0 5399.5n 0
+ 5400.5n {vdd} 5499.5n {vdd} 5500.5n 0 5599.5n 0 5600.5n {vdd} 5699.5n {vdd}
+ 5700.5n 0 5799.5n 0 5800.5n {vdd} 5899.5n {vdd} 5900.5n 0 5999.5n 0
+ 6000.5n {vdd} 6099.5n {vdd} 6100.5n 0 6199.5n 0 6200.5n {vdd})
xclock clock_b 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__inv_1

* ENABLE
venable enable_b 0 pwl(0 {vdd} 304.5n {vdd} 305.5n 0)
xenable enable_b 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__inv_1

* GAIN
vgain2 gain2_b 0 {vdd * (1 - gain2)}
xgain2 gain2_b 0 0 vdd_bench vdd_bench gain2 sky130_fd_sc_hd__inv_1

* INPUT
* Each level is set in the middle of its sampling phase and comes through 500 ohm a side.
* The levels are offsets from 0.9 V written for unity, divided by the gain, so the held
* output spans the same range in both modes.
vlevelp levelp 0 pwl(
+ 0 0.1 1849.5n 0.1 1850.5n -0.125 2049.5n -0.125 2050.5n 0.125
+ 2249.5n 0.125 2250.5n -0.25 2449.5n -0.25 2450.5n 0.25 3549.5n 0.25
+ 3550.5n -0.25 4649.5n -0.25 4650.5n 0.225 4849.5n 0.225 4850.5n -0.225
+ 5049.5n -0.225 5050.5n 0.15 5249.5n 0.15 5250.5n -0.15 5449.5n -0.15
+ 5450.5n 0.075 5649.5n 0.075 5650.5n -0.075 5849.5n -0.075 5850.5n 0.025
+ 6049.5n 0.025 6050.5n -0.025)
vleveln leveln 0 pwl(
+ 0 -0.1 1849.5n -0.1 1850.5n 0.125 2049.5n 0.125 2050.5n -0.125
+ 2249.5n -0.125 2250.5n 0.25 2449.5n 0.25 2450.5n -0.25 3549.5n -0.25
+ 3550.5n 0.25 4649.5n 0.25 4650.5n -0.225 4849.5n -0.225 4850.5n 0.225
+ 5049.5n 0.225 5050.5n -0.15 5249.5n -0.15 5250.5n 0.15 5449.5n 0.15
+ 5450.5n -0.075 5649.5n -0.075 5650.5n 0.075 5849.5n 0.075 5850.5n -0.025
+ 6049.5n -0.025 6050.5n 0.025)
vmid mid 0 0.9
esinp sinp mid levelp 0 {1 / (1 + gain2)}
esinn sinn mid leveln 0 {1 / (1 + gain2)}
vgain gain 0 {1 + gain2}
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
save clk ready sinp sinn outp outn gain vsupply#branch
tran 0.2n 6.25u 0 5n
let idd = -i(vsupply)
wrdata sim.txt v(clk) v(ready) v(sinp) v(sinn) v(outp) v(outn) v(gain) idd
.endc
.end
