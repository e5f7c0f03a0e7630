powerdown: supply current with EN low and the clock running
.include ../analog/laucap_control.sp
.include ../analog/gm.sp
.include ../analog/laucap.sp

* vddl_delay holds VDDL at 0 V that long after VDDA, for the supply-order run
.param vddl_delay=0
.csparam vddl_delay={vddl_delay}

* supplies and references rise together in 50 ns and the run starts from zero
* (uic): the power-down state has an operating point that ngspice cannot find
* at the fast corner
vdda vdda 0 pwl(0 0 50n {vdd})
vddl vddl 0 pwl(0 0 {vddl_delay} 0 {vddl_delay + 50n} {vddl})
vrefp refp_src 0 pwl(0 0 50n 2.4)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 50n 0.6)
rrefn refn_src refn 50
vvcm vcm_src 0 pwl(0 0 50n 1.5)
rvcm vcm_src vcm 50
* a smooth clock with 1 ns edges: a pulse source would put four breakpoints
* in every period and triple the time points, and with EN low no phase
* depends on when an edge is seen
bclk clk_src 0 v=v(vddl)/2*(1+tanh(14*sin(2*pi*25.6e6*time)))
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vddl})
rrst rst_src rst_n 50
ven en 0 0
vtest_en test_en 0 0
vtest_sign test_sign 0 0
vtest_run test_run 0 0

* bench sensor at rest
c1 s1 pm 1p
c2 s2 pm 1p
csub pm 0 2p
cpad_s1 s1 0 0.3p
cpad_s2 s2 0 0.3p
cpad_pm pm 0 0.3p
c_next_p vop 0 1p
c_next_n von 0 1p

x_chip vdda 0 vddl refp refn vcm s1 s2 pm vop von clk rst_n en test_en test_sign test_run test_done valid laucap

.control
set num_threads=1
set xtrtol=7
save i(vdda)
let start = vddl_delay + 6u
let stop = vddl_delay + 10u
tran 10n $&stop uic
meas tran supply_current avg i(vdda) from=$&start to=$&stop
if supply_current > 0
  echo "error: VDDA sinks current in power-down"
  quit 1
end
let supply_current_ua = -supply_current * 1e6
print supply_current_ua

* before VDDL rises
if vddl_delay >= 8u
  meas tran early_current avg i(vdda) from=6u to=$&vddl_delay
  let early_current_ua = -early_current * 1e6
  print early_current_ua
end
.endc
.end
