"""Parameters of the channel model from block runs at one corner, the model's
figures, and one transistor run of the whole channel at dC/C = 0.2 to hold
them against."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches.measure import MeasureError
from benches import noise
from benches.noise import controls, read_scalars, read_spectrum, run_deck
from model import parameters
from model.channel import Channel, ModelError, last_pair_step, nonlinearity_pct

VMID = 1.5
VREF = 0.9
C_SENSOR = 1e-12
CLOCK = 25.6e6
SLOT = 0.5 / CLOCK
T_INT = 20 * SLOT
T_SAMPLE = 64 * SLOT
FULL_SCALE = 0.225
POINT = 0.2
PROBE = 100e3
HOLD_RESISTANCE = 1e10

# channel run: EN is high before the first sample boundary, which starts two
# samples of reset, so the first three samples after EN carry no signal
EN_AT = 500e-9
FIRST_BOUNDARY = 1406.25e-9
QUIET_SAMPLES = 3
RESIDUE_MARGIN = 0.1
FEWEST_SAMPLES_AFTER_EN = 8
MOST_SAMPLES_AFTER_EN = 20
FEWEST_READINGS = 6
# the agreement row allows 1 %, 1.8 mV at dC/C = 0.2; a run whose last two pairs
# differ by more than 0.4 mV is read at the one farther from the model
SETTLED = 0.4e-3

# integrator and hold outputs are swept to twice the full-scale difference
SWING = np.round(np.linspace(-0.9, 0.9, 37), 6)
GATE_SPAN = 0.5
SERVO = 10
SERVO_LIMIT = 0.2


# common fixture parts

def header_lines(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def supplies():
    return ["vdda vdda 0 {vdd}", "ven en 0 {vdd}", "ven_b en_b 0 0", f"vvcm vcm 0 {VMID}",
            "x_bias vdda 0 en en_b ib_gm ib_int ib_hold bias", "x_wire_ib_gm ib_gm 0 cparasitic c=10f",
            "x_wire_ib_int ib_int 0 cparasitic c=10f", "x_wire_ib_hold ib_hold 0 cparasitic c=10f", ""]


def static(names, level):
    lines = []
    for name in names:
        lines.append(f"v{name} {name} 0 {{vdd*{level}}}")
        lines.append(f"v{name}_b {name}_b 0 {{vdd*{1 - level}}}")
    return lines


def unused(*names):
    """Bias outputs that no block of the deck takes, each into a diode of its block's mirror."""
    return [f"xn_{name} {name} {name} 0 0 sg13_hv_nmos w=8u l=2u ng=2" for name in names]


def control(body):
    return ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *body, ".endc", ".end", ""]


# gm stage with PM, as in the channel: bridge, test banks, bench sensor at dC/C = 0

