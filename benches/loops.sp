loops: loop gains of the integrator, the hold stage, their cmfb and the gm auto-zero loop

* Each loop is opened at one point with a series voltage and a shunt current
* probe (Tian and Middlebrook), and every fixture sits in the phase whose
* loop it measures. Huge inductors and behavioural sources give floating
* nodes the dc level that the switches leave on them; they are open at the
* lowest frequency of the sweep, 10 Hz.

.include ../analog/integrator.sp
.include ../analog/hold.sp
.include ../analog/gm_core.sp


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

* integrator, integrating phase, hold pair tracking
xint vdda 0 ib_int en en_b vcm xp_int xn_int op_int on_int low high high low low high
+ offset_p_int gate_p_int offset_n_int gate_n_int cmfb_cap_int cmfb_gate_int integrator_core
xload_int_p op_int vcm vdda 0 high low low high hold_load
xload_int_n on_int vcm vdda 0 high low low high hold_load
cgm_int_p xp_int 0 0.2p
cgm_int_n xn_int 0 0.2p
vtian_p offset_p_int gate_p_int dc 0 ac 0
vtian_n offset_n_int gate_n_int dc 0 ac 0
itian_p 0 offset_p_int dc 0 ac 0
itian_n 0 offset_n_int dc 0 ac 0
vtian_cm cmfb_cap_int cmfb_gate_int dc 0 ac 0
itian_cm 0 cmfb_cap_int dc 0 ac 0
lgate_int_p gate_p_int op_int 1e15
lgate_int_n gate_n_int on_int 1e15
lsum_int_p xp_int vcm 1e15
lsum_int_n xn_int vcm 1e15
bcm_int cm_int 0 v=0.72+20*((v(op_int)+v(on_int))/2-v(vcm))
lcm_int cm_int cmfb_gate_int 1e15

* integrator open loop with the same load, for its dc gain
xopen vdda 0 ib_open en en_b vcm xp_open xn_open op_open on_open low high high low low high
+ offset_p_open gate_p_open offset_n_open gate_n_open cmfb_open cmfb_open integrator_core
xload_open_p op_open vcm vdda 0 high low low high hold_load
xload_open_n on_open vcm vdda 0 high low low high hold_load
lopen_p gate_p_open op_open 1e15
lopen_n gate_n_open on_open 1e15
copen_p gate_p_open drive_p 1
copen_n gate_n_open drive_n 1
vdrive_p drive_p 0 dc 0 ac 0
vdrive_n drive_n 0 dc 0 ac 0
lsum_open_p xp_open vcm 1e15
lsum_open_n xn_open vcm 1e15
bcm_open cm_open 0 v=0.72+20*((v(op_open)+v(on_open))/2-v(vcm))
lcm_open cm_open cmfb_open 1e15

* hold stage: pair a in hold, pair b tracking, cmfb sense in its i23 state
xhold_core vdda 0 ib_hold en en_b vcm h_xp h_xn h_op h_on h_s hold_core
xhold_a vdda 0 vcm h_ip h_in h_op h_on h_xpa h_xna 0 vdda vdda 0 hold_pair
xhold_b vdda 0 vcm h_ip h_in h_op h_on h_xp h_xn vdda 0 0 vdda hold_pair
xhold_cm vdda 0 vcm h_op h_on h_s 0 vdda vdda 0 hold_sense
vhold_ip h_ip_source 0 1.5
vhold_in h_in_source 0 1.5
rhold_ip h_ip_source h_ip 1k
rhold_in h_in_source h_in 1k
* stators and sensor through the switches, and the gm plate
rhold_lp h_op h_lp 1k
rhold_ln h_on h_ln 1k
chold_lp h_lp 0 5p
chold_ln h_ln 0 5p
chold_gp h_op 0 0.2p
chold_gn h_on 0 0.2p
vinj_hold_p h_xpj h_xpa dc 0 ac 0
vinj_hold_n h_xnj h_xna dc 0 ac 0
vprobe_hold_p h_xpj h_xp dc 0
vprobe_hold_n h_xnj h_xn dc 0
iinj_hold_p 0 h_xpj dc 0 ac 0
iinj_hold_n 0 h_xnj dc 0 ac 0
lhold_p h_op h_xna 1e15
lhold_n h_on h_xpa 1e15
bhold_cm h_cm 0 v=(v(h_op)+v(h_on))/2
lhold_cm h_cm h_s 1e15

