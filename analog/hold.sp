.subckt hold_tg a b g g_b vdda vss wn=2u wp=4u
xswn a g b vss sg13_hv_nmos w={wn} l=0.45u ng=1  ; width from the instance, minimum l
xswp a g_b b vdda sg13_hv_pmos w={wp} l=0.4u ng=1  ; 2x the nmos width for similar on-resistance
.ends hold_tg

.subckt hold_core vdda vss ib en en_b vcm xp xn op on s

* bias
xnb ib ib vss vss sg13_hv_nmos w=2u l=2u ng=1  ; 5 uA reference diode, long l for mirror accuracy
xnp vbp ib vss vss sg13_hv_nmos w=2u l=2u ng=1  ; 5 uA into the pmos bias diode
xpb vbp vbp vdda vdda sg13_hv_pmos w=4u l=2u ng=1  ; pmos reference, unit for the pmos mirrors

* first stage
xpt tail vbp vdda vdda sg13_hv_pmos w=12.8u l=2u ng=4  ; 16 uA tail, 3.2x unit, sets the slew rate with cc
xm1 d1 xp tail tail sg13_hv_pmos w=12u l=1u ng=4  ; pmos because a low output common mode must not cut the pair off; wide and with its bulk on the tail, so the tail keeps its headroom at 3.0 V and 125 C
xm2 d2 xn tail tail sg13_hv_pmos w=12u l=1u ng=4  ; matched to xm1
xnla d1 ib vss vss sg13_hv_nmos w=4.8u l=2u ng=1  ; 12 uA: 8 uA from the pair plus 4 uA injected by the cmfb; set so that the output common mode lies within 8 mV of VCM at every crossing of the ranges
xnlb d2 ib vss vss sg13_hv_nmos w=4.8u l=2u ng=1  ; matched to xnla

* second stage
xd1 op d1 vss vss sg13_hv_nmos w=40u l=0.5u ng=4  ; 40 uA, gm about 0.64 mS keeps the 5 pF pole above 2x crossover
xd2 on d2 vss vss sg13_hv_nmos w=40u l=0.5u ng=4  ; matched to xd1
xs1 op vbp vdda vdda sg13_hv_pmos w=30.4u l=2u ng=8  ; 40 uA source, 7.6x unit
xs2 on vbp vdda vdda sg13_hv_pmos w=30.4u l=2u ng=8  ; matched to xs1

* miller compensation
xrz1 d1 z1 vss rppd w=1u l=11.5u  ; about 3 kohm, pushes the rhp zero into the lhp
xrz2 d2 z2 vss rppd w=1u l=11.5u  ; matched to xrz1
xcc1 z1 op cap_cmim w=25.8u l=25.8u  ; 1 pF, loop crossover near 6.7 MHz
xcc2 z2 on cap_cmim w=25.8u l=25.8u  ; matched to xcc1
xccp1 op vss cparasitic c=6f
xccp2 on vss cparasitic c=6f

* cmfb error amplifier
xnc ctail ib vss vss sg13_hv_nmos w=1.6u l=2u ng=1  ; 4 uA
xm5 cmp s ctail vss sg13_hv_nmos w=2u l=1u ng=1  ; 1 uA at balance, a quarter of the tail
xm6 cmr vcm ctail vss sg13_hv_nmos w=6u l=1u ng=3  ; 3x xm5, so the injection can rise to 4x its balance value
xm7 cmp cmp vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1  ; diode, 1:4 to xpca/xpcb, small so its pole stays above 50 MHz
xm8 cmr cmr vdda vdda sg13_hv_pmos w=1.5u l=1u ng=3  ; keeps xm6 drain balanced with xm5
xpca d1 cmp vdda vdda sg13_hv_pmos w=2u l=1u ng=1  ; 4 uA at balance, 16 uA at full swing beats xnla when the pair is cut off
xpcb d2 cmp vdda vdda sg13_hv_pmos w=2u l=1u ng=1  ; matched to xpca

* power down
xoff1 ib en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum, holds the nmos bias line low
xoff2 vbp en vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1  ; minimum, holds the pmos bias line high
xoff3 cmp en vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1  ; minimum
xoff4 cmr en vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1  ; minimum
xoff5 d1 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum, turns xd1 off
xoff6 d2 en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum, turns xd2 off
xoff7 xp en_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum, parks the input gates
xoff8 xn en_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum
xoff9 s en_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum, parks the cmfb sense node
xoff10 op en_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum, parks the outputs so the sense caps start empty
xoff11 on en_b vcm vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum

