.subckt bridge vdda vss refp refn vop von f pm s1 s2 st_f st_f_b pm_f pm_f_b st_even st_even_b st_odd st_odd_b hold_a hold_a_b hold_b hold_b_b

* fed-back output select
* each gate follows the hold pair that drives its output, so one opens at the
* sample boundary and the other closes half a period later: VOP and VON are
* never joined through F
xn_fp f hold_a vop vss sg13_hv_nmos w=4u l=0.45u ng=2  ; carries the stator and pad charge every phi1
xp_fp f hold_a_b vop vdda sg13_hv_pmos w=8u l=0.4u ng=2
xn_fn f hold_b von vss sg13_hv_nmos w=4u l=0.45u ng=2
xp_fn f hold_b_b von vdda sg13_hv_pmos w=8u l=0.4u ng=2

* stator 1
xn_s1f s1 st_f f vss sg13_hv_nmos w=2u l=0.45u ng=1
xp_s1f s1 st_f_b f vdda sg13_hv_pmos w=4u l=0.4u ng=1
xp_s1p s1 st_even_b refp vdda sg13_hv_pmos w=4u l=0.4u ng=1  ; 2.4 V needs only the pmos
xn_s1n s1 st_odd refn vss sg13_hv_nmos w=2u l=0.45u ng=1  ; 0.6 V needs only the nmos

* stator 2
xn_s2f s2 st_f f vss sg13_hv_nmos w=2u l=0.45u ng=1
xp_s2f s2 st_f_b f vdda sg13_hv_pmos w=4u l=0.4u ng=1
xp_s2p s2 st_odd_b refp vdda sg13_hv_pmos w=4u l=0.4u ng=1
xn_s2n s2 st_even refn vss sg13_hv_nmos w=2u l=0.45u ng=1

* proof mass
xn_pmf pm pm_f f vss sg13_hv_nmos w=1u l=0.45u ng=1  ; settles the F swap into C_PM at ss, 3.0 V, 125 C; its charge lands on all of C_PM
xp_pmf pm pm_f_b f vdda sg13_hv_pmos w=2.4u l=0.45u ng=1  ; channel charge cancels the nmos near 1.5 V

* wiring
xc_f  f  vss cparasitic c=30f
xc_s1 s1 vss cparasitic c=15f
xc_s2 s2 vss cparasitic c=15f
xc_pm pm vss cparasitic c=15f
.ends
