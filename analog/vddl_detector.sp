.subckt vddl_detector vdda vss vddl off

* sense
xn_sense  low  vddl vss  vss  sg13_hv_nmos w=2u   l=1u ng=1

* release when vddl falls
* the long stack keeps the current with vddl valid to tens of nA at the fast
* corner, and still pulls low up within a few us once vddl is gone
xp_drop1  drop1 drop1 vdda  vdda sg13_hv_pmos w=0.3u l=12u ng=1
xp_drop2  drop2 drop2 drop1 drop1 sg13_hv_pmos w=0.3u l=12u ng=1
xp_release low  vddl  drop2 drop2 sg13_hv_pmos w=0.3u l=12u ng=1

* keeper
xp_keep   low  keep vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1

* follows vdda up while vddl is still at zero
xc_rise   vdda low  cap_cmim w=5u l=5u

* buffers
xp_inv    keep low  vdda vdda sg13_hv_pmos w=1u   l=0.45u ng=1
xn_inv    keep low  vss  vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_drive  off  keep vdda vdda sg13_hv_pmos w=4u   l=0.4u ng=2
xn_drive  off  keep vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1

xc_low    low  vss cparasitic c=3f
xc_off    off  vss cparasitic c=30f
.ends
