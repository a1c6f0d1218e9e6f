* ----------------------------------------------------------------------------
* cal_logic.spice : calibration search behind kit buffers
* ----------------------------------------------------------------------------

* The library path is expanded by signoff. A plain ngspice run needs a link
* named $ROOT to the project root in its run folder (make block-cal_logic).
* Bridge levels follow the global parameter vdd.

.subckt cal_logic clk rst_n cal_fired cal_go code2 code1 code0 cal_done vdd vss

* input buffers
xclk_buffer     clk_in     clk        vdd vss sg13g2_buf_1
xreset_buffer   rst_n_in   rst_n      vdd vss sg13g2_buf_1
xfired_buffer   fired_in   cal_fired  vdd vss sg13g2_buf_1

* analog to digital
aclk_bridge     [clk_in rst_n_in fired_in] [clk_d rst_n_d fired_d] cal_input_bridge

* search in Verilator, first pin of each list is the top bit of its vector
asearch         [clk_d rst_n_d fired_d] [go_d code2_d code1_d code0_d done_d] cal_search_model

* digital to analog
aout_bridge     [go_d code2_d code1_d code0_d done_d] [go_a code2_a code1_a code0_a done_a] cal_output_bridge

* output buffers
xgo_buffer      cal_go     go_a       vdd vss sg13g2_buf_1
xcode2_buffer   code2      code2_a    vdd vss sg13g2_buf_2
xcode1_buffer   code1      code1_a    vdd vss sg13g2_buf_2
xcode0_buffer   code0      code0_a    vdd vss sg13g2_buf_2
xdone_buffer    cal_done   done_a     vdd vss sg13g2_buf_2

* bridge and model cards
.model cal_input_bridge  adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd}
+                                    rise_delay=10p   fall_delay=10p
.model cal_output_bridge dac_bridge  out_low=0        out_high={vdd}   out_undef={0.5*vdd}
+                                    t_rise=50p       t_fall=50p
.model cal_search_model  d_cosim     simulation="$ROOT/build/cosim/cal_search_cosim.so"
+                                    delay=10p

.ends cal_logic
