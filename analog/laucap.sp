.subckt laucap VDDA VSS VDDL REFP REFN VCM S1 S2 PM VOP VON CLK RST_N EN TEST_EN TEST_SIGN TEST_RUN TEST_DONE VALID

* sequencer, buffers and level shifters
x_control VDDA VSS VDDL CLK RST_N EN TEST_EN TEST_SIGN TEST_RUN TEST_DONE VALID
+ az az_b pm_f pm_f_b st_f st_f_b st_even st_even_b st_odd st_odd_b pl_f pl_f_b pl_pm pl_pm_b gm_int gm_int_b gm_sign gm_sign_b int_cds int_cds_b int_run int_run_b int_rst int_rst_b samp_a samp_a_b hold_a hold_a_b samp_b samp_b_b hold_b hold_b_b bank_f bank_f_b bank_a_p bank_a_p_b bank_a_n bank_a_n_b bank_b_p bank_b_p_b bank_b_n bank_b_n_b test_mode test_mode_b enable enable_b laucap_control

* analog blocks
x_bias VDDA VSS enable enable_b ib_gm ib_int ib_hold bias
x_gm VDDA VSS ib_gm enable enable_b VCM f PM sum_p sum_n az az_b pl_f pl_f_b pl_pm pl_pm_b gm_int gm_int_b gm_sign gm_sign_b gm
x_int VDDA VSS ib_int enable enable_b VCM sum_p sum_n int_p int_n int_cds int_cds_b int_run int_run_b int_rst int_rst_b integrator
x_hold VDDA VSS ib_hold enable enable_b VCM int_p int_n VOP VON samp_a samp_a_b hold_a hold_a_b samp_b samp_b_b hold_b hold_b_b int_cds int_cds_b int_run int_run_b hold
x_bridge VDDA VSS REFP REFN VOP VON f PM S1 S2 st_f st_f_b pm_f pm_f_b st_even st_even_b st_odd st_odd_b hold_a hold_a_b hold_b hold_b_b bridge
x_test VDDA VSS VCM f REFP REFN PM bank_f bank_f_b bank_a_p bank_a_p_b bank_a_n bank_a_n_b bank_b_p bank_b_p_b bank_b_n bank_b_n_b test_mode test_mode_b testcap

* wiring between blocks
x_wire_sum_p sum_p VSS cparasitic c=10f
x_wire_sum_n sum_n VSS cparasitic c=10f
x_wire_int_p int_p VSS cparasitic c=15f
x_wire_int_n int_n VSS cparasitic c=15f
x_wire_vop VOP VSS cparasitic c=40f
x_wire_von VON VSS cparasitic c=40f
x_wire_pm PM VSS cparasitic c=20f
x_wire_ib_gm ib_gm VSS cparasitic c=10f
x_wire_ib_int ib_int VSS cparasitic c=10f
x_wire_ib_hold ib_hold VSS cparasitic c=10f
.ends
