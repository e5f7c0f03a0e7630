.subckt laucap_control VDDA VSS VDDL CLK RST_N EN TEST_EN TEST_SIGN TEST_RUN TEST_DONE VALID
+ az az_b pm_f pm_f_b st_f st_f_b st_even st_even_b st_odd st_odd_b pl_f pl_f_b pl_pm pl_pm_b gm_int gm_int_b gm_sign gm_sign_b int_cds int_cds_b int_run int_run_b int_rst int_rst_b samp_a samp_a_b hold_a hold_a_b samp_b samp_b_b hold_b hold_b_b bank_f bank_f_b bank_a_p bank_a_p_b bank_a_n bank_a_n_b bank_b_p bank_b_p_b bank_b_n bank_b_n_b test_mode test_mode_b enable enable_b

* sequencer
x_sequencer CLK RST_N EN TEST_EN TEST_SIGN TEST_RUN
+ l_az l_pm_f l_st_f l_st_even l_st_odd l_pl_f l_pl_pm l_gm_int l_gm_sign l_int_cds l_int_run l_int_rst l_samp_a l_hold_a l_samp_b l_hold_b l_f_odd l_bank_f l_bank_a_p l_bank_a_n l_bank_b_p l_bank_b_n l_test_mode l_enable l_valid l_test_done laucap_sequencer

* flags on vddl
x_buf_valid VALID l_valid VDDL VSS sg13g2_buf_1
x_buf_test_done TEST_DONE l_test_done VDDL VSS sg13g2_buf_1

* power-down state while vddl is absent
* every shifter is held in it: pm_f and st_f high, so S1, S2 and PM stay tied
* to F, and the others low, enable among them
x_vddl_detector VDDA VSS VDDL vddl_off vddl_detector

* phase drivers
x_drive_az VDDA VSS VDDL l_az az az_b vddl_off VSS phase_driver
x_drive_pm_f VDDA VSS VDDL l_pm_f pm_f pm_f_b VSS vddl_off phase_driver
x_drive_st_f VDDA VSS VDDL l_st_f st_f st_f_b VSS vddl_off phase_driver
x_drive_st_even VDDA VSS VDDL l_st_even st_even st_even_b vddl_off VSS phase_driver
x_drive_st_odd VDDA VSS VDDL l_st_odd st_odd st_odd_b vddl_off VSS phase_driver
x_drive_pl_f VDDA VSS VDDL l_pl_f pl_f pl_f_b vddl_off VSS phase_driver
x_drive_pl_pm VDDA VSS VDDL l_pl_pm pl_pm pl_pm_b vddl_off VSS phase_driver
x_drive_gm_int VDDA VSS VDDL l_gm_int gm_int gm_int_b vddl_off VSS phase_driver
x_drive_gm_sign VDDA VSS VDDL l_gm_sign gm_sign gm_sign_b vddl_off VSS phase_driver
x_drive_int_cds VDDA VSS VDDL l_int_cds int_cds int_cds_b vddl_off VSS phase_driver
x_drive_int_run VDDA VSS VDDL l_int_run int_run int_run_b vddl_off VSS phase_driver
x_drive_int_rst VDDA VSS VDDL l_int_rst int_rst int_rst_b vddl_off VSS phase_driver
x_drive_samp_a VDDA VSS VDDL l_samp_a samp_a samp_a_b vddl_off VSS phase_driver
x_drive_hold_a VDDA VSS VDDL l_hold_a hold_a hold_a_b vddl_off VSS phase_driver
x_drive_samp_b VDDA VSS VDDL l_samp_b samp_b samp_b_b vddl_off VSS phase_driver
x_drive_hold_b VDDA VSS VDDL l_hold_b hold_b hold_b_b vddl_off VSS phase_driver
x_drive_bank_f VDDA VSS VDDL l_bank_f bank_f bank_f_b vddl_off VSS phase_driver
x_drive_bank_a_p VDDA VSS VDDL l_bank_a_p bank_a_p bank_a_p_b vddl_off VSS phase_driver
x_drive_bank_a_n VDDA VSS VDDL l_bank_a_n bank_a_n bank_a_n_b vddl_off VSS phase_driver
x_drive_bank_b_p VDDA VSS VDDL l_bank_b_p bank_b_p bank_b_p_b vddl_off VSS phase_driver
x_drive_bank_b_n VDDA VSS VDDL l_bank_b_n bank_b_n bank_b_n_b vddl_off VSS phase_driver
x_drive_test_mode VDDA VSS VDDL l_test_mode test_mode test_mode_b vddl_off VSS phase_driver
x_drive_enable VDDA VSS VDDL l_enable enable enable_b vddl_off VSS phase_driver
.ends

.subckt laucap_sequencer CLK RST_N EN TEST_EN TEST_SIGN TEST_RUN
+ l_az l_pm_f l_st_f l_st_even l_st_odd l_pl_f l_pl_pm l_gm_int l_gm_sign l_int_cds l_int_run l_int_rst l_samp_a l_hold_a l_samp_b l_hold_b l_f_odd l_bank_f l_bank_a_p l_bank_a_n l_bank_b_p l_bank_b_n l_test_mode l_enable l_valid l_test_done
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
.ends

.subckt phase_driver vdda vss vddl in out out_b force_low force_high
x_buffer buffered in vddl vss sg13g2_buf_1
x_shift vddl vdda vss buffered out out_b force_low force_high level_shifter

* gate wiring
x_wire out vss cparasitic c=10f
x_wire_b out_b vss cparasitic c=10f
.ends
