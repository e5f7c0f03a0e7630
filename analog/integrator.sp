.subckt integrator vdda vss ib en en_b vcm xp xn op on i1 i1_b i23 i23_b rst rst_b
xcore vdda vss ib en en_b vcm xp xn op on i1 i1_b i23 i23_b rst rst_b
+ gate_p gate_p gate_n gate_n cmfb cmfb integrator_core
.ends integrator

* the core brings both sides of the ota input and of the cmfb gate out as pin
* pairs, so the loop-gain bench can cut the loops; integrator joins them
.subckt integrator_core vdda vss ib en en_b vcm xp xn op on i1 i1_b i23 i23_b rst rst_b
+ offset_p gate_p offset_n gate_n cmfb_cap cmfb_gate

* bias mirrors
* the pbias cascode takes its gate from pcas; ncas is fed from pbias, and using
* it there allows a state in which no bias current flows at all
xbias_diode ib ib vss vss sg13_hv_nmos w=5u l=2u ng=1 m=2              ; nmos unit 5u/2u, 2.5 uA each at ib = 5 uA
xbias_off ib en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1               ; minimum size, only holds the nmos mirrors off in power-down
xpbias_sink pbias_drain ib vss vss sg13_hv_nmos w=5u l=2u ng=1 m=2     ; 5 uA into the pmos diode
xpbias_cascode pbias pcas pbias_drain vss sg13_hv_nmos w=5u l=1u ng=1  ; holds the sink drain near 1.2 V, else the pmos mirrors run 7 % high
xpbias_diode pbias pbias vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=2     ; pmos unit 5u/2u, 2.5 uA each
xpbias_off pbias en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1           ; minimum size, only holds the pmos mirrors off in power-down

* cascode gate voltages
xpcas_sink pcas ib vss vss sg13_hv_nmos w=5u l=2u ng=1                 ; one unit, 2.5 uA
xpcas_diode pcas pcas vdda vdda sg13_hv_pmos w=1.5u l=4u ng=1          ; narrow diode leaves about 0.4 V across the top sources
xpcas_off pcas en vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1             ; minimum size pull-up
xncas_source ncas pbias vdda vdda sg13_hv_pmos w=5u l=2u ng=1          ; one unit, 2.5 uA
xncas_diode ncas ncas vss vss sg13_hv_nmos w=0.6u l=6u ng=1            ; narrow diode leaves about 0.4 V across the sinks
xncas_off ncas en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1             ; minimum size pull-down

* folded-cascode ota
xtail tail ib vss vss sg13_hv_nmos w=5u l=2u ng=1 m=8                  ; 20 uA tail
xinput_p fold_p gate_p tail vss sg13_hv_nmos w=40u l=1u ng=4           ; 10 uA, gm/id near 18 for gm about 0.19 mS
xinput_n fold_n gate_n tail vss sg13_hv_nmos w=40u l=1u ng=4           ; as xinput_p
xtop_p fold_p pbias vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=6          ; 15 uA: 10 uA input plus 5 uA output branch
xtop_n fold_n pbias vdda vdda sg13_hv_pmos w=5u l=2u ng=1 m=6          ; as xtop_p
xpcascode_p op pcas fold_p vdda sg13_hv_pmos w=10u l=1u ng=2           ; 5 uA, low source capacitance keeps the fold pole high
xpcascode_n on pcas fold_n vdda sg13_hv_pmos w=10u l=1u ng=2           ; as xpcascode_p
xncascode_p op ncas sink_p vss sg13_hv_nmos w=10u l=1u ng=2            ; 5 uA, gm/gds near 100 lifts the lower branch to about 250 Mohm
xncascode_n on ncas sink_n vss sg13_hv_nmos w=10u l=1u ng=2            ; as xncascode_p
xsink_p sink_p cmfb_gate vss vss sg13_hv_nmos w=5u l=2u ng=1 m=2       ; two units, so the cmfb gate rests near the ib diode voltage
xsink_n sink_n cmfb_gate vss vss sg13_hv_nmos w=5u l=2u ng=1 m=2       ; as xsink_p

* sc cmfb
xcmfb_hold_p cmfb_cap op cap_cmim w=11.5u l=11.5u                      ; 0.2 pF, large against the 0.03 pF sink gates
xcmfb_hold_n cmfb_cap on cap_cmim w=11.5u l=11.5u                      ; as xcmfb_hold_p
xcmfb_share_p share_gate_p share_out_p cap_cmim w=8.2u l=8.2u          ; 0.1 pF, error shrinks by a third per sample
xcmfb_share_n share_gate_n share_out_n cap_cmim w=8.2u l=8.2u          ; as xcmfb_share_p
xshare_ref_p share_out_p vcm i1 i1_b vdda vss integrator_switch        ; default switch, settles 0.1 pF in far less than a slot
xshare_ref_n share_out_n vcm i1 i1_b vdda vss integrator_switch        ; as xshare_ref_p
xshare_out_p share_out_p op i23 i23_b vdda vss integrator_switch       ; default switch, as xshare_ref_p
xshare_out_n share_out_n on i23 i23_b vdda vss integrator_switch       ; as xshare_out_p
xshare_bias_p share_gate_p ib i1 i1_b vdda vss integrator_switch wn=0.5u wp=1u ; small, its charge lands on the cmfb gate
xshare_bias_n share_gate_n ib i1 i1_b vdda vss integrator_switch wn=0.5u wp=1u ; as xshare_bias_p
xshare_gate_p share_gate_p cmfb_cap i23 i23_b vdda vss integrator_switch wn=0.5u wp=1u ; as xshare_bias_p
xshare_gate_n share_gate_n cmfb_cap i23 i23_b vdda vss integrator_switch wn=0.5u wp=1u ; as xshare_gate_p
xcmfb_preset cmfb_cap ib rst rst_b vdda vss integrator_switch          ; during rst the hold caps charge to vcm minus the ib diode voltage
xcmfb_off cmfb_cap en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1         ; minimum size pull-down

