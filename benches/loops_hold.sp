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

.option itl1=2000 itl6=2000
.nodeset v(h_op)=1.5 v(h_on)=1.5 v(h_xp)=1.5 v(h_xn)=1.5 v(h_xpa)=1.5 v(h_xna)=1.5 v(h_s)=1.5
.nodeset v(k_op)=1.5 v(k_on)=1.5 v(k_xp)=1.5 v(k_xn)=1.5 v(k_s)=1.5
.nodeset v(xhold_core.d1)=0.75 v(xhold_core.d2)=0.75 v(xhold_core_cm.d1)=0.75 v(xhold_core_cm.d2)=0.75

.control
set num_threads=1
op
let dc_error = abs(v(h_xp) - v(h_on)) + abs(v(h_xn) - v(h_op)) + abs(v(h_s) - (v(h_op) + v(h_on))/2)
if dc_error > 1e-4
  echo "error: the hold stage's operating point did not converge"
  quit 1
end
alter @vinj_hold_p[acmag]=0.5
alter @vinj_hold_n[acmag]=-0.5
ac dec 20 10 1g
let vx_hold = v(h_xpa) - v(h_xna)
let vy_hold = v(h_xp) - v(h_xn)
alter @vinj_hold_p[acmag]=0
alter @vinj_hold_n[acmag]=0
alter @iinj_hold_p[acmag]=0.5
alter @iinj_hold_n[acmag]=-0.5
ac dec 20 10 1g
let ix_hold = i(vinj_hold_p) - i(vinj_hold_n)
let iy_hold = i(vprobe_hold_p) - i(vprobe_hold_n)
alter @iinj_hold_p[acmag]=0
alter @iinj_hold_n[acmag]=0
alter @vinj_hold_cm_p[acmag]=1
alter @vinj_hold_cm_n[acmag]=1
ac dec 20 10 1g
let vx_hold_cm = v(k_core_op) + v(k_core_on)
let vy_hold_cm = v(k_op) + v(k_on)
alter @vinj_hold_cm_p[acmag]=0
alter @vinj_hold_cm_n[acmag]=0
alter @iinj_hold_cm_p[acmag]=1
alter @iinj_hold_cm_n[acmag]=1
ac dec 20 10 1g
let ix_hold_cm = i(vinj_hold_cm_p) + i(vinj_hold_cm_n)
let iy_hold_cm = i(vprobe_hold_cm_p) + i(vprobe_hold_cm_n)

let tv = -ac1.vx_hold/ac1.vy_hold
let ti = ac2.ix_hold/ac2.iy_hold
let t_hold = (tv*ti - 1)/(tv + ti + 2)
let re_hold = real(t_hold)
let im_hold = imag(t_hold)
let tv = -ac3.vx_hold_cm/ac3.vy_hold_cm
let ti = ac4.ix_hold_cm/ac4.iy_hold_cm
let t_hold_cm = (tv*ti - 1)/(tv + ti + 2)
let re_hold_cm = real(t_hold_cm)
let im_hold_cm = imag(t_hold_cm)
set wr_vecnames
set wr_singlescale
wrdata loops_hold.dat re_hold im_hold re_hold_cm im_hold_cm
.endc