def gm_deck(phase, header, netlist, gate_level=None):
    lines = header_lines(f"model gm {phase}: Gm stage, bridge and sensor in {phase} of an even sample",
                         header, netlist)
    lines += supplies() + unused("ib_int", "ib_hold")
    lines += ["* phase controls", *controls(phase), *static(["bank_f", "bank_a_p", "bank_a_n", "bank_b_p",
                                                               "bank_b_n", "test_mode"], 0), ""]

    lines += ["* summing nodes held at the integrator's virtual ground, the difference swept",
              f"vmid mid 0 {VMID}", "vdiff diff 0 dc 0 ac 0",
              "esum_p sum_p_drive mid diff 0 0.5", "esum_n sum_n_drive mid diff 0 -0.5",
              "vsum_p sum_p sum_p_drive dc 0", "vsum_n sum_n sum_n_drive dc 0",
              "hsense_p sense_p 0 vsum_p 1e6", "hsense_n sense_n 0 vsum_n 1e6",
              "x_wire_sum_p sum_p 0 cparasitic c=10f", "x_wire_sum_n sum_n 0 cparasitic c=10f",
              "x_gm vdda 0 ib_gm en en_b vcm f pm sum_p sum_n az az_b pl_f pl_f_b pl_pm pl_pm_b "
              "gm_int gm_int_b gm_sign gm_sign_b gate gate load_gate load_gate gm_core"]
    if gate_level is not None:
        lines += [f"vgate_level gate_level 0 {gate_level:.9g}",
                  f"rgate gate gate_level {HOLD_RESISTANCE:g} noisy=0"]
    lines += ["",
              "* bridge, test banks and sensor; F from a hold stage at Vo = 0",
              "vrefp refp_src 0 2.4", "rrefp refp_src refp 50", "vrefn refn_src 0 0.6", "rrefn refn_src refn 50",
              f"vvop vop 0 {VMID}", f"vvon von 0 {VMID}",
              "x_bridge vdda 0 refp refn vop von f pm s1 s2 st_f st_f_b pm_f pm_f_b st_even st_even_b "
              "st_odd st_odd_b hold_a hold_a_b hold_b hold_b_b bridge",
              "x_test vdda 0 vcm f refp refn pm bank_f bank_f_b bank_a_p bank_a_p_b bank_a_n bank_a_n_b "
              "bank_b_p bank_b_p_b bank_b_n bank_b_n_b test_mode test_mode_b testcap",
              f"c1 s1 pm {C_SENSOR:g}", f"c2 s2 pm {C_SENSOR:g}", "csub pm 0 2p",
              "cpad_s1 s1 0 0.3p", "cpad_s2 s2 0 0.3p", "cpad_pm pm 0 0.3p",
              "x_wire_pm pm 0 cparasitic c=20f",
              f"vpm_level pm_level 0 {VMID}", f"rpm pm pm_level {HOLD_RESISTANCE:g} noisy=0",
              "ipm 0 pm dc 0 ac 0"]

    if phase == "phi1":
        body = ["op", "print v(gate) v(ib_gm)"]
    elif phase == "phi2":
        body = ["op", "print v(ib_gm)", "alter @ipm[acmag] = 1", f"ac lin 1 {PROBE:g} {PROBE:g}",
                f"let c_pm = 1 / (2 * pi * {PROBE:g} * mag(v(pm)))", "print c_pm"]
    else:
        low, high = gate_level - GATE_SPAN, gate_level + GATE_SPAN
        body = ["op", "print v(ib_gm)",
                f"dc vgate_level {low:.9g} {high:.9g} 0.01",
                "let drawn = i(vsum_n) - i(vsum_p)", "let gate_step = v(gate)",
                "wrdata gm_gate.dat gate_step drawn",
                f"alter vgate_level dc = {gate_level:.9g}",
                "dc vdiff -0.1 0.1 0.01",
                "let delivered = i(vsum_p) - i(vsum_n)",
                "wrdata gm_output.dat delivered",
                "alter @ipm[acmag] = 1", f"ac lin 1 {PROBE:g} {PROBE:g}",
                f"let c_total = 1 / (2 * pi * {PROBE:g} * mag(v(pm)))",
                "let gate_coupling = mag(v(gate)) / mag(v(pm))",
                "print c_total gate_coupling",
                "alter @ipm[acmag] = 0", "alter @vdiff[acmag] = 1",
                "noise v(sense_p, sense_n) vdiff dec 10 10k 10meg", "setplot previous",
                "wrdata gm_noise.dat onoise_spectrum"]
    return "\n".join(lines + control(body))


# integrator in its integrating phase, with the Gm stage's outputs on its summing nodes

def integrator_dc_deck(header, netlist):
    lines = header_lines("model integrator dc: OTA transfer over the output swing", header, netlist)
    lines += supplies() + unused("ib_gm", "ib_hold")
    lines += static(["i1", "rst"], 0) + static(["i23"], 1)
    lines += ["",
              "* the OTA input follows the output error, so each step of the target is a settled point",
              "vtarget target 0 dc 0",
              f"bservo servo 0 v = {SERVO_LIMIT} * tanh({SERVO / SERVO_LIMIT:g} * ((v(op) - v(on)) - v(target)))",
              "bgate_p gate_p 0 v = v(vcm) + v(servo) / 2", "bgate_n gate_n 0 v = v(vcm) - v(servo) / 2",
              "* dc stand-in for the switched-capacitor cmfb",
              "bcmfb cmfb 0 v = 0.72 + 20 * ((v(op) + v(on)) / 2 - v(vcm))",
              f"vsum_p sum_p 0 {VMID}", f"vsum_n sum_n 0 {VMID}",
              "xint vdda 0 ib_int en en_b vcm sum_p sum_n op on i1 i1_b i23 i23_b rst rst_b "
              "gate_p gate_p gate_n gate_n cmfb cmfb integrator_core",
              "x_wire_int_p op 0 cparasitic c=15f", "x_wire_int_n on 0 cparasitic c=15f",
              f".nodeset v(op)={VMID} v(on)={VMID} v(servo)=0"]
    body = ["op", "print v(ib_int)",
            f"dc vtarget {SWING[0]:g} {SWING[-1]:g} {SWING[1] - SWING[0]:.6g}",
            "let output = v(op) - v(on)", "let input = v(gate_p) - v(gate_n)",
            "let common = (v(op) + v(on)) / 2 - v(vcm)",
            "wrdata integrator_dc.dat input output common"]
    return "\n".join(lines + control(body))


