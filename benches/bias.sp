bias start-up after the enable edge and after a supply ramp

* enable edge, supply steady
vdd_edge vdda_edge 0 {vdd}
ven_edge en_drive 0 pwl(0 0 2u 0 2.001u {vdd})
ren_edge en_drive en_edge 50
venb_edge enb_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
renb_edge enb_drive enb_edge 50
x_edge vdda_edge 0 en_edge enb_edge gm_edge int_edge hold_edge bias
vsense_edge gm_edge gm_load_edge 0
xn_gm_edge gm_load_edge gm_load_edge 0 0 sg13_hv_nmos w=4u l=2u ng=1
xn_int_edge int_edge int_edge 0 0 sg13_hv_nmos w=8u l=2u ng=2
xn_hold_edge hold_edge hold_edge 0 0 sg13_hv_nmos w=8u l=2u ng=2

* supply ramp with enable tied high
vdd_ramp vdda_ramp 0 pwl(0 0 1u 0 2u {vdd})
x_ramp vdda_ramp 0 vdda_ramp 0 gm_ramp int_ramp hold_ramp bias
vsense_ramp gm_ramp gm_load_ramp 0
xn_gm_ramp gm_load_ramp gm_load_ramp 0 0 sg13_hv_nmos w=4u l=2u ng=1
xn_int_ramp int_ramp int_ramp 0 0 sg13_hv_nmos w=8u l=2u ng=2
xn_hold_ramp hold_ramp hold_ramp 0 0 sg13_hv_nmos w=8u l=2u ng=2

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(en_edge) v(vdda_ramp) i(vsense_edge) i(vsense_ramp)
tran 2n 20u
if length(time) < 100
  echo "error: transient did not run"
  quit 1
end
linearize v(en_edge) v(vdda_ramp) i(vsense_edge) i(vsense_ramp)
wrdata bias.dat v(en_edge) v(vdda_ramp) i(vsense_edge) i(vsense_ramp)
.endc
.end
