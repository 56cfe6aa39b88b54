.subckt dahsampler vdd vss inp inn outp outn vcm vcmi clk en gain2 ready
xsequencer vdd vss clk en gain2 bias_ok bias_en clk_en cm_rst ready g2 sequencer
xcore vdd vss inp inn outp outn vcm vcmi clk bias_en clk_en cm_rst bias_ok g2 dahsampler_core
cw_bias_en bias_en vss 10f
cw_clk_en clk_en vss 5f
cw_cm_rst cm_rst vss 10f
cw_bias_ok bias_ok vss 5f
cw_g2 g2 vss 10f
.ends dahsampler