def integrator_ac_deck(header, netlist, gate_level):
    lines = header_lines("model integrator ac: capacitances at the summing nodes", header, netlist)
    lines += supplies() + unused("ib_hold")
    lines += static(["i1", "rst"], 0) + static(["i23"], 1)
    lines += ["", "* OTA outputs and inputs held, summing nodes driven",
              f"vout_p op 0 dc {VMID} ac 0", f"vout_n on 0 dc {VMID} ac 0",
              f"vgate_p gate_p 0 dc {VMID} ac 0", f"vgate_n gate_n 0 dc {VMID} ac 0",
              f"vsum_p sum_p 0 dc {VMID} ac 0", f"vsum_n sum_n 0 dc {VMID} ac 0",
              "vcmfb cmfb 0 0.72",
              "xint vdda 0 ib_int en en_b vcm sum_p sum_n op on i1 i1_b i23 i23_b rst rst_b "
              "gate_p gate_p gate_n gate_n cmfb cmfb integrator_core",
              "x_wire_sum_p sum_p 0 cparasitic c=10f", "x_wire_sum_n sum_n 0 cparasitic c=10f",
              "", "* Gm stage in phi3 on the summing nodes",
              *static(["az", "pf"], 0), *static(["pp", "gi", "gsg"], 1),
              f"vplate_level pm 0 {VMID}", f"vf f 0 {VMID}",
              f"vgm_gate_level gm_gate_level 0 {gate_level:.9g}",
              f"rgm_gate gm_gate gm_gate_level {HOLD_RESISTANCE:g}",
              "x_gm vdda 0 ib_gm en en_b vcm f pm sum_p sum_n az az_b pf pf_b pp pp_b gi gi_b gsg gsg_b "
              "gm_gate gm_gate load_gate load_gate gm_core"]
    body = ["op", "print v(ib_int) v(ib_gm)",
            "alter @vsum_p[acmag] = 0.5", "alter @vsum_n[acmag] = -0.5",
            f"ac lin 1 {PROBE:g} {PROBE:g}",
            f"let c_node = mag(i(vsum_p) - i(vsum_n)) / (2 * pi * {PROBE:g})",
            f"let c_int = mag(i(vout_p) - i(vout_n)) / (2 * pi * {PROBE:g})",
            f"let c_off = mag(i(vgate_p) - i(vgate_n)) / (2 * pi * {PROBE:g})",
            "print c_node c_int c_off",
            "alter @vsum_p[acmag] = 0", "alter @vsum_n[acmag] = 0",
            "alter @vgate_p[acmag] = 0.5", "alter @vgate_n[acmag] = -0.5",
            f"ac lin 1 {PROBE:g} {PROBE:g}",
            f"let c_gate_node = mag(i(vgate_p) - i(vgate_n)) / (2 * pi * {PROBE:g})",
            "print c_gate_node"]
    return "\n".join(lines + control(body))


# hold stage: pair A in feedback, pair B tracking

