* both ends of the auto-zero return and of the load gate line are ports, so
* that the loop-gain bench can open the two loops
.subckt gm_core vdda vss ib en en_b vcm f pm xp xn az az_b pf pf_b pp pp_b gi gi_b gsg gsg_b
+ g_return g pcm_load pcm

* bias
xbias ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1  ; unit of the bias core, so gm tracks 1/R
xbias_off ib en_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; holds ib low in power-down
xtail tail ib vss vss sg13_hv_nmos w=16u l=2u ng=4  ; four units, 10 uA
xcm_tail cm_tail ib vss vss sg13_hv_nmos w=2u l=2u ng=1  ; half unit, 1.25 uA for the common-mode loop

* input pair
xin d1 g tail vss sg13_hv_nmos w=8u l=2u ng=2  ; 1.6 um per uA at 5 uA, L as the bias unit
xref d2 vcm tail vss sg13_hv_nmos w=8u l=2u ng=2  ; matches xin

* loads
xload1 d1 pcm_load vdda vdda sg13_hv_pmos w=4u l=2u ng=8  ; eight fingers of the reference, 5 uA
xload2 d2 pcm_load vdda vdda sg13_hv_pmos w=4u l=2u ng=8  ; matches xload1
xload_ref pcm pcm vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1  ; one load finger, 0.625 uA at balance
xload_off pcm en vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1  ; turns the loads off in power-down

* common-mode sense on the summing nodes
xsense_p vdda xp cm_tail vss sg13_hv_nmos w=4u l=4u ng=1  ; weak inversion for gm; area for offset
xsense_n vdda xn cm_tail vss sg13_hv_nmos w=4u l=4u ng=1  ; matches xsense_p
xsense_rp pcm vcm cm_tail vss sg13_hv_nmos w=4u l=4u ng=1  ; matches xsense_p
xsense_rn pcm vcm cm_tail vss sg13_hv_nmos w=4u l=4u ng=1  ; matches xsense_p

* offset capacitor, top plate on the gate
xcoff g plate cap_cmim w=25.8u l=25.8u  ; 1 pF; against the pair's small gate load it couples 0.97

* plate switches
xpf_n plate pf f vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; minimum charge into the plate
xpf_p plate pf_b f vdda sg13_hv_pmos w=0.6u l=0.45u ng=1  ; cancels the charge of xpf_n with the level shifters' edges
xpp_n plate pp pm vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; as xpf_n
xpp_p plate pp_b pm vdda sg13_hv_pmos w=0.6u l=0.45u ng=1  ; as xpf_p

* auto-zero
xaz_n d1 az g_return vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; small; its charge cancels between phases
xaz_p d1 az_b g_return vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; its charge is the same in phi2 and phi3

* output gate
xgi1_n d1 gi steer1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; 5 uA at a few mV drop
xgi1_p d1 gi_b steer1 vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; balances xgi1_n
xgi2_n d2 gi steer2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; matches xgi1_n
xgi2_p d2 gi_b steer2 vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; matches xgi1_p

* sign select
xs1p_n steer1 gsg xp vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; straight, as xgi1_n
xs1p_p steer1 gsg_b xp vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; straight, as xgi1_p
xs2n_n steer2 gsg xn vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; straight, as xgi1_n
xs2n_p steer2 gsg_b xn vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; straight, as xgi1_p
xs1n_n steer1 gsg_b xn vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; cross, as xgi1_n
xs1n_p steer1 gsg xn vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; cross, as xgi1_p
xs2p_n steer2 gsg_b xp vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; cross, as xgi1_n
xs2p_p steer2 gsg xp vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; cross, as xgi1_p

* drain parking
* d1 is parked only when neither the output gate nor the auto-zero loop holds it
xpark2_n d2 gi_b vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; only carries the parked 5 uA
xpark2_p d2 gi vcm vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; as xpark2_n
xpark1_n1 d1 gi_b park_n vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; series pair, as xpark2_n
xpark1_n2 park_n az_b vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; series pair, as xpark2_n
xpark1_p1 d1 gi park_p vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; series pair, as xpark2_p
xpark1_p2 park_p az vcm vdda sg13_hv_pmos w=1.2u l=0.45u ng=1  ; series pair, as xpark2_p
.ends gm_core
