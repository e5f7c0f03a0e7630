open_sensor: the sensor opened and restored, then EN toggled
.include ../analog/laucap_control.sp
.include ../analog/gm.sp
.include ../analog/laucap.sp

.param vcm_shift=0
.param tb=1406.25n
.param tsample=1.25u
* the sensor opens mid-phi1 once settled and stays open for 24 samples; EN
* then falls for two samples, the sensor comes back while EN is low, and EN
* rises again 2 ns after a sample boundary
.param topen={tb + 13*tsample + 195n}
.param tenlow={tb + 37*tsample + 2n}
.param trestore={tb + 38*tsample + 195n}
.param tenhigh={tb + 39*tsample + 2n}
.param tstop={tb + 57*tsample + 100n}

* supplies and references rise together in 50 ns and the run starts from zero
* (uic): the power-down state has an operating point that ngspice cannot find
* at the fast corner
vdda vdda 0 pwl(0 0 50n {vdd})
vddl vddl 0 pwl(0 0 50n {vddl})
vrefp refp_src 0 pwl(0 0 50n 2.4)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 50n 0.6)
rrefn refn_src refn 50
vvcm vcm_src 0 pwl(0 0 50n {1.5 + vcm_shift})
rvcm vcm_src vcm 50

* clock and pins through 50 ohm, 1 ns edges
* a smooth clock with 1 ns edges: a pulse source would put four breakpoints
* in every period and triple the time points
bclk clk_src 0 v=v(vddl)/2*(1+tanh(14*sin(2*pi*25.6e6*time)))
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vddl})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 {tb + 2n} 0 {tb + 3n} {vddl} {tenlow} {vddl} {tenlow + 1n} 0 {tenhigh} 0 {tenhigh + 1n} {vddl})
ren en_src en 50
vtest_en test_en 0 0
vtest_sign test_sign 0 0
vtest_run test_run 0 0

* bench sensor at dC/C = 0.2, on PM through switches that open to remove it
vdcc dcc 0 0.2
vsel sel 0 pwl(0 1 {topen} 1 {topen + 1n} 0 {trestore} 0 {trestore + 1n} 1)
c1 s1 n1 1.2p
c2 s2 n2 0.8p
s1 n1 pm sel 0 sensor_switch
s2 n2 pm sel 0 sensor_switch
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
csub pm 0 2p
cpad_s1 s1 0 0.3p
cpad_s2 s2 0 0.3p
cpad_pm pm 0 0.3p

* next stage: 1 pF a side sampled in phi3
s_next_p vop next_p valid 0 sample_switch
s_next_n von next_n valid 0 sample_switch
c_next_p next_p 0 1p
c_next_n next_n 0 1p
.model sample_switch sw vt={vddl/2} vh=0.05 ron=500 roff=1e12

x_chip vdda 0 vddl refp refn vcm s1 s2 pm vop von clk rst_n en test_en test_sign test_run test_done valid laucap

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE parts are present, which near doubles
* the time points at every switch edge; the clocked logic needs no tighter
set xtrtol=7
set wr_vecnames
set wr_singlescale
save v(vop) v(von) v(valid) v(x_chip.pl_pm) v(clk) v(refp) v(refn) v(dcc) v(sel) v(en) i(vdda) i(vddl)
tran 10n 72.76u uic
rusage totaltime
if length(time) < 1000
  echo "error: transient did not run"
  quit 1
end
wrdata open_sensor.dat v(vop) v(von) v(valid) v(x_chip.pl_pm) v(clk) v(refp) v(refn) v(dcc) v(sel) v(en) i(vdda) i(vddl)
.endc
.end
