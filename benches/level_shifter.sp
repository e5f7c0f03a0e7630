level_shifter: delay and skew of one shifter with the load of int_cds, VDDL at 1.08 V

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}
vddl vddl 0 1.08
* the widest switch gates in the channel hang on int_cds and int_cds_b
vmid mid 0 1.5

* input as the sequencer gives it: a 500 ps edge into a standard-cell buffer
vin in_logic 0 pulse(0 1.08 20n 500p 500p 49.5n 100n)
x_buf in in_logic vddl 0 sg13g2_buf_1
x_shift vddl vdda 0 in out out_b 0 0 level_shifter

* load of int_cds: the integrator and hold-stage switches, and wiring
xn_load mid out mid 0 sg13_hv_nmos w=11u l=0.45u ng=11
xp_load mid out_b mid vdda sg13_hv_pmos w=22u l=0.45u ng=11
x_wire out 0 cparasitic c=10f
x_wire_b out_b 0 cparasitic c=10f

.control
set num_threads=1
save v(in) v(out) v(out_b) v(half)
tran 20p 200n
meas tran in_rise when v(in)=0.54 rise=2
meas tran in_fall when v(in)=0.54 fall=2
meas tran out_rise when v(out)=v(half) rise=2
meas tran out_fall when v(out)=v(half) fall=2
meas tran out_b_fall when v(out_b)=v(half) fall=2
meas tran out_b_rise when v(out_b)=v(half) rise=2
if in_rise < 100n or in_fall < in_rise or out_rise < in_rise or out_b_fall < in_rise or out_fall < in_fall or out_b_rise < in_fall
  echo "error: an edge was not found"
  quit 1
end
let rise_on = out_rise - in_rise
let rise_off = out_b_fall - in_rise
let fall_on = out_fall - in_fall
let fall_off = out_b_rise - in_fall
compose edges values rise_on rise_off fall_on fall_off
let slowest = maximum(edges)
let fastest = minimum(edges)
let delay_ns = slowest * 1e9
let skew_ns = (slowest - fastest) * 1e9
print delay_ns skew_ns
.endc
.end