def hold_dc_deck(header, netlist):
    lines = header_lines("model hold dc: OTA transfer over the output swing", header, netlist)
    lines += supplies() + unused("ib_gm", "ib_int")
    lines += static(["sa", "hb", "i1"], 0) + static(["ha", "sb", "i23"], 1)
    lines += ["",
              "* xn is the inverting input for op, as the flip-around pairs use it",
              "vtarget target 0 dc 0",
              f"bservo servo 0 v = {SERVO_LIMIT} * tanh({SERVO / SERVO_LIMIT:g} * ((v(op) - v(on)) - v(target)))",
              "bxn xn 0 v = v(vcm) + v(servo) / 2", "bxp xp 0 v = v(vcm) - v(servo) / 2",
              "* dc equivalent of the switched-capacitor sense",
              "bsense s 0 v = (v(op) + v(on)) / 2",
              f"vint_p ip 0 {VMID}", f"vint_n in 0 {VMID}",
              "x_core vdda 0 ib_hold en en_b vcm xp xn op on s hold_core",
              "x_pair_a vdda 0 vcm ip in op on xp xn sa sa_b ha ha_b hold_pair",
              "x_pair_b vdda 0 vcm ip in op on xp xn sb sb_b hb hb_b hold_pair",
              "x_wire_vop op 0 cparasitic c=40f", "x_wire_von on 0 cparasitic c=40f",
              f".nodeset v(op)={VMID} v(on)={VMID} v(servo)=0"]
    body = ["op", "print v(ib_hold)",
            f"dc vtarget {SWING[0]:g} {SWING[-1]:g} {SWING[1] - SWING[0]:.6g}",
            "let output = v(op) - v(on)", "let input = v(xn) - v(xp)",
            "let common = (v(op) + v(on)) / 2 - v(vcm)",
            "wrdata hold_dc.dat input output common"]
    return "\n".join(lines + control(body))


def hold_ac_deck(header, netlist):
    lines = header_lines("model hold ac: pair and OTA input capacitances", header, netlist)
    lines += supplies() + unused("ib_gm", "ib_int")
    lines += static(["sa", "hb"], 0) + static(["ha", "sb"], 1)
    lines += ["", "* outputs and inputs held; pair B tracks from its own reference",
              f"vout_p op 0 dc {VMID} ac 0", f"vout_n on 0 dc {VMID} ac 0",
              f"vin_p xp 0 dc {VMID} ac 0", f"vin_n xn 0 dc {VMID} ac 0",
              f"vcm_b vcm_b 0 {VMID}",
              f"vint_p ip 0 dc {VMID} ac 0", f"vint_n in 0 dc {VMID} ac 0",
              f"vsense s 0 {VMID}",
              "x_core vdda 0 ib_hold en en_b vcm xp xn op on s hold_core",
              "x_pair_a vdda 0 vcm ip in op on xp xn sa sa_b ha ha_b hold_pair",
              "x_pair_b vdda 0 vcm_b ip in op on xp xn sb sb_b hb hb_b hold_pair"]
    body = ["op", "print v(ib_hold)",
            "alter @vint_p[acmag] = 1",
            f"ac lin 1 {PROBE:g} {PROBE:g}",
            f"let c_hold = mag(i(vcm_b)) / (2 * pi * {PROBE:g})",
            "print c_hold",
            "alter @vint_p[acmag] = 0",
            "alter @vin_p[acmag] = -0.5", "alter @vin_n[acmag] = 0.5",
            f"ac lin 1 {PROBE:g} {PROBE:g}",
            f"let c_input_node = mag(i(vin_n) - i(vin_p)) / (2 * pi * {PROBE:g})",
            "print c_input_node"]
    return "\n".join(lines + control(body))


# whole channel from EN, the bench sensor held at dC/C = 0.2

def run_length(loop_gain):
    """Samples after EN for the last two pairs to agree within SETTLED, from the model's loop gain.

    After k running samples the last two pairs differ by about Vo residue^(k - 2),
    where residue is the share of the error left a sample. The transistors'
    share ran up to 0.08 above the model's |1 - L| at the three corners, so the
    run allows RESIDUE_MARGIN more."""
    if not 0 < loop_gain < 2:
        raise MeasureError(f"the model's loop gain {loop_gain:.3f} does not converge")
    residue = abs(1 - loop_gain) + RESIDUE_MARGIN
    if residue >= 1:
        raise MeasureError(f"the model's loop gain {loop_gain:.3f} leaves too much of the error each sample")
    running = 2 + math.ceil(math.log(SETTLED / (VREF * POINT)) / math.log(residue))
    samples = max(QUIET_SAMPLES + running, FEWEST_SAMPLES_AFTER_EN)
    if samples > MOST_SAMPLES_AFTER_EN:
        raise MeasureError(f"the model's loop gain {loop_gain:.3f} needs {samples} samples after EN to settle")
    return samples