* wiring
xw1 op vss cparasitic c=20f
xw2 on vss cparasitic c=20f
xw3 xp vss cparasitic c=5f
xw4 xn vss cparasitic c=5f
xw5 d1 vss cparasitic c=5f
xw6 d2 vss cparasitic c=5f
.ends hold_core

.subckt hold_pair vdda vss vcm ip in op on xp xn t t_b h h_b

* input-side switches open a few ns after the top plates
xi1n td_b t vss vss sg13_hv_nmos w=0.5u l=1u ng=1  ; weak on purpose, delays the input-side switches
xi1p td_b t vdda vdda sg13_hv_pmos w=1u l=1u ng=1  ; weak on purpose
xi2n td td_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1  ; weak on purpose
xi2p td td_b vdda vdda sg13_hv_pmos w=1u l=1u ng=1  ; weak on purpose
xdl1 td_b vss cparasitic c=10f
xdl2 td vss cparasitic c=5f

* track ip/in against vcm
xtp ip bp td td_b vdda vss hold_tg wn=2u wp=4u  ; a few kohm, tracks 1 pF well within 43 slots
xtn in bn td td_b vdda vss hold_tg wn=2u wp=4u
xrp vcm tp t t_b vdda vss hold_tg wn=2u wp=4u  ; same as xtp
xrn vcm tn t t_b vdda vss hold_tg wn=2u wp=4u

* flip around the ota
xhp op bp h h_b vdda vss hold_tg wn=2u wp=4u  ; zero with 1 pF far above the loop crossover
xhn on bn h h_b vdda vss hold_tg wn=2u wp=4u
xfp xn tp h h_b vdda vss hold_tg wn=2u wp=4u  ; same as xhp
xfn xp tn h h_b vdda vss hold_tg wn=2u wp=4u

xcp tp bp cap_cmim w=25.8u l=25.8u  ; 1 pF, the load the integrator expects
xcn tn bn cap_cmim w=25.8u l=25.8u  ; matched to xcp
xbp bp vss cparasitic c=6f
xbn bn vss cparasitic c=6f
xwp tp vss cparasitic c=3f
xwn tn vss cparasitic c=3f
.ends hold_pair

.subckt hold_sense vdda vss vcm op on s r r_b c c_b

xsp s op cap_cmim w=16.3u l=16.3u  ; 400 fF, swamps the switch charge on the sense node
xsn s on cap_cmim w=16.3u l=16.3u  ; matched to xsp
xsbp op vss cparasitic c=2.4f
xsbn on vss cparasitic c=2.4f

* refresh in i1, share in i23
xr1 vcm rop r r_b vdda vss hold_tg wn=1u wp=2u  ; small, 200 fF settles in a few ns
xr2 vcm ron r r_b vdda vss hold_tg wn=1u wp=2u
xr3 vcm rsp r r_b vdda vss hold_tg wn=1u wp=2u
xr4 vcm rsn r r_b vdda vss hold_tg wn=1u wp=2u
xc1 op rop c c_b vdda vss hold_tg wn=1u wp=2u
xc2 on ron c c_b vdda vss hold_tg wn=1u wp=2u
xc3 s rsp c c_b vdda vss hold_tg wn=0.5u wp=1u  ; half size, less charge on the sense node
xc4 s rsn c c_b vdda vss hold_tg wn=0.5u wp=1u

* dummy on the sense node, takes back the charge of xc3 and xc4
xcd s s c_b c vdda vss hold_tg wn=0.5u wp=1u  ; half the channel area of xc3 plus xc4
xcrp rsp rop cap_cmim w=11.5u l=11.5u  ; 200 fF, takes a third of the sense error out every sample
xcrn rsn ron cap_cmim w=11.5u l=11.5u  ; matched to xcrp
xcrbp rop vss cparasitic c=1f
xcrbn ron vss cparasitic c=1f
xws s vss cparasitic c=5f
.ends hold_sense

.subckt hold vdda vss ib en en_b vcm ip in op on sa sa_b ha ha_b sb sb_b hb hb_b i1 i1_b i23 i23_b
xcore vdda vss ib en en_b vcm xp xn op on s hold_core
xa vdda vss vcm ip in op on xp xn sa sa_b ha ha_b hold_pair
xb vdda vss vcm ip in op on xp xn sb sb_b hb hb_b hold_pair
xcm vdda vss vcm op on s i1 i1_b i23 i23_b hold_sense
.ends hold
