dahsampler bias start-up from power-down and from a supply ramp, and bias_ok on a supply fall

* The bias runs on its own supply source so that its branch current, a fixed multiple of the
* reference, can be read alone. The OTA it biases shares the same waveform on a second source.
.param ramp_mode=0
.param t_enable=1u
.param t_ramp=100n
.param t_range=1.1u
.param ramp_rate=1.7e6
.param fall_mode=0
.param t_fall=2.6u
.param fall_rate=0.1e6

.include ../ip/bias.spice
.include ../ip/ota.spice

* The trapezoidal rule rang on the supply current by 1.5 % at ss once the headroom replica was
* added, with every node steady, so this deck integrates with gear as the macro decks do.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options method=gear klu

* SUPPLIES
vbiasdd vdd_bias 0 pwl(0 {ramp_mode ? 0 : vdd} {t_ramp} {ramp_mode ? 0 : vdd} {t_range} {ramp_mode ? 1.7 : vdd} {t_range + (vdd - 1.7) / ramp_rate + 1p} {vdd} {t_fall} {vdd} {t_fall + (vdd - 0.6) / fall_rate} {fall_mode ? 0.6 : vdd})
votadd vdd_ota 0 pwl(0 {ramp_mode ? 0 : vdd} {t_ramp} {ramp_mode ? 0 : vdd} {t_range} {ramp_mode ? 1.7 : vdd} {t_range + (vdd - 1.7) / ramp_rate + 1p} {vdd} {t_fall} {vdd} {t_fall + (vdd - 0.6) / fall_rate} {fall_mode ? 0.6 : vdd})

* ENABLE
* In ramp mode the enable is high from the start, through the same kit inverter.
venraw en_b 0 pwl(0 {ramp_mode ? 0 : vdd} {t_enable} {ramp_mode ? 0 : vdd} {t_enable + 1n} 0)
xeninv en_sel 0 0 vdd_bias vdd_bias bias_en sky130_fd_sc_hd__inv_1
ren en_b en_sel 1
cen en_sel 0 10f

* HEADROOM REFERENCE
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 200

* DEVICE UNDER TEST
xdut vdd_bias 0 bias_en vcm vbn vbp vcasn vcasp vbref bias_ok bias
vtopp topp 0 0.9
vtopn topn 0 0.9
xota vdd_ota 0 topp topn bot1p bot1n bot2p bot2n outp outn vbref vbn vbp vcasn vcasp ota
rfbp bot1p outp 1k
rfbn bot1n outn 1k
rfb2p bot2p outp 1k
rfb2n bot2n outn 1k
cloadp outp 0 1.5p
cloadn outn 0 1.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vbiasdd#branch bias_en vdd_bias bias_ok

* enable edge from power-down
tran 0.5n 2u
let iref = -i(vbiasdd)
wrdata startup_enable.txt iref

* supply ramp with enable high
alterparam ramp_mode=1
reset
tran 0.5n 2.5u
let iref = -i(vbiasdd)
wrdata startup_ramp.txt iref

* supply falling at 0.1 V/us from 2.6 us, for the supply at which bias_ok falls
alterparam ramp_mode=0
alterparam fall_mode=1
reset
tran 2n 16u
wrdata startup_fall.txt v(vdd_bias) v(bias_ok)
.endc
.end