* hold stage again, common-mode loop opened at both outputs at once, so that
* the loop through the flip-around pair into the input common mode is in it
xhold_core_cm vdda 0 ib_hold_cm en en_b vcm k_xp k_xn k_core_op k_core_on k_s hold_core
xhold_a_cm vdda 0 vcm k_ip k_in k_op k_on k_xp k_xn 0 vdda vdda 0 hold_pair
xhold_b_cm vdda 0 vcm k_ip k_in k_op k_on k_xpb k_xnb vdda 0 0 vdda hold_pair
xhold_sense_cm vdda 0 vcm k_op k_on k_s 0 vdda vdda 0 hold_sense
rhold_ip_cm h_ip_source k_ip 1k
rhold_in_cm h_in_source k_in 1k
rhold_lp_cm k_op k_lp 1k
rhold_ln_cm k_on k_ln 1k
chold_lp_cm k_lp 0 5p
chold_ln_cm k_ln 0 5p
chold_gp_cm k_op 0 0.2p
chold_gn_cm k_on 0 0.2p
* pair b tracks: its ota-side plates go to vcm, not to the ota
rhold_xpb k_xpb 0 1e15
rhold_xnb k_xnb 0 1e15
vprobe_hold_cm_p k_oj_p k_op dc 0
vprobe_hold_cm_n k_oj_n k_on dc 0
vinj_hold_cm_p k_oj_p k_core_op dc 0 ac 0
vinj_hold_cm_n k_oj_n k_core_on dc 0 ac 0
iinj_hold_cm_p 0 k_oj_p dc 0 ac 0
iinj_hold_cm_n 0 k_oj_n dc 0 ac 0
lhold_k_p k_op k_xn 1e15
lhold_k_n k_on k_xp 1e15
bhold_k_cm k_cm 0 v=(v(k_op)+v(k_on))/2
lhold_k_cm k_cm k_s 1e15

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
.nodeset v(op_int)=1.5 v(on_int)=1.5 v(gate_p_int)=1.5 v(gate_n_int)=1.5 v(cmfb_gate_int)=0.72
.nodeset v(op_open)=1.5 v(on_open)=1.5 v(cmfb_open)=0.72
.nodeset v(h_op)=1.5 v(h_on)=1.5 v(h_xp)=1.5 v(h_xn)=1.5 v(h_xpa)=1.5 v(h_xna)=1.5 v(h_s)=1.5
.nodeset v(k_op)=1.5 v(k_on)=1.5 v(k_xp)=1.5 v(k_xn)=1.5 v(k_s)=1.5
.nodeset v(xhold_core.d1)=0.75 v(xhold_core.d2)=0.75 v(xhold_core_cm.d1)=0.75 v(xhold_core_cm.d2)=0.75
.nodeset v(g_gate)=1.5 v(c_gate)=1.5 v(c_xp)=1.5 v(c_xn)=1.5 v(c_op)=1.5 v(c_on)=1.5 v(c_cmfb)=0.72

.control
set num_threads=1
op
let dc_error = abs(v(h_xp) - v(h_on)) + abs(v(h_xn) - v(h_op)) + abs(v(h_s) - (v(h_op) + v(h_on))/2)
if dc_error > 1e-4
  echo "error: the hold stage's operating point did not converge"
  quit 1
end
let gm_cm_error_mv = ((v(c_xp) + v(c_xn))/2 - v(vcm))*1e3
print gm_cm_error_mv

