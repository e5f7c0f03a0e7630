.subckt bias vdda vss en en_b ib_gm ib_int ib_hold

* constant-gm core
xn_unit  nb   nb   vss  vss  sg13_hv_nmos w=4u  l=2u ng=1  ; unit device, copied by the gm input pair
xn_wide  pd   nb   ns   vss  sg13_hv_nmos w=16u l=2u ng=4  ; four units
xr_core  ns   vss  vss  rppd w=0.5u l=70u b=0           ; 2.5 uA a unit at typ; gm of a unit follows 1/R
xp_core  nb   pd   vdda vdda sg13_hv_pmos w=4u  l=2u ng=1
xp_diode pd   pd   vdda vdda sg13_hv_pmos w=4u  l=2u ng=1

* start-up, idle once the mirror charges sense
xp_sense sense pd   vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1  ; core current holds sense at vdda
xn_clear sense en_b vss  vss  sg13_hv_nmos w=0.5u l=1u ng=1
xc_sense sense vss  cap_cmim w=6u l=6u                       ; keeps sense low through a supply ramp
xp_inv   kick  sense vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1
xn_inv   kick  sense vss  vss  sg13_hv_nmos w=0.5u l=1u ng=1
xn_kick  pd    kick  tap  vss  sg13_hv_nmos w=1u   l=1u ng=1
xn_kicken tap  en    vss  vss  sg13_hv_nmos w=1u   l=1u ng=1

* power-down
xp_off   pd   en   vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xn_off   nb   en_b vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1

* outputs
xp_gm    ib_gm   pd vdda vdda sg13_hv_pmos w=4u l=2u ng=1    ; 2.5 uA
xp_int1  ib_int  pd vdda vdda sg13_hv_pmos w=4u l=2u ng=1    ; 5 uA in two units
xp_int2  ib_int  pd vdda vdda sg13_hv_pmos w=4u l=2u ng=1
xp_hold1 ib_hold pd vdda vdda sg13_hv_pmos w=4u l=2u ng=1    ; 5 uA in two units
xp_hold2 ib_hold pd vdda vdda sg13_hv_pmos w=4u l=2u ng=1

xc_sb   sense vss cparasitic c=8f
xc_pd   pd    vss cparasitic c=40f
xc_nb   nb    vss cparasitic c=20f
.ends
