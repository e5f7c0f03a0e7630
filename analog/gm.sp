* closes the auto-zero return onto the gate and the load gates onto the
* common-mode loop
.subckt gm vdda vss ib en en_b vcm f pm xp xn az az_b pf pf_b pp pp_b gi gi_b gsg gsg_b
xcore vdda vss ib en en_b vcm f pm xp xn az az_b pf pf_b pp pp_b gi gi_b gsg gsg_b
+ gate gate load_gate load_gate gm_core
.ends gm
