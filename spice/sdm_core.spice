* sdm_core

.subckt sdm_core inp inn refp refn clk pd rst dout avdd avss dvdd dvss

* clock gate and complements on dvdd
xpd_inv pd_n pd dvdd dvss sg13g2_inv_1
xclk_gate clk_g clk pd_n dvdd dvss sg13g2_and2_1
xclk_inv clk_gb clk_g dvdd dvss sg13g2_inv_1
xrst_inv rst_n rst dvdd dvss sg13g2_inv_1

* shifters up to avdd
* the clk shifter has its inputs and outputs swapped, so that without dvdd its
* default leaves clk_h low and the comparator in reset, as in power-down
xup_clk clk_gb clk_g clk_hb clk_h dvdd avdd avss lvlup
xup_pd pd pd_n pd_h pd_hb dvdd avdd avss lvlup
xup_rst rst rst_n rst_h rst_hb dvdd avdd avss lvlup

* phases and DAC select
xclkgen clk_h bit bit_b p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb avdd avss clkgen

* bias and common mode
xbias ib1 ib2 pd_h pd_hb avdd avss bias
xvcm refp refn vcm pd_h pd_hb avdd avss vcmgen

* first integrator
xsw1 inp inn refp refn vcm bp1p bp1n tp1p tp1n sum1p sum1n v1p v1n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst_h rst_hb avdd avss int_sw
xint1 bp1p bp1n tp1p tp1n sum1p sum1n sum1p sum1n v1p v1n vcm ib1
+ p1 p1b p2 p2b rst_h rst_hb pd_h pd_hb avdd avss cmc1 cmref1 int1_core

* second integrator, sampling v1
xsw2 v1p v1n refp refn vcm bp2p bp2n tp2p tp2n sum2p sum2n v2p v2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst_h rst_hb avdd avss int_sw
xint2 bp2p bp2n tp2p tp2n sum2p sum2n sum2p sum2n v2p v2n vcm ib2
+ p1 p1b p2 p2b rst_h rst_hb pd_h pd_hb avdd avss cmc2 cmref2 int2_core

* quantizer, decided in phase 1
xcmp v2p v2n p1 bit bit_b avdd avss comparator

* clock and DAC wiring, Metal3 at 0.18 fF/um (kit RC table for OpenROAD)
* early phases reach both int_sw copies and both cores, 400 um
cw_p1b p1b avss 72f
cw_p2 p2 avss 72f
cw_p2b p2b avss 72f
* p1 goes on to the comparator, 450 um
cw_p1 p1 avss 81f
* delayed and DAC lines reach both int_sw copies only, 350 um
cw_p1d p1d avss 63f
cw_p1db p1db avss 63f
cw_dp dp avss 63f
cw_dpb dpb avss 63f
cw_dn dn avss 63f
cw_dnb dnb avss 63f
* int_sw has no gate on p2d and p2db, so they stop at clkgen, 30 um
cw_p2d p2d avss 5.4f
cw_p2db p2db avss 5.4f
* clk_h from its shifter beside clkgen, 50 um
cw_clk_h clk_h avss 9f
* bit and bit_b from the comparator to clkgen and the down-shifter, 150 um
cw_bit bit avss 27f
cw_bit_b bit_b avss 27f

* output register, launched on the falling edge of clk
xdown bit bit_l dvdd dvss lvldn
xreg dout dout_n clk_gb bit_l pd_n dvdd dvss sg13g2_dfrbp_1

.ends
