* selftest_seq in icarus, ports in declaration order, vectors msb first
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/selftest_seq.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* clock and decision through the kit's buffers
xseqclk clk 0 0 vdd vdd seq_clk sky130_fd_sc_hd__buf_2
xseqq q 0 0 vdd vdd seq_q sky130_fd_sc_hd__buf_2

aseqin [seq_clk rst_n start force fc3 fc2 fc1 fc0 seq_q]
+ [seq_clk_d seq_rst_n_d seq_start_d seq_force_d seq_fc3_d seq_fc2_d seq_fc1_d seq_fc0_d seq_q_d] seq_in

aseq [seq_clk_d seq_rst_n_d seq_start_d seq_force_d seq_fc3_d seq_fc2_d seq_fc1_d seq_fc0_d seq_q_d]
+ [seq_test_d seq_swap_d seq_dac3_d seq_dac2_d seq_dac1_d seq_dac0_d seq_dac_en_d
+ seq_busy_d seq_done_d seq_pass_d seq_code3_d seq_code2_d seq_code1_d seq_code0_d] seq_logic

aseqout [seq_test_d seq_swap_d seq_dac3_d seq_dac2_d seq_dac1_d seq_dac0_d seq_dac_en_d
+ seq_busy_d seq_done_d seq_pass_d seq_code3_d seq_code2_d seq_code1_d seq_code0_d]
+ [seq_test seq_swap seq_dac3 seq_dac2 seq_dac1 seq_dac0 seq_dac_en
+ busy done pass code3 code2 code1 code0] seq_out

* drivers into rx_top
xseqtest seq_test 0 0 vdd vdd test sky130_fd_sc_hd__buf_2
xseqswap seq_swap 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xseqdac3 seq_dac3 0 0 vdd vdd dac3 sky130_fd_sc_hd__buf_2
xseqdac2 seq_dac2 0 0 vdd vdd dac2 sky130_fd_sc_hd__buf_2
xseqdac1 seq_dac1 0 0 vdd vdd dac1 sky130_fd_sc_hd__buf_2
xseqdac0 seq_dac0 0 0 vdd vdd dac0 sky130_fd_sc_hd__buf_2
xseqdacen seq_dac_en 0 0 vdd vdd dac_en sky130_fd_sc_hd__buf_2