def channel_deck(header, netlist, root, folder, samples_after_en):
    vvp = root / "build" / "logic" / "laucap_cosim.vvp"
    if not vvp.is_file():
        raise MeasureError(f"{vvp} is missing: run make all first")
    link = folder / "laucap_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    # ngspice lowers the case of a path in sim_args, so the sequencer is read through a link here
    control_text = (root / "analog" / "laucap_control.sp").read_text()
    control_text = re.sub(r'sim_args=\["[^"]*laucap_cosim\.vvp"\]', 'sim_args=["./laucap_cosim.vvp"]', control_text)
    if "./laucap_cosim.vvp" not in control_text:
        raise MeasureError("laucap_control.sp no longer names laucap_cosim.vvp in sim_args")
    (folder / "laucap_control.sp").write_text(control_text)

    stop = FIRST_BOUNDARY + samples_after_en * T_SAMPLE + 100e-9
    lines = header_lines(f"model channel: the whole channel from EN with the sensor at dC/C = {POINT}",
                         header, netlist)
    lines += [".include laucap_control.sp", f".include {root / 'analog' / 'gm.sp'}",
              f".include {root / 'analog' / 'laucap.sp'}", "",
              "* supplies and references rise together in 50 ns, and the run starts from zero",
              "vdda vdda 0 pwl(0 0 50n {vdd})", "vddl vddl 0 pwl(0 0 50n {vddl})",
              "vrefp refp_src 0 pwl(0 0 50n 2.4)", "rrefp refp_src refp 50",
              "vrefn refn_src 0 pwl(0 0 50n 0.6)", "rrefn refn_src refn 50",
              f"vvcm vcm_src 0 pwl(0 0 50n {VMID})", "rvcm vcm_src vcm 50", "",
              "* smooth clock with 1 ns edges, pins through 50 ohm; an edge seen a time step late moves",
              "* the pairs by a few tenths of a millivolt, well inside SETTLED, and the channel bench's",
              "* breakpoints at the crossings would cost this run 7 %",
              f"bclk clk_src 0 v=v(vddl)/2*(1+tanh(14*sin(2*pi*{CLOCK:g}*time)))", "rclk clk_src clk 50",
              "vrst rst_src 0 pwl(0 0 100n 0 101n {vddl})", "rrst rst_src rst_n 50",
              "* EN rises ahead of the first sample boundary, which takes it",
              f"ven en_src 0 pwl(0 0 {EN_AT + 2e-9:.6g} 0 {EN_AT + 3e-9:.6g} {{vddl}})", "ren en_src en 50",
              "vtest_en test_en 0 0", "vtest_sign test_sign 0 0", "vtest_run test_run 0 0", "",
              "* bench sensor",
              f"vdcc dcc 0 {POINT}",
              f"c1 s1 pm {C_SENSOR * (1 + POINT):.6g}", f"c2 s2 pm {C_SENSOR * (1 - POINT):.6g}",
              "csub pm 0 2p", "cpad_s1 s1 0 0.3p", "cpad_s2 s2 0 0.3p", "cpad_pm pm 0 0.3p", "",
              "* next stage: 1 pF a side sampled in phi3",
              "s_next_p vop next_p valid 0 sample_switch", "s_next_n von next_n valid 0 sample_switch",
              "c_next_p next_p 0 1p", "c_next_n next_n 0 1p",
              ".model sample_switch sw vt={vddl/2} vh=0.05 ron=500 roff=1e12", "",
              "x_chip vdda 0 vddl refp refn vcm s1 s2 pm vop von clk rst_n en test_en test_sign test_run "
              "test_done valid laucap"]
    saved = "v(vop) v(von) v(valid) v(x_chip.pl_pm) v(clk) v(refp) v(refn) v(dcc) v(en)"
    body = ["* XSPICE parts lower trtol to 1; the clocked logic needs no tighter than the analog default",
            "set xtrtol=7", "* the switch edges' femtocoulomb gate charges need no tighter step control than 0.1 pC",
            "option chgtol=1e-13", f"save {saved}", f"tran 10n {stop:.6g} uic", "rusage totaltime",
            "if length(time) < 1000", "  echo \"error: transient did not run\"", "  quit 1", "end",
            f"wrdata model_channel.dat {saved}"]
    return "\n".join(lines + control(body))