* the excitations are switched with alter rather than alterparam and reset,
* so each ac starts from the operating point above; at typical a fresh one
* needs gmin stepping and took over a minute
alter @vtian_p[acmag]=1
alter @vtian_n[acmag]=-1
alter @vdrive_p[acmag]=0.5
alter @vdrive_n[acmag]=-0.5
alter @vinj_hold_p[acmag]=0.5
alter @vinj_hold_n[acmag]=-0.5
alter @vinj_gm[acmag]=1
ac dec 20 10 1g
let vx_int = v(offset_p_int)
let vy_int = v(gate_p_int)
let a_open = v(op_open) - v(on_open)
let vx_hold = v(h_xpa) - v(h_xna)
let vy_hold = v(h_xp) - v(h_xn)
let vx_gm = v(g_gate_return)
let vy_gm = v(g_gate)
alter @vtian_p[acmag]=0
alter @vtian_n[acmag]=0
alter @vdrive_p[acmag]=0
alter @vdrive_n[acmag]=0
alter @vinj_hold_p[acmag]=0
alter @vinj_hold_n[acmag]=0
alter @vinj_gm[acmag]=0
alter @itian_p[acmag]=1
alter @itian_n[acmag]=-1
alter @iinj_hold_p[acmag]=0.5
alter @iinj_hold_n[acmag]=-0.5
alter @iinj_gm[acmag]=1
ac dec 20 10 1g
let iy_int = i(vtian_p)
let ix_hold = i(vinj_hold_p) - i(vinj_hold_n)
let iy_hold = i(vprobe_hold_p) - i(vprobe_hold_n)
let iy_gm = -i(vinj_gm)
alter @itian_p[acmag]=0
alter @itian_n[acmag]=0
alter @iinj_hold_p[acmag]=0
alter @iinj_hold_n[acmag]=0
alter @iinj_gm[acmag]=0
alter @vtian_cm[acmag]=1
alter @vinj_hold_cm_p[acmag]=1
alter @vinj_hold_cm_n[acmag]=1
alter @vinj_gmcm[acmag]=1
ac dec 20 10 1g
let vx_int_cm = v(cmfb_cap_int)
let vy_int_cm = v(cmfb_gate_int)
let vx_hold_cm = v(k_core_op) + v(k_core_on)
let vy_hold_cm = v(k_op) + v(k_on)
let vx_gm_cm = v(c_load)
let vy_gm_cm = v(c_load_gate)
alter @vtian_cm[acmag]=0
alter @vinj_hold_cm_p[acmag]=0
alter @vinj_hold_cm_n[acmag]=0
alter @vinj_gmcm[acmag]=0
alter @itian_cm[acmag]=1
alter @iinj_hold_cm_p[acmag]=1
alter @iinj_hold_cm_n[acmag]=1
alter @iinj_gmcm[acmag]=1
ac dec 20 10 1g
let iy_int_cm = i(vtian_cm)
let ix_hold_cm = i(vinj_hold_cm_p) + i(vinj_hold_cm_n)
let iy_hold_cm = i(vprobe_hold_cm_p) + i(vprobe_hold_cm_n)
let iy_gm_cm = -i(vinj_gmcm)

* integrator, differential and common mode
let tv = -ac1.vx_int/ac1.vy_int
let ti = (1 - ac2.iy_int)/ac2.iy_int
let t_int = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.vx_int_cm/ac3.vy_int_cm
let ti = (1 - ac4.iy_int_cm)/ac4.iy_int_cm
let t_int_cm = (tv*ti - 1)/(tv + ti + 2)
let a_open = ac1.a_open

* hold stage, differential and common mode
let tv = -ac1.vx_hold/ac1.vy_hold
let ti = ac2.ix_hold/ac2.iy_hold
let t_hold = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.vx_hold_cm/ac3.vy_hold_cm
let ti = ac4.ix_hold_cm/ac4.iy_hold_cm
let t_hold_cm = (tv*ti - 1)/(tv + ti + 2)

* gm auto-zero loop and gm common-mode loop
let tv = -ac1.vx_gm/ac1.vy_gm
let ti = (1 - ac2.iy_gm)/ac2.iy_gm
let t_gm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.vx_gm_cm/ac3.vy_gm_cm
let ti = (1 - ac4.iy_gm_cm)/ac4.iy_gm_cm
let t_gm_cm = (tv*ti - 1)/(tv + ti + 2)

let re_int = real(t_int)
let im_int = imag(t_int)
let re_int_cm = real(t_int_cm)
let im_int_cm = imag(t_int_cm)
let re_hold = real(t_hold)
let im_hold = imag(t_hold)
let re_hold_cm = real(t_hold_cm)
let im_hold_cm = imag(t_hold_cm)
let re_gm = real(t_gm)
let im_gm = imag(t_gm)
let re_gm_cm = real(t_gm_cm)
let im_gm_cm = imag(t_gm_cm)
let re_open = real(a_open)
let im_open = imag(a_open)
set wr_vecnames
set wr_singlescale
wrdata loops.dat re_int im_int re_int_cm im_int_cm re_hold im_hold re_hold_cm im_hold_cm re_gm im_gm re_gm_cm im_gm_cm re_open im_open
.endc
.end
