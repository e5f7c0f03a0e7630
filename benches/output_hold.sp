output hold: the channel from EN at full scale, for the held output around its read instant
.include ../analog/laucap_control.sp
.include ../analog/gm.sp
.include ../analog/laucap.sp

.param vcm_shift=0
.param tb=1406.25n
.param tsample=1.25u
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

* bench sensor at dC/C = 0.25, where the outputs swing farthest
vdcc dcc 0 0.25
c1 s1 pm 1.25p
c2 s2 pm 0.75p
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
* the switch edges' femtocoulomb gate charges need no tighter step control than 0.1 pC
option chgtol=1e-13
* the held output is followed to within 45 uV; the solver's wander from
* sample to sample does not enter a quiet time within one sample
option reltol=5e-5
set wr_vecnames
set wr_singlescale
save v(vop) v(von) v(valid) v(x_chip.pl_pm) v(clk) v(refp) v(refn) v(dcc) v(en)
tran 10n 12.7u uic
rusage totaltime
if length(time) < 1000
  echo "error: transient did not run"
  quit 1
end
wrdata output_hold.dat v(vop) v(von) v(valid) v(x_chip.pl_pm) v(clk) v(refp) v(refn) v(dcc) v(en)
.endc
.end
