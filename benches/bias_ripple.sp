dahsampler bias_ok waking from power-down under supply ripple, with vcm moved

* The bias block alone with its load: the OTA on its bias lines, as on the startup bench, and a
* kit inverter on bias_ok for the sequencer's clear gate. The row's at sets the supply and vcm.
.param vcm=0.9
.include ../ip/bias.spice
.include ../ip/ota.spice
* The deck reads bias_ok against a bar at 90 % of the supply, so it runs at ngspice's default
* relative tolerance with a 5 ns step cap (doc/design_notes.md, "Sign-off time"). Like the other
* decks whose supply moves, it has no device bypass.
* KLU is about a fifth faster than SPARSE on the macro's decks, with the same figures; .noise can't use it.
.options reltol=1e-3 method=gear klu

* SUPPLY
* The supply ripple row's 50 mV peak-to-peak 20 MHz square wave, on the bias and its load.
vsupply vdd 0 pulse({vdd - 0.025} {vdd + 0.025} 0.5n 1n 1n 24n 50n)

* ENABLE
* bias_en rises at 200 ns through a kit inverter on the same supply.
venraw en_b 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0)
xeninv en_b 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_1

* HEADROOM REFERENCE
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 200

* DEVICE UNDER TEST AND LOAD
xdut vdd 0 bias_en vcm vbn vbp vcasn vcasp vbref bias_ok bias
vtopp topp 0 0.9
vtopn topn 0 0.9
xota vdd 0 topp topn bot1p bot1n bot2p bot2n outp outn vbref vbn vbp vcasn vcasp ota
rfbp bot1p outp 1k
rfbn bot1n outn 1k
rfb2p bot2p outp 1k
rfb2n bot2n outn 1k
cloadp outp 0 1.5p
cloadn outn 0 1.5p
xclear bias_ok 0 0 vdd vdd clear_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vdd bias_en bias_ok
tran 0.1n 2.2u 0 5n
wrdata bias_ripple.txt v(vdd) v(bias_en) v(bias_ok)
.endc
.end