def agreement(model_vo, readings):
    """|model - transistors| in % of the transistors' Vo, and the transistors' Vo.

    A settled run is read at its last even-odd pair. A run whose last two
    pairs differ by more than SETTLED is read at whichever of the two lies
    farther from the model, so a channel that does not settle fails the row
    instead of stopping the bench."""
    step = last_pair_step(readings)
    last = (readings[-2] + readings[-1]) / 2
    before = (readings[-4] + readings[-3]) / 2
    settled = step <= SETTLED
    shares = []
    for pair in ([last] if settled else [last, before]):
        if pair == 0:
            raise MeasureError("the transistors read Vo = 0")
        shares.append(abs(model_vo - pair) / abs(pair) * 100)
    return max(shares), float(last), settled


def transistor_readings(folder, vdd, vddl):
    """Vo of each sample after EN, where the next stage takes it."""
    data = measure.load(folder / "model_channel.dat")
    en = measure.crossings(measure.column(data, "time"), measure.column(data, "v(en)"), vddl / 2, falling=False)
    if len(en) != 1:
        raise MeasureError("EN must rise once")
    found = measure.samples(data, "v(x_chip.pl_pm)", vdd / 2, vddl / 2)
    after = found["t"] > en[0]
    readings = found["vo"][after]
    if len(readings) < FEWEST_READINGS:
        raise MeasureError(f"only {len(readings)} samples after EN")
    if np.any(np.abs(found["dcc"][after] - POINT) > 1e-6):
        raise MeasureError("the sensor is not at the point of comparison")
    return readings


# fits

def rising(inputs, outputs, name):
    """A table sorted by input; outputs that fall by more than rounding are an error."""
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    keep = np.concatenate([[True], np.diff(inputs) > 0])
    inputs, outputs = inputs[keep], outputs[keep]
    if len(inputs) < 5:
        raise MeasureError(f"{name}: fewer than five distinct points")
    span = outputs[-1] - outputs[0]
    if span <= 0:
        raise MeasureError(f"{name}: the output does not rise with the input")
    if np.any(np.diff(outputs) < -1e-6 * span):
        raise MeasureError(f"{name}: the output falls somewhere in the sweep")
    return inputs, np.maximum.accumulate(outputs)


def incremental_gain(inputs, outputs, at_output):
    """d(output)/d(input) of a rising table at an output level."""
    at = np.interp(at_output, outputs, inputs)
    i = int(np.clip(np.searchsorted(inputs, at), 1, len(inputs) - 1))
    return (outputs[i] - outputs[i - 1]) / (inputs[i] - inputs[i - 1])


def fit_gm(folder, gate_level):
    data = measure.load(folder / "gm_gate.dat")
    gate = measure.column(data, "gate_step") - gate_level
    gate, drawn = rising(gate, measure.column(data, "drawn"), "gm stage")
    if not drawn[0] < 0 < drawn[-1]:
        raise MeasureError("the gm stage's current does not cross zero in the gate sweep")
    zero = float(np.interp(0.0, drawn, gate))

    output = measure.load(folder / "gm_output.dat")
    conductance = -np.polyfit(measure.column(output, "v-sweep"), measure.column(output, "delivered"), 1)[0]
    if conductance < 0:
        raise MeasureError("the gm stage's output conductance is negative")

    frequency, density = read_spectrum(folder / "gm_noise.dat")
    band = (frequency >= 0.5e6) & (frequency <= 2e6)
    if np.count_nonzero(band) < 3:
        raise MeasureError("the gm noise spectrum misses 0.5 to 2 MHz")
    noise = math.sqrt(float(np.median(density[band]))) / 1e6
    return {"gm_gate": gate - zero, "gm_current": drawn, "gm_offset": -zero,
            "gm_conductance": conductance, "gm_noise": noise}


