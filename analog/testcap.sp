.subckt testcap vdda vss vcm f refp refn pm bank_f bank_f_b bank_a_p bank_a_p_b bank_a_n bank_a_n_b bank_b_p bank_b_p_b bank_b_n bank_b_n_b test test_b

* bank a, six units
xa1 top_a drive_a cap_cmim w=11.55u l=11.55u  ; 200 fF units, top plate on the proof-mass side
xa2 top_a drive_a cap_cmim w=11.55u l=11.55u
xa3 top_a drive_a cap_cmim w=11.55u l=11.55u
xa4 top_a drive_a cap_cmim w=11.55u l=11.55u
xa5 top_a drive_a cap_cmim w=11.55u l=11.55u
xa6 top_a drive_a cap_cmim w=11.55u l=11.55u
xc_da drive_a vss cparasitic c=7.2f  ; bottom plates
xc_ta top_a   vss cparasitic c=8f

* bank b, four units
xb1 top_b drive_b cap_cmim w=11.55u l=11.55u
xb2 top_b drive_b cap_cmim w=11.55u l=11.55u
xb3 top_b drive_b cap_cmim w=11.55u l=11.55u
xb4 top_b drive_b cap_cmim w=11.55u l=11.55u
xc_db drive_b vss cparasitic c=4.8f
xc_tb top_b   vss cparasitic c=6f

* dummy for the proof mass's 2 pF to substrate
xd1 top_d vss cap_cmim w=36.5u l=36.5u
xc_td top_d vss cparasitic c=6f

* bank a drive
xn_af drive_a bank_f f vss sg13_hv_nmos w=2u l=0.45u ng=1
xp_af drive_a bank_f_b f vdda sg13_hv_pmos w=4u l=0.4u ng=1
xp_ap drive_a bank_a_p_b refp vdda sg13_hv_pmos w=4u l=0.4u ng=1
xn_an drive_a bank_a_n refn vss sg13_hv_nmos w=2u l=0.45u ng=1
xn_ac drive_a test_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_ac drive_a test vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1

* bank b drive
xn_bf drive_b bank_f f vss sg13_hv_nmos w=2u l=0.45u ng=1
xp_bf drive_b bank_f_b f vdda sg13_hv_pmos w=4u l=0.4u ng=1
xp_bp drive_b bank_b_p_b refp vdda sg13_hv_pmos w=4u l=0.4u ng=1
xn_bn drive_b bank_b_n refn vss sg13_hv_nmos w=2u l=0.45u ng=1
xn_bc drive_b test_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_bc drive_b test vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1

* mode switches, static in operation
xn_am top_a test pm vss sg13_hv_nmos w=2u l=0.45u ng=1  ; series with 1.2 pF, far faster than a phase
xp_am top_a test_b pm vdda sg13_hv_pmos w=4u l=0.4u ng=1
xn_av top_a test_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_av top_a test vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn_bm top_b test pm vss sg13_hv_nmos w=2u l=0.45u ng=1
xp_bm top_b test_b pm vdda sg13_hv_pmos w=4u l=0.4u ng=1
xn_bv top_b test_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_bv top_b test vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1
xn_dm top_d test pm vss sg13_hv_nmos w=2u l=0.45u ng=1
xp_dm top_d test_b pm vdda sg13_hv_pmos w=4u l=0.4u ng=1
xn_dv top_d test_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_dv top_d test vcm vdda sg13_hv_pmos w=2u l=0.4u ng=1
.ends
