gm_offset: residual input offset of the auto-zeroed gm stage with its switches
.include ../analog/laucap_control.sp
.include ../analog/gm.sp

.include gm_offset_phases.sp

.param tsample=1.25u
.param cpm=4.6p
.param cinj=46f
.param vstep=0.1
* a common-mode current into both summing nodes, zero in sign-off; a recorded
* run sets it to show the gm stage's common-mode loop holding them near vcm
.param cm_current=0
* the step is read in the last two samples
.param tdrive={tfirst + (samples - 2)*tsample}

* supplies and references rise together in 50 ns and the run starts from zero
* (uic): the power-down state has an operating point that ngspice cannot find
* at the fast corner
vdda vdda 0 pwl(0 0 50n {vdd})
vddl vddl 0 pwl(0 0 50n {vddl})
vvcm vcm_src 0 pwl(0 0 50n 1.5)
rvcm vcm_src vcm 50
vrefp refp_src 0 pwl(0 0 50n 2.4)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 50n 0.6)
rrefn refn_src refn 50

* the hold stage's place: F at the reference midpoint through a driver's impedance
vhold hold_src 0 pwl(0 0 50n 1.5)
rhold_p hold_src vop 200
rhold_n hold_src von 200

* the phase drivers of this bench's switches, fed from the sequencer's phases
x_vddl_detector vdda 0 vddl vddl_off vddl_detector
x_drive_az vdda 0 vddl l_az az az_b vddl_off 0 phase_driver
x_drive_pm_f vdda 0 vddl l_pm_f pm_f pm_f_b 0 vddl_off phase_driver
x_drive_st_f vdda 0 vddl l_st_f st_f st_f_b 0 vddl_off phase_driver
x_drive_st_even vdda 0 vddl l_st_even st_even st_even_b vddl_off 0 phase_driver
x_drive_st_odd vdda 0 vddl l_st_odd st_odd st_odd_b vddl_off 0 phase_driver
x_drive_pl_f vdda 0 vddl l_pl_f pl_f pl_f_b vddl_off 0 phase_driver
x_drive_pl_pm vdda 0 vddl l_pl_pm pl_pm pl_pm_b vddl_off 0 phase_driver
x_drive_gm_int vdda 0 vddl l_gm_int gm_int gm_int_b vddl_off 0 phase_driver
x_drive_gm_sign vdda 0 vddl l_gm_sign gm_sign gm_sign_b vddl_off 0 phase_driver
x_drive_int_cds vdda 0 vddl l_int_cds int_cds int_cds_b vddl_off 0 phase_driver
x_drive_int_run vdda 0 vddl l_int_run int_run int_run_b vddl_off 0 phase_driver
x_drive_int_rst vdda 0 vddl l_int_rst int_rst int_rst_b vddl_off 0 phase_driver
x_drive_hold_a vdda 0 vddl l_hold_a hold_a hold_a_b vddl_off 0 phase_driver
x_drive_hold_b vdda 0 vddl l_hold_b hold_b hold_b_b vddl_off 0 phase_driver
x_drive_enable vdda 0 vddl l_enable enable enable_b vddl_off 0 phase_driver
x_bias vdda 0 enable enable_b ib_gm ib_int ib_hold bias
x_gm vdda 0 ib_gm enable enable_b vcm f pm sum_p sum_n az az_b pl_f pl_f_b pl_pm pl_pm_b gm_int gm_int_b gm_sign gm_sign_b gm
x_int vdda 0 ib_int enable enable_b vcm sum_p sum_n int_p int_n int_cds int_cds_b int_run int_run_b int_rst int_rst_b integrator
x_bridge vdda 0 refp refn vop von f pm s1 s2 st_f st_f_b pm_f pm_f_b st_even st_even_b st_odd st_odd_b hold_a hold_a_b hold_b hold_b_b bridge
xn_hold_load ib_hold ib_hold 0 0 sg13_hv_nmos w=8u l=2u ng=2

* pm load, stator pads, and the calibration step
c_pm pm 0 {cpm}
cpad_s1 s1 0 0.3p
cpad_s2 s2 0 0.3p
* steps up just after phi2 opens and back in phi1, while pm sits at F
vinj inj 0 pulse(0 {vstep} {tdrive + 420n} 2n 2n 930n {tsample})
c_inj inj pm {cinj}
* label: the pm step that the injection makes, for the measurement only
bstep step 0 v={cinj/(cinj + cpm)}*v(inj)
i_cm_p vdda sum_p {cm_current}
i_cm_n vdda sum_n {cm_current}
c_hold_p int_p 0 1p
c_hold_n int_n 0 1p

.control
set num_threads=1
* a 3 pC charge floor keeps the drivers' edges cheap, and steps of at most
* 3 ns keep the offset within a few microvolts of a reltol 1e-5 run at
* typical; at slow and fast the floor leaves it up to 0.015 mV off (notes,
* gm offset step control)
option chgtol=3e-12
set wr_vecnames
set wr_singlescale
save v(int_p) v(int_n) v(pl_pm) v(step) v(sum_p) v(sum_n) v(vcm) v(hold_b)
tran 10n $&tstop 0 3n uic
if length(time) < 1000
  echo "error: transient did not run"
  quit 1
end
wrdata gm_offset.dat v(int_p) v(int_n) v(pl_pm) v(step) v(sum_p) v(sum_n) v(vcm) v(hold_b)
.endc
.end