def fit_amplifier(folder, name):
    data = measure.load(folder / f"{name}_dc.dat")
    inputs, outputs = rising(measure.column(data, "input"), -measure.column(data, "output"), name)
    if outputs[0] > -0.45 or outputs[-1] < 0.45:
        raise MeasureError(f"{name}: the output does not reach the full-scale difference of 0.45 V")
    inverted = -measure.column(data, "output")
    order = np.argsort(inverted)
    common = float(np.interp(0.0, inverted[order], measure.column(data, "common")[order]))
    return inputs, outputs, common


def fit_hold_noise(folder):
    frequency, density = read_spectrum(folder / "hold_differential.dat")
    half = density / 4
    wide = frequency >= 10e3
    rms = math.sqrt(float(np.trapezoid(half[wide], frequency[wide])))
    band = (frequency >= 100e3) & (frequency <= 1e6)
    if np.count_nonzero(band) < 3:
        raise MeasureError("the hold noise spectrum misses 100 kHz to 1 MHz")
    return rms, math.sqrt(float(np.median(half[band])))


# runs

def simulate(folder, header, netlist, temperature):
    """Block runs at this corner, fitted to the model's parameters."""
    found = {"vref": VREF, "vmid": VMID, "c_sensor": C_SENSOR, "t_int": T_INT, "t_sample": T_SAMPLE,
             "temperature": temperature}

    log = block(folder, "model_gm_phi1", gm_deck("phi1", header, netlist), ["v(ib_gm)"])
    gate_level = read_scalars(log, ["v(gate)"])["v(gate)"]
    if not 0.3 < gate_level < 2.7:
        raise MeasureError(f"the auto-zeroed gate sits at {gate_level:.3f} V")
    log = block(folder, "model_gm_phi2", gm_deck("phi2", header, netlist, gate_level), ["v(ib_gm)"])
    found["c_pm"] = read_scalars(log, ["c_pm"])["c_pm"]
    log = block(folder, "model_gm_phi3", gm_deck("phi3", header, netlist, gate_level), ["v(ib_gm)"])
    values = read_scalars(log, ["c_total", "gate_coupling"])
    found["c_plate"] = values["c_total"] - found["c_pm"]
    found["gate_coupling"] = values["gate_coupling"]
    found |= fit_gm(folder, gate_level)

    block(folder, "model_integrator_dc", integrator_dc_deck(header, netlist), ["v(ib_int)"])
    found["integrator_input"], found["integrator_output"], _ = fit_amplifier(folder, "integrator")
    log = block(folder, "model_integrator_ac", integrator_ac_deck(header, netlist, gate_level), ["v(ib_int)", "v(ib_gm)"])
    values = read_scalars(log, ["c_node", "c_int", "c_off", "c_gate_node"])
    c_gate = values["c_gate_node"] - values["c_off"]
    c_other = values["c_node"] - values["c_int"] - values["c_off"]
    if c_gate <= 0 or c_other <= 0:
        raise MeasureError(f"integrator capacitances do not add up: {values}")
    found["c_int"] = values["c_int"]
    found["integrator_coupling"] = values["c_off"] / (values["c_off"] + c_gate)
    found["c_sum"] = c_other + values["c_off"] * c_gate / (values["c_off"] + c_gate)

    block(folder, "model_hold_dc", hold_dc_deck(header, netlist), ["v(ib_hold)"])
    found["hold_input"], found["hold_output"], found["hold_cm_offset"] = fit_amplifier(folder, "hold")
    log = block(folder, "model_hold_ac", hold_ac_deck(header, netlist), ["v(ib_hold)"])
    values = read_scalars(log, ["c_hold", "c_input_node"])
    found["c_hold"] = values["c_hold"]
    found["c_hold_input"] = values["c_input_node"] - values["c_hold"]
    if found["c_hold_input"] < 0:
        raise MeasureError(f"hold capacitances do not add up: {values}")
    block(folder, "model_hold_noise", noise.deck("phi2", header, netlist, gate_level=gate_level, hold=True),
          ["v(ib_gm)", "v(ib_hold)"])
    found["hold_noise_rms"], found["hold_noise_density"] = fit_hold_noise(folder)
    return found


def block(folder, name, text, bias_nodes):
    log = run_deck(folder, name, text)
    # a failed operating point falls back to a transient one, which can leave a node floating
    if re.search(r"(?i)transient op", log):
        raise MeasureError(f"{name}: the operating point needed ngspice's transient fallback")
    noise.check_bias(log, bias_nodes)
    return log


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


