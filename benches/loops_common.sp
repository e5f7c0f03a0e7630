vdda vdda 0 {vdd}
vcm_source vcm_source 0 1.5
rcm vcm_source vcm 50

* the bias block feeds every fixture, two outputs unused
x_bias_one vdda 0 en en_b ib_gm ib_int ib_hold bias
x_bias_two vdda 0 en en_b ib_gmcm ib_cint ib_open bias
x_bias_three vdda 0 en en_b ib_spare ib_hold_cm ib_spare2 bias
xn_spare ib_spare ib_spare 0 0 sg13_hv_nmos w=4u l=2u ng=1
xn_spare2 ib_spare2 ib_spare2 0 0 sg13_hv_nmos w=8u l=2u ng=2
ven en 0 {vdd}
ven_b en_b 0 0
vlow low 0 0
vhigh high 0 {vdd}

* one hold-stage pair as the integrator's load: tracking, or cleared to vcm
.subckt hold_load out vcm vdda vss sample sample_b clear clear_b
xsample out sample plate vss sg13_hv_nmos w=2u l=0.45u ng=1
xsample_b out sample_b plate vdda sg13_hv_pmos w=4u l=0.4u ng=1
xclear plate clear vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
xclear_b plate clear_b vcm vdda sg13_hv_pmos w=4u l=0.4u ng=1
xcap plate vcm cap_cmim w=25.8u l=25.8u
xbottom vcm vss cparasitic c=6f
xwire out vss cparasitic c=30f
.ends hold_load
