dahsampler sequencer state through a deep supply dip with no clear

* The sequencer runs to ready, the clock stops low, and the supply dips for 2 us to each level in
* turn. bias_ok is tied high, so nothing clears the flip-flops, and the state read after the supply
* is back shows whether they kept it. The clock inverter and en share the dipping supply.
.param dip=0.6

* SUPPLIES
vsupply vdd 0 pwl(0 {vdd} 2.6u {vdd} 2.7u {dip} 4.7u {dip} 5.7u {vdd})

* CLOCK
* Rising edges at 100 ns + k x 200 ns; held low from 2.45 us, where the clock is already low.
vclock clock_run 0 pulse({vdd} 0 99.5n 1n 1n 99n 200n)
bclock clock_b 0 v = time < 2.45e-6 ? v(clock_run) : v(vdd)
xclock clock_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* ENABLE
venable enable_b 0 pwl(0 {vdd} 149.5n {vdd} 150.5n 0)
xenable enable_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* UNITY GAIN
xgain2 vdd 0 0 vdd vdd gain2 sky130_fd_sc_hd__inv_1

* SEQUENCER
xdut vdd 0 clk en gain2 vdd bias_en clk_en cm_rst ready g2 sequencer
cbias_en bias_en 0 10f
cclk_en clk_en 0 5f
ccm_rst cm_rst 0 10f
cready ready 0 5f
cg2 g2 0 10f

.control
set num_threads=1
save vdd clk_en cm_rst ready
let kept = 0
let lost = 0
let set_up = 1
foreach level 0.5 0.4 0.3 0.2 0.1 0.05 0
  alterparam dip = $level
  reset
  tran 0.5n 6.1u 0 2n
  * Evenly spaced at 0.5 ns, so samples 5100 and 12000 are 2.55 us and 6 us.
  linearize v(vdd) v(ready) v(clk_en) v(cm_rst)
  let half = v(vdd)[12000] / 2
  if v(ready)[5100] lt half or v(clk_en)[5100] lt half or v(cm_rst)[5100] gt half
    let set_up = 0
  end
  if v(ready)[12000] gt half and v(clk_en)[12000] gt half and v(cm_rst)[12000] lt half
    if lost eq 0
      let kept = $level
    end
  else
    if lost eq 0
      let lost = $level
    end
  end
end
if set_up eq 1
  echo "kept_v = $&kept"
  echo "lost_v = $&lost"
else
  echo "retention: the sequencer did not reach ready before a dip"
end
.endc
.end
