gm_core: transconductance of the gm core into each summing node while it integrates
.include ../analog/bias.sp

.param vstep=5m

* supplies rise in 50 ns and the run starts from zero (uic), so the bias
* starts as it does in the channel
vdda vdda 0 pwl(0 0 50n {vdd})
vvcm vcm 0 pwl(0 0 50n 1.5)
ven en 0 pwl(0 0 50n {vdd})
ven_b en_b 0 0

x_bias vdda 0 en en_b ib_gm ib_int ib_hold bias
xn_int ib_int ib_int 0 0 sg13_hv_nmos w=8u l=2u ng=2
xn_hold ib_hold ib_hold 0 0 sg13_hv_nmos w=8u l=2u ng=2

* phi3 with the straight sign: output gates on, plate on pm, auto-zero open
vgate g 0 pwl(0 0 50n 1.5 3u 1.5 3.01u {1.5-vstep} 4u {1.5-vstep} 4.01u {1.5+vstep})
vsum_p xp vcm 0
vsum_n xn vcm 0
xdut vdda 0 ib_gm en en_b vcm vcm vcm xp xn 0 vdda 0 vdda vdda 0 vdda 0 vdda 0
+ g g load load gm_core

.control
save v(g) i(vsum_p) i(vsum_n)
tran 2n 5u uic
meas tran g_low avg v(g) from=3.5u to=4u
meas tran g_high avg v(g) from=4.5u to=5u
meas tran ip_low avg i(vsum_p) from=3.5u to=4u
meas tran ip_high avg i(vsum_p) from=4.5u to=5u
meas tran in_low avg i(vsum_n) from=3.5u to=4u
meas tran in_high avg i(vsum_n) from=4.5u to=5u
let gm_us = abs(ip_high - ip_low)/(g_high - g_low)*1e6
print gm_us
let gm_us = abs(in_high - in_low)/(g_high - g_low)*1e6
print gm_us
.endc
.end