def figures(found, channel):
    """Printed figures beside the two rows: the fitted parameters in readable units."""
    p = found
    gm = incremental_gain(p["gm_gate"], p["gm_current"], 0.0)
    shown = {"loop_gain": channel.loop_gain(), "gm_us": gm / 2 * 1e6, "gm_offset_mv": p["gm_offset"] * 1e3,
             "gm_output_conductance_ns": p["gm_conductance"] * 1e9, "gm_noise_pa_rthz": p["gm_noise"] * 1e12,
             "c_pm_pf": p["c_pm"] * 1e12, "c_plate_pf": p["c_plate"] * 1e12, "gate_coupling": p["gate_coupling"],
             "c_int_pf": p["c_int"] * 1e12, "c_sum_pf": p["c_sum"] * 1e12,
             "integrator_coupling": p["integrator_coupling"],
             "c_hold_pf": p["c_hold"] * 1e12, "c_hold_input_pf": p["c_hold_input"] * 1e12,
             "hold_cm_offset_mv": p["hold_cm_offset"] * 1e3, "hold_noise_uv": p["hold_noise_rms"] * 1e6}
    for name in ("integrator", "hold"):
        inputs, outputs = p[f"{name}_input"], p[f"{name}_output"]
        shown[f"{name}_gain_db"] = 20 * math.log10(incremental_gain(inputs, outputs, 0.0))
        at_full_scale = min(incremental_gain(inputs, outputs, level) for level in (-2 * FULL_SCALE, 2 * FULL_SCALE))
        shown[f"{name}_gain_full_scale_db"] = 20 * math.log10(max(at_full_scale, 1e-12))
    return shown


def main():
    try:
        folder = Path(measure.run_folder())
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temperature = float(environment("SIGNOFF_TEMP"))
        vdd = measure.parameter("vdd")
        vddl = measure.parameter("vddl")
        root = Path(__file__).resolve().parent.parent

        found = simulate(folder, header, netlist, temperature)
        path = folder / "model_parameters.txt"
        parameters.write(path, found, f"laucap model, {os.environ.get('SIGNOFF_CORNER', '')} corner, from block runs")
        channel = Channel(parameters.read(path))
        model_vo = channel.settled(POINT)
        dcc, vo = channel.transfer()
        nonlinearity = nonlinearity_pct(dcc, vo, FULL_SCALE)
        slope = (channel.settled(POINT) - channel.settled(-POINT)) / (2 * POINT * VREF)
        noise_parts = channel.noise_density()

        samples_after_en = run_length(channel.loop_gain())
        run_deck(folder, "model_channel", channel_deck(header, netlist, root, folder, samples_after_en))
        readings = transistor_readings(folder, vdd, vddl)
        agreement_pct, transistors, settled = agreement(model_vo, readings)
    except (MeasureError, ModelError, parameters.ParameterError, OSError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print("model: Vo from the sample recursion with parameters from this corner's block runs")
    if not settled:
        print(f"the transistors' last two pairs differ by more than {SETTLED * 1e3:.2f} mV: "
              "agreement read at the pair farther from the model", file=sys.stderr)
    print(f"agreement_pct = {agreement_pct:.5g}")
    print(f"transistor_unsettled = {0 if settled else 1}")
    print(f"nonlinearity_pct = {nonlinearity:.5g}")
    print(f"model_vo_mv = {model_vo * 1e3:.6g}")
    print(f"transistor_vo_mv = {transistors * 1e3:.6g}")
    print(f"transistor_samples_after_en = {samples_after_en}")
    print(f"transistor_last_pairs_uv = {abs((readings[-4] + readings[-3] - readings[-2] - readings[-1]) / 2) * 1e6:.4g}")
    print(f"model_gain_error_pct = {abs(slope - 1) * 100:.5g}")
    print(f"model_noise_uv_rthz = {math.sqrt(sum(x ** 2 for x in noise_parts.values())) * 1e6:.4g}")
    for name, value in noise_parts.items():
        print(f"model_noise_{name}_uv_rthz = {value * 1e6:.4g}")
    for name, value in figures(found, channel).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
