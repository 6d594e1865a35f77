* seq, co-simulation view

.subckt seq clk en rst_n pd rst valid gclk dvdd dvss
* logic inputs at half of dvdd, with no unknown band, because Icarus takes
* 0 to x and x to 1 as two rising edges
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
aclk [clk en rst_n gclk] [clk_d en_d rstn_d gclk_d] seq_in

* flops and counter in Icarus
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"]
alogic [clk_d en_d rstn_d gclk_d] [released_d gate_d fault_d valid_d] seq_logic

* flop outputs back to dvdd levels, each buffered by a kit cell
.model seq_out dac_bridge(out_low=0 out_high={dvdd} t_rise=50p t_fall=50p)
aout [released_d gate_d fault_d valid_d] [released_b gate_b fault_b valid_b] seq_out
xbuf_released released released_b dvdd dvss sg13g2_buf_1
xbuf_gate gate gate_b dvdd dvss sg13g2_buf_1
xbuf_fault fault fault_b dvdd dvss sg13g2_buf_1

* clock gate, pd gate and output drivers in transistors
xclock_gate gclk clk gate dvdd dvss sg13g2_lgcp_1
xpower_gate pd fault en rst_n dvdd dvss sg13g2_nand3b_1
xrst_inv rst released dvdd dvss sg13g2_inv_1
xvalid valid valid_b dvdd dvss sg13g2_buf_1
.ends seq
