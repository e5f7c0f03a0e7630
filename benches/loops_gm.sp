* gm stage in auto-zero (phi1), loop opened between the az switch and the gate
xgm_az vdda 0 ib_gm en en_b vcm g_f g_pm vcm vcm vdda 0 vdda 0 0 vdda 0 vdda 0 vdda
+ g_gate_return g_gate g_load g_load gm_core
rgm_f f_source g_f 1k
vgm_f f_source 0 1.5
cgm_pm g_pm 0 4.6p
rgm_pm g_pm g_f 1T
vinj_gm g_gate g_gate_return dc 0 ac 0
iinj_gm 0 g_gate_return dc 0 ac 0

* gm stage in phi3 into the integrator, common-mode loop opened at the load gates
xgm_cm vdda 0 ib_gmcm en en_b vcm c_f c_pm c_xp c_xn 0 vdda 0 vdda vdda 0 vdda 0 vdda 0
+ c_gate c_gate c_load_gate c_load gm_core
rgmcm_f f_source c_f 1k
cgmcm_pm c_pm 0 4.6p
rgmcm_pm c_pm c_f 1T
rgmcm_gate c_gate vcm 1T
vinj_gmcm c_load_gate c_load dc 0 ac 0
iinj_gmcm 0 c_load dc 0 ac 0
xcint vdda 0 ib_cint en en_b vcm c_xp c_xn c_op c_on low high high low low high
+ c_gate_p c_gate_p c_gate_n c_gate_n c_cmfb c_cmfb integrator_core
xload_cint_p c_op vcm vdda 0 high low low high hold_load
xload_cint_n c_on vcm vdda 0 high low low high hold_load
bcm_cint c_cm 0 v=0.72+20*((v(c_op)+v(c_on))/2-v(vcm))
lcm_cint c_cm c_cmfb 1e15
lgate_cint_p c_gate_p c_op 1e15
lgate_cint_n c_gate_n c_on 1e15
* ties the summing nodes together at dc only, leaving their common mode to the gm loop
lsum_cint c_xp c_xn 1e15

.option itl1=2000 itl6=2000
.nodeset v(g_gate)=1.5 v(c_gate)=1.5 v(c_xp)=1.5 v(c_xn)=1.5 v(c_op)=1.5 v(c_on)=1.5 v(c_cmfb)=0.72

.control
set num_threads=1
op
let gm_cm_error_mv = ((v(c_xp) + v(c_xn))/2 - v(vcm))*1e3
print gm_cm_error_mv
alter @vinj_gm[acmag]=1
ac dec 20 10 1g
let vx_gm = v(g_gate_return)
let vy_gm = v(g_gate)
alter @vinj_gm[acmag]=0
alter @iinj_gm[acmag]=1
ac dec 20 10 1g
let iy_gm = -i(vinj_gm)
alter @iinj_gm[acmag]=0
alter @vinj_gmcm[acmag]=1
ac dec 20 10 1g
let vx_gm_cm = v(c_load)
let vy_gm_cm = v(c_load_gate)
alter @vinj_gmcm[acmag]=0
alter @iinj_gmcm[acmag]=1
ac dec 20 10 1g
let iy_gm_cm = -i(vinj_gmcm)

let tv = -ac1.vx_gm/ac1.vy_gm
let ti = (1 - ac2.iy_gm)/ac2.iy_gm
let t_gm = (tv*ti - 1)/(tv + ti + 2)
let re_gm = real(t_gm)
let im_gm = imag(t_gm)
let tv = -ac3.vx_gm_cm/ac3.vy_gm_cm
let ti = (1 - ac4.iy_gm_cm)/ac4.iy_gm_cm
let t_gm_cm = (tv*ti - 1)/(tv + ti + 2)
let re_gm_cm = real(t_gm_cm)
let im_gm_cm = imag(t_gm_cm)
set wr_vecnames
set wr_singlescale
wrdata loops_gm.dat re_gm im_gm re_gm_cm im_gm_cm
.endc