* integrating and offset capacitors
xcint_a_p xp cint_p cap_cmim w=38.7u l=38.7u                           ; two 2.25 pF units, 4.5 pF a side sets L near 1 at typical
xcint_b_p xp cint_p cap_cmim w=38.7u l=38.7u                           ; second 2.25 pF unit
xcint_a_n xn cint_n cap_cmim w=38.7u l=38.7u                           ; as xcint_a_p
xcint_b_n xn cint_n cap_cmim w=38.7u l=38.7u                           ; as xcint_a_p
xcoff_p xp offset_p cap_cmim w=36.5u l=36.5u                           ; 2 pF, 0.95 of the offset reaches the gate
xcoff_n xn offset_n cap_cmim w=36.5u l=36.5u                           ; as xcoff_p

* phase switches
xclamp_p xp vcm i1 i1_b vdda vss integrator_switch                     ; default switch, a few kohm against 2 pF settles in a slot
xclamp_n xn vcm i1 i1_b vdda vss integrator_switch                     ; as xclamp_p
xfollow_p offset_p op i1 i1_b vdda vss integrator_switch               ; default switch, inside the unity loop only in i1
xfollow_n offset_n on i1 i1_b vdda vss integrator_switch               ; as xfollow_p
xconnect_p connect_p op i23 i23_b vdda vss integrator_switch wn=2u wp=4u ; its resistance counts toward the null resistor below
xconnect_n connect_n on i23 i23_b vdda vss integrator_switch wn=2u wp=4u ; as xconnect_p

* while gm current flows the ota output trails the ramp by about i/gm; the
* series resistor moves the output ahead by i*r, so the value the hold stage
* takes at slot 64 matches the charge on cint
xnull_p null_p connect_p vss rppd w=0.5u l=9.5u                        ; 5 kohm, with both switches near (1 + cl/cint)/gm
xnull_n null_n connect_n vss rppd w=0.5u l=9.5u                        ; as xnull_p

* reset
* the second series switch keeps the reset short across cint free of the gm
* current, which otherwise leaves a few mV on cint at release
xconnect_run_p cint_p null_p rst_b rst vdda vss integrator_switch wn=2u wp=4u ; as xconnect_p, in series with it
xconnect_run_n cint_n null_n rst_b rst vdda vss integrator_switch wn=2u wp=4u ; as xconnect_run_p
xclamp_rst_p xp vcm rst rst_b vdda vss integrator_switch wn=2u wp=4u   ; carries the gm current during rst
xclamp_rst_n xn vcm rst rst_b vdda vss integrator_switch wn=2u wp=4u   ; as xclamp_rst_p
xclear_p cint_p xp rst rst_b vdda vss integrator_switch                ; default switch, carries no current
xclear_n cint_n xn rst rst_b vdda vss integrator_switch                ; as xclear_p
xrst_follow_p offset_p op rst rst_b vdda vss integrator_switch         ; default switch, keeps the ota inputs defined in rst
xrst_follow_n offset_n on rst rst_b vdda vss integrator_switch         ; as xrst_follow_p
xforce_p op vcm rst rst_b vdda vss integrator_switch wn=2u wp=4u       ; outvotes the 5 uA output branch within about 10 mV
xforce_n on vcm rst rst_b vdda vss integrator_switch wn=2u wp=4u       ; as xforce_p

* bottom plates and wiring
xbottom_cint_p cint_p vss cparasitic c=27f                             ; 0.6 % of 4.5 pF
xbottom_cint_n cint_n vss cparasitic c=27f                             ; as xbottom_cint_p
xbottom_coff_p offset_p vss cparasitic c=12f                           ; 0.6 % of 2 pF
xbottom_coff_n offset_n vss cparasitic c=12f                           ; as xbottom_coff_p
xbottom_hold_p op vss cparasitic c=1.2f                                ; 0.6 % of 0.2 pF
xbottom_hold_n on vss cparasitic c=1.2f                                ; as xbottom_hold_p
xbottom_share_p share_out_p vss cparasitic c=0.6f                      ; 0.6 % of 0.1 pF
xbottom_share_n share_out_n vss cparasitic c=0.6f                      ; as xbottom_share_p
xwire_xp xp vss cparasitic c=15f                                       ; summing node route to the gm stage
xwire_xn xn vss cparasitic c=15f                                       ; as xwire_xp
xwire_op op vss cparasitic c=20f                                       ; output route to the hold stage
xwire_on on vss cparasitic c=20f                                       ; as xwire_op
xwire_cint_p cint_p vss cparasitic c=10f                               ; route between cint and its switches
xwire_cint_n cint_n vss cparasitic c=10f                               ; as xwire_cint_p
xwire_cmfb cmfb_gate vss cparasitic c=5f                               ; short local route
.ends integrator_core

.subckt integrator_switch a b on on_b vdda vss wn=1u wp=2u
xn a on b vss sg13_hv_nmos w={wn} l=0.45u ng=1                         ; width from the instance
xp a on_b b vdda sg13_hv_pmos w={wp} l=0.45u ng=1                      ; twice the nmos width for similar on-resistance
.ends integrator_switch
