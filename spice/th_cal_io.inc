* CLOCK BUFFER
xcal_clock clk_buf clk vdd vss sg13g2_buf_2

* INTO THE CONTROLLER
acal_in [clk_buf rst_n cmp_q] [cal_clk_d cal_rst_d cal_cmp_d] cal_input
.model cal_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* CONTROLLER
* The deck defines the model, because $ROOT is replaced in the deck alone:
* .model th_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/th_cal.vvp"] delay=300p
* The 300 ps stands in for the kit flop's clock-to-output (240 ps at slow_cold).
* ngspice folds the path to lower case, so the project must sit in a lower-case path.
* Icarus gets the inputs at time zero before its processes wait on them, so the controller
* leaves its unknown start at the first rising edge of clk with rst_n low. Hold rst_n low over
* at least one clock edge.
acal [cal_clk_d cal_rst_d cal_cmp_d]
+ [cal_short_d cal_en_d cal_swap_d cal_done_d
+ cal_trim6_d cal_trim5_d cal_trim4_d cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d] th_cal_logic

* OUT OF THE CONTROLLER
acal_out [cal_short_d cal_en_d cal_swap_d cal_done_d
+ cal_trim6_d cal_trim5_d cal_trim4_d cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d]
+ [cal_logic_short cal_logic_en cal_logic_swap cal_logic_done
+ cal_logic_trim6 cal_logic_trim5 cal_logic_trim4 cal_logic_trim3 cal_logic_trim2 cal_logic_trim1 cal_logic_trim0] cal_output
.model cal_output dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* DRIVERS
xcal_short short_en cal_logic_short vdd vss sg13g2_buf_2
xcal_short_b short_en_b cal_logic_short vdd vss sg13g2_inv_2
xcal_swap cmp_swap cal_logic_swap vdd vss sg13g2_buf_2
xcal_done cal_done cal_logic_done vdd vss sg13g2_buf_1
xcal_trim6 trim6 cal_logic_trim6 vdd vss sg13g2_buf_1
xcal_trim5 trim5 cal_logic_trim5 vdd vss sg13g2_buf_1
xcal_trim4 trim4 cal_logic_trim4 vdd vss sg13g2_buf_1
xcal_trim3 trim3 cal_logic_trim3 vdd vss sg13g2_buf_1
xcal_trim2 trim2 cal_logic_trim2 vdd vss sg13g2_buf_1
xcal_trim1 trim1 cal_logic_trim1 vdd vss sg13g2_buf_1
xcal_trim0 trim0 cal_logic_trim0 vdd vss sg13g2_buf_1

* COMPARATOR STROBE
* The window opens seven delay cells after clk falls (1.9 ns at fast_cold) and closes when clk rises.
* cmp_en comes from a falling-edge register, arrives at least 1.3 ns before the window opens and
* holds for a whole cycle, so the gate cannot glitch at either end.
xcal_late1 cal_late1 clk_buf vdd vss sg13g2_dlygate4sd3_1
xcal_late2 cal_late2 cal_late1 vdd vss sg13g2_dlygate4sd3_1
xcal_late3 cal_late3 cal_late2 vdd vss sg13g2_dlygate4sd3_1
xcal_late4 cal_late4 cal_late3 vdd vss sg13g2_dlygate4sd3_1
xcal_late5 cal_late5 cal_late4 vdd vss sg13g2_dlygate4sd3_1
xcal_late6 cal_late6 cal_late5 vdd vss sg13g2_dlygate4sd3_1
xcal_late7 cal_late7 cal_late6 vdd vss sg13g2_dlygate4sd3_1
xcal_window cal_window clk_buf cal_late7 vdd vss sg13g2_nor2_1
xcal_gate cal_strobe cal_window cal_logic_en vdd vss sg13g2_and2_1
xcal_strobe cmp_clk cal_strobe vdd vss sg13g2_buf_4
