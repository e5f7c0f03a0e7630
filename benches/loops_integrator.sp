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

.option itl1=2000 itl6=2000
.nodeset v(op_int)=1.5 v(on_int)=1.5 v(gate_p_int)=1.5 v(gate_n_int)=1.5 v(cmfb_gate_int)=0.72
.nodeset v(op_open)=1.5 v(on_open)=1.5 v(cmfb_open)=0.72

.control
set num_threads=1
op
alter @vtian_p[acmag]=1
alter @vtian_n[acmag]=-1
alter @vdrive_p[acmag]=0.5
alter @vdrive_n[acmag]=-0.5
ac dec 20 10 1g
let vx_int = v(offset_p_int)
let vy_int = v(gate_p_int)
let a_open = v(op_open) - v(on_open)
alter @vtian_p[acmag]=0
alter @vtian_n[acmag]=0
alter @vdrive_p[acmag]=0
alter @vdrive_n[acmag]=0
alter @itian_p[acmag]=1
alter @itian_n[acmag]=-1
ac dec 20 10 1g
let iy_int = i(vtian_p)
alter @itian_p[acmag]=0
alter @itian_n[acmag]=0
alter @vtian_cm[acmag]=1
ac dec 20 10 1g
let vx_int_cm = v(cmfb_cap_int)
let vy_int_cm = v(cmfb_gate_int)
alter @vtian_cm[acmag]=0
alter @itian_cm[acmag]=1
ac dec 20 10 1g
let iy_int_cm = i(vtian_cm)

let tv = -ac1.vx_int/ac1.vy_int
let ti = (1 - ac2.iy_int)/ac2.iy_int
let t_int = (tv*ti - 1)/(tv + ti + 2)
let re_int = real(t_int)
let im_int = imag(t_int)
let tv = -ac3.vx_int_cm/ac3.vy_int_cm
let ti = (1 - ac4.iy_int_cm)/ac4.iy_int_cm
let t_int_cm = (tv*ti - 1)/(tv + ti + 2)
let re_int_cm = real(t_int_cm)
let im_int_cm = imag(t_int_cm)
let re_open = real(ac1.a_open)
let im_open = imag(ac1.a_open)
set wr_vecnames
set wr_singlescale
wrdata loops_integrator.dat re_int im_int re_int_cm im_int_cm re_open im_open
.endc
