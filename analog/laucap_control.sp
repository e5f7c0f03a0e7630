.subckt laucap_control VDDA VSS VDDL CLK RST_N EN TEST_EN TEST_SIGN TEST_RUN TEST_DONE VALID
+ az az_b pm_f pm_f_b st_f st_f_b st_even st_even_b st_odd st_odd_b pl_f pl_f_b pl_pm pl_pm_b gm_int gm_int_b gm_sign gm_sign_b int_cds int_cds_b int_run int_run_b int_rst int_rst_b samp_a samp_a_b hold_a hold_a_b samp_b samp_b_b hold_b hold_b_b f_odd f_odd_b bank_f bank_f_b bank_a_p bank_a_p_b bank_a_n bank_a_n_b bank_b_p bank_b_p_b bank_b_n bank_b_n_b test_mode test_mode_b enable enable_b

* sequencer
a_pins [CLK RST_N EN TEST_EN TEST_SIGN TEST_RUN] [d_clk d_rst_n d_en d_test_en d_test_sign d_test_run] pin_in
* one threshold, because an unknown level between two would give the
* sequencer a second clock edge (0 to x and x to 1 are both edges)
.model pin_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p
a_seq [d_clk d_rst_n d_en d_test_en d_test_sign d_test_run]
+ [d_az d_pm_f d_st_f d_st_even d_st_odd d_pl_f d_pl_pm d_gm_int d_gm_sign d_int_cds d_int_run d_int_rst d_samp_a d_hold_a d_samp_b d_hold_b d_f_odd d_bank_f d_bank_a_p d_bank_a_n d_bank_b_p d_bank_b_n d_test_mode d_enable d_valid d_test_done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/laucap_cosim.vvp"]
a_out [d_az d_pm_f d_st_f d_st_even d_st_odd d_pl_f d_pl_pm d_gm_int d_gm_sign d_int_cds d_int_run d_int_rst d_samp_a d_hold_a d_samp_b d_hold_b d_f_odd d_bank_f d_bank_a_p d_bank_a_n d_bank_b_p d_bank_b_n d_test_mode d_enable d_valid d_test_done]
+ [l_az l_pm_f l_st_f l_st_even l_st_odd l_pl_f l_pl_pm l_gm_int l_gm_sign l_int_cds l_int_run l_int_rst l_samp_a l_hold_a l_samp_b l_hold_b l_f_odd l_bank_f l_bank_a_p l_bank_a_n l_bank_b_p l_bank_b_n l_test_mode l_enable l_valid l_test_done] cell_in
* a logic-like edge into the cells; they add their own delay
.model cell_in dac_bridge out_low=0 out_high={vddl} t_rise=500p t_fall=500p

* standard-cell buffers on vddl
x_buf_az b_az l_az VDDL VSS sg13g2_buf_1
x_buf_pm_f b_pm_f l_pm_f VDDL VSS sg13g2_buf_1
x_buf_st_f b_st_f l_st_f VDDL VSS sg13g2_buf_1
x_buf_st_even b_st_even l_st_even VDDL VSS sg13g2_buf_1
x_buf_st_odd b_st_odd l_st_odd VDDL VSS sg13g2_buf_1
x_buf_pl_f b_pl_f l_pl_f VDDL VSS sg13g2_buf_1
x_buf_pl_pm b_pl_pm l_pl_pm VDDL VSS sg13g2_buf_1
x_buf_gm_int b_gm_int l_gm_int VDDL VSS sg13g2_buf_1
x_buf_gm_sign b_gm_sign l_gm_sign VDDL VSS sg13g2_buf_1
x_buf_int_cds b_int_cds l_int_cds VDDL VSS sg13g2_buf_1
x_buf_int_run b_int_run l_int_run VDDL VSS sg13g2_buf_1
x_buf_int_rst b_int_rst l_int_rst VDDL VSS sg13g2_buf_1
x_buf_samp_a b_samp_a l_samp_a VDDL VSS sg13g2_buf_1
x_buf_hold_a b_hold_a l_hold_a VDDL VSS sg13g2_buf_1
x_buf_samp_b b_samp_b l_samp_b VDDL VSS sg13g2_buf_1
x_buf_hold_b b_hold_b l_hold_b VDDL VSS sg13g2_buf_1
x_buf_f_odd b_f_odd l_f_odd VDDL VSS sg13g2_buf_1
x_buf_bank_f b_bank_f l_bank_f VDDL VSS sg13g2_buf_1
x_buf_bank_a_p b_bank_a_p l_bank_a_p VDDL VSS sg13g2_buf_1
x_buf_bank_a_n b_bank_a_n l_bank_a_n VDDL VSS sg13g2_buf_1
x_buf_bank_b_p b_bank_b_p l_bank_b_p VDDL VSS sg13g2_buf_1
x_buf_bank_b_n b_bank_b_n l_bank_b_n VDDL VSS sg13g2_buf_1
x_buf_test_mode b_test_mode l_test_mode VDDL VSS sg13g2_buf_1
x_buf_enable b_enable l_enable VDDL VSS sg13g2_buf_1
x_buf_valid VALID l_valid VDDL VSS sg13g2_buf_1
x_buf_test_done TEST_DONE l_test_done VDDL VSS sg13g2_buf_1

* power-down state while vddl is absent
* every shifter is held in it: pm_f and st_f high, so S1, S2 and PM stay tied
* to F, and the others low, enable among them
x_vddl_detector VDDA VSS VDDL vddl_off vddl_detector

* level shifters
x_ls_az VDDL VDDA VSS b_az az az_b vddl_off VSS level_shifter
x_ls_pm_f VDDL VDDA VSS b_pm_f pm_f pm_f_b VSS vddl_off level_shifter
x_ls_st_f VDDL VDDA VSS b_st_f st_f st_f_b VSS vddl_off level_shifter
x_ls_st_even VDDL VDDA VSS b_st_even st_even st_even_b vddl_off VSS level_shifter
x_ls_st_odd VDDL VDDA VSS b_st_odd st_odd st_odd_b vddl_off VSS level_shifter
x_ls_pl_f VDDL VDDA VSS b_pl_f pl_f pl_f_b vddl_off VSS level_shifter
x_ls_pl_pm VDDL VDDA VSS b_pl_pm pl_pm pl_pm_b vddl_off VSS level_shifter
x_ls_gm_int VDDL VDDA VSS b_gm_int gm_int gm_int_b vddl_off VSS level_shifter
x_ls_gm_sign VDDL VDDA VSS b_gm_sign gm_sign gm_sign_b vddl_off VSS level_shifter
x_ls_int_cds VDDL VDDA VSS b_int_cds int_cds int_cds_b vddl_off VSS level_shifter
x_ls_int_run VDDL VDDA VSS b_int_run int_run int_run_b vddl_off VSS level_shifter
x_ls_int_rst VDDL VDDA VSS b_int_rst int_rst int_rst_b vddl_off VSS level_shifter
x_ls_samp_a VDDL VDDA VSS b_samp_a samp_a samp_a_b vddl_off VSS level_shifter
x_ls_hold_a VDDL VDDA VSS b_hold_a hold_a hold_a_b vddl_off VSS level_shifter
x_ls_samp_b VDDL VDDA VSS b_samp_b samp_b samp_b_b vddl_off VSS level_shifter
x_ls_hold_b VDDL VDDA VSS b_hold_b hold_b hold_b_b vddl_off VSS level_shifter
x_ls_f_odd VDDL VDDA VSS b_f_odd f_odd f_odd_b vddl_off VSS level_shifter
x_ls_bank_f VDDL VDDA VSS b_bank_f bank_f bank_f_b vddl_off VSS level_shifter
x_ls_bank_a_p VDDL VDDA VSS b_bank_a_p bank_a_p bank_a_p_b vddl_off VSS level_shifter
x_ls_bank_a_n VDDL VDDA VSS b_bank_a_n bank_a_n bank_a_n_b vddl_off VSS level_shifter
x_ls_bank_b_p VDDL VDDA VSS b_bank_b_p bank_b_p bank_b_p_b vddl_off VSS level_shifter
x_ls_bank_b_n VDDL VDDA VSS b_bank_b_n bank_b_n bank_b_n_b vddl_off VSS level_shifter
x_ls_test_mode VDDL VDDA VSS b_test_mode test_mode test_mode_b vddl_off VSS level_shifter
x_ls_enable VDDL VDDA VSS b_enable enable enable_b vddl_off VSS level_shifter

* gate wiring of each control
x_wire_az az VSS cparasitic c=10f
x_wire_az_b az_b VSS cparasitic c=10f
x_wire_pm_f pm_f VSS cparasitic c=10f
x_wire_pm_f_b pm_f_b VSS cparasitic c=10f
x_wire_st_f st_f VSS cparasitic c=10f
x_wire_st_f_b st_f_b VSS cparasitic c=10f
x_wire_st_even st_even VSS cparasitic c=10f
x_wire_st_even_b st_even_b VSS cparasitic c=10f
x_wire_st_odd st_odd VSS cparasitic c=10f
x_wire_st_odd_b st_odd_b VSS cparasitic c=10f
x_wire_pl_f pl_f VSS cparasitic c=10f
x_wire_pl_f_b pl_f_b VSS cparasitic c=10f
x_wire_pl_pm pl_pm VSS cparasitic c=10f
x_wire_pl_pm_b pl_pm_b VSS cparasitic c=10f
x_wire_gm_int gm_int VSS cparasitic c=10f
x_wire_gm_int_b gm_int_b VSS cparasitic c=10f
x_wire_gm_sign gm_sign VSS cparasitic c=10f
x_wire_gm_sign_b gm_sign_b VSS cparasitic c=10f
x_wire_int_cds int_cds VSS cparasitic c=10f
x_wire_int_cds_b int_cds_b VSS cparasitic c=10f
x_wire_int_run int_run VSS cparasitic c=10f
x_wire_int_run_b int_run_b VSS cparasitic c=10f
x_wire_int_rst int_rst VSS cparasitic c=10f
x_wire_int_rst_b int_rst_b VSS cparasitic c=10f
x_wire_samp_a samp_a VSS cparasitic c=10f
x_wire_samp_a_b samp_a_b VSS cparasitic c=10f
x_wire_hold_a hold_a VSS cparasitic c=10f
x_wire_hold_a_b hold_a_b VSS cparasitic c=10f
x_wire_samp_b samp_b VSS cparasitic c=10f
x_wire_samp_b_b samp_b_b VSS cparasitic c=10f
x_wire_hold_b hold_b VSS cparasitic c=10f
x_wire_hold_b_b hold_b_b VSS cparasitic c=10f
x_wire_f_odd f_odd VSS cparasitic c=10f
x_wire_f_odd_b f_odd_b VSS cparasitic c=10f
x_wire_bank_f bank_f VSS cparasitic c=10f
x_wire_bank_f_b bank_f_b VSS cparasitic c=10f
x_wire_bank_a_p bank_a_p VSS cparasitic c=10f
x_wire_bank_a_p_b bank_a_p_b VSS cparasitic c=10f
x_wire_bank_a_n bank_a_n VSS cparasitic c=10f
x_wire_bank_a_n_b bank_a_n_b VSS cparasitic c=10f
x_wire_bank_b_p bank_b_p VSS cparasitic c=10f
x_wire_bank_b_p_b bank_b_p_b VSS cparasitic c=10f
x_wire_bank_b_n bank_b_n VSS cparasitic c=10f
x_wire_bank_b_n_b bank_b_n_b VSS cparasitic c=10f
x_wire_test_mode test_mode VSS cparasitic c=10f
x_wire_test_mode_b test_mode_b VSS cparasitic c=10f
x_wire_enable enable VSS cparasitic c=10f
x_wire_enable_b enable_b VSS cparasitic c=10f
x_wire_vddl_off vddl_off VSS cparasitic c=40f
.ends
