channel: the whole laucap channel converting the bench sensor from EN
.include ../analog/laucap_control.sp
.include ../analog/gm.sp
.include ../analog/laucap.sp

.param vcm_shift=0
* bench sensor: C1 = c_sensor (1 + dC/C), C2 = c_sensor (1 - dC/C), PM to substrate c_sub
.param c_sensor=1p
.param c_sub=2p
.param c_pad=0.3p
.param tb=1406.25n
.param tsample=1.25u
* the first step from EN is full scale; the next ones land mid-phi1, while
* S1, S2 and PM are all at F. The first step rides out the next stage's first
* charge at VALID, and each of the others lasts one sample longer than the
* slow corner needs for its last two pairs to settle. A sensor with a lower
* loop gain needs longer steps
.param first_samples=18
.param second_samples=10
.param third_samples=12
.csparam tstop={tb + (first_samples + second_samples + third_samples)*tsample + 103.75n}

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
bclk clk_src 0 v=v(vddl)/2*(1+tanh(14*sin(2*pi*25.6e6*time)))
rclk clk_src clk 50
* the sequencer's input bridge reads CLK only at time points, so a breakpoint
* 30 ps after every crossing lets it see each edge on time; a pulse clock does
* the same with four breakpoints a period at 40 % more run time
vclock_marks clock_marks 0 pwl(0 0 30p 0 19.56125n 1 39.0925n 0) r=30p
rclock_marks clock_marks 0 1k
vrst rst_src 0 pwl(0 0 100n 0 101n {vddl})
rrst rst_src rst_n 50
* EN rises 2 ns after a sample boundary, so it waits one whole sample
ven en_src 0 pwl(0 0 {tb + 2n} 0 {tb + 3n} {vddl})
ren en_src en 50
vtest_en test_en 0 0
vtest_sign test_sign 0 0
vtest_run test_run 0 0

* each value of dC/C has its own pair of capacitors, switched in mid-phi1
* while S1, S2 and PM all sit at F, because a behavioural ddt() capacitor in
* ngspice lost most of its charge
vdcc dcc 0 pwl(0 0.25 {tb + first_samples*tsample + 195n} 0.25 {tb + first_samples*tsample + 196n} 0.2
+ {tb + (first_samples + second_samples)*tsample + 195n} 0.2 {tb + (first_samples + second_samples)*tsample + 196n} -0.2
+ {tb + (first_samples + second_samples + third_samples)*tsample} -0.2)
vsel_full sel_full 0 pwl(0 1 {tb + first_samples*tsample + 195n} 1 {tb + first_samples*tsample + 196n} 0)
vsel_plus sel_plus 0 pwl(0 0 {tb + first_samples*tsample + 195n} 0 {tb + first_samples*tsample + 196n} 1
+ {tb + (first_samples + second_samples)*tsample + 195n} 1 {tb + (first_samples + second_samples)*tsample + 196n} 0)
vsel_minus sel_minus 0 pwl(0 0 {tb + (first_samples + second_samples)*tsample + 195n} 0
+ {tb + (first_samples + second_samples)*tsample + 196n} 1)
c1_plus s1 n1_plus {1.2 * c_sensor}
c2_plus s2 n2_plus {0.8 * c_sensor}
s1_plus n1_plus pm sel_plus 0 sensor_switch
s2_plus n2_plus pm sel_plus 0 sensor_switch
c1_minus s1 n1_minus {0.8 * c_sensor}
c2_minus s2 n2_minus {1.2 * c_sensor}
s1_minus n1_minus pm sel_minus 0 sensor_switch
s2_minus n2_minus pm sel_minus 0 sensor_switch
c1_full s1 n1_full {1.25 * c_sensor}
c2_full s2 n2_full {0.75 * c_sensor}
s1_full n1_full pm sel_full 0 sensor_switch
s2_full n2_full pm sel_full 0 sensor_switch
.model sensor_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
csub pm 0 {c_sub}
cpad_s1 s1 0 {c_pad}
cpad_s2 s2 0 {c_pad}
cpad_pm pm 0 {c_pad}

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
* the switch edges' femtocoulomb gate charges need no tighter step control than 0.1 pC
option chgtol=1e-13
* the solver's own wander of settled pairs, 0.25 mV at reltol 1e-4 and up to
* 49 uV at 5e-5 (sf and fs), leaves every step inside the 45 uV band at 3e-5
option reltol=3e-5
set wr_vecnames
set wr_singlescale
save v(vop) v(von) v(valid) v(x_chip.pl_pm) v(clk) v(vcm) v(refp) v(refn) v(dcc) v(en) i(vdda) i(vddl)
tran 10n $&tstop uic
rusage totaltime
if length(time) < 1000
  echo "error: transient did not run"
  quit 1
end
wrdata channel.dat v(vop) v(von) v(valid) v(x_chip.pl_pm) v(clk) v(vcm) v(refp) v(refn) v(dcc) v(en) i(vdda) i(vddl)
.endc
.end
