.subckt level_shifter vddl vdda vss in out out_b force_low force_high

* latch
xn_set   lat_b in   vss  vss  sg13_hv_nmos w=6u   l=0.45u ng=2  ; pulls against the latch with only 1.08 V of gate at slow
xn_reset lat   vddl in   vss  sg13_hv_nmos w=6u   l=0.45u ng=2  ; source-driven by the input, so no inverter is needed on vddl
xp_set   lat   lat_b vdda vdda sg13_hv_pmos w=0.5u l=1u   ng=1  ; weak against the pull-downs
xp_reset lat_b lat   vdda vdda sg13_hv_pmos w=0.5u l=1u   ng=1

* power-down state while vddl is absent
* the input pull-downs are off without vddl, so these set the latch; a shifter
* ties the unused one to vss, which keeps both latch nodes equally loaded
xn_force_low  lat   force_low  vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xn_force_high lat_b force_high vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* output drivers
xp_out   out_b lat   vdda vdda sg13_hv_pmos w=2u   l=0.4u ng=1  ; a few switch gates a side
xn_out   out_b lat   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xp_outb  out   lat_b vdda vdda sg13_hv_pmos w=2u   l=0.4u ng=1
xn_outb  out   lat_b vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1

xc_lat   lat   vss cparasitic c=2f
xc_latb  lat_b vss cparasitic c=2f
.ends
