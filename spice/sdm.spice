* sdm

.subckt sdm inp inn refp refn clk en rst_n dout valid avdd avss dvdd dvss
* wake-up sequencer on dvdd
xseq clk en rst_n pd rst valid gclk dvdd dvss seq

* analog core on the gated clock
xcore inp inn refp refn gclk pd rst dout avdd avss dvdd dvss sdm_core

* control wiring from the sequencer beside the core, Metal3 at 0.18 fF/um, 100 um
cw_gclk gclk dvss 18f
cw_pd pd dvss 18f
cw_rst rst dvss 18f
.ends sdm
