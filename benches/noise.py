import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.measure import MeasureError, column, load

BOLTZMANN = 1.380649e-23
CLOCK = 25.6e6
SLOT = 0.5 / CLOCK
SAMPLE_RATE = CLOCK / 32
BAND = (10.0, 1000.0)

# integrating capacitor, a side
CINT = 4.5e-12

# bench sensor at dC/C = 0
C1 = 1e-12
C2 = 1e-12
VMID = 1.5

# phase edges in half-periods of CLK from the start of a sample
# the gm output gate is open for 20 of the 22 half-periods of phi2 and phi3
PM_RELEASE = 19
PHI2 = (21, 41)
PLATE_RELEASE = 42
PHI3 = (43, 63)
READ = 64

HOLD_RESISTANCE = 1e10
SPECTRUM = "dec 20 1 1g"
TRANSFER_FREQUENCY = 100e3


# physics

def ktc_variance(capacitance, temperature):
    """Sampled noise variance of a capacitor released by a switch, V^2."""
    if capacitance <= 0:
        raise MeasureError(f"capacitance {capacitance} is not positive")
    return BOLTZMANN * temperature / capacitance


def resistor_psd(resistance, temperature):
    """One-sided voltage noise density of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * temperature * resistance


def kelvin(celsius):
    return celsius + 273.15


# sampling functionals, as transforms of their weighting in time

def point(frequency, slot):
    return np.exp(-2j * np.pi * frequency * slot * SLOT)


def average(frequency, window):
    start, stop = window
    length = (stop - start) * SLOT
    middle = (start + stop) / 2
    return np.sinc(frequency * length) * point(frequency, middle)


def window_length(window):
    return (window[1] - window[0]) * SLOT


# spectra

def interpolate(frequency, psd, at):
    """Log-log interpolation of a one-sided density, zero above the grid."""
    at = np.abs(at)
    if np.any(at < frequency[0]):
        raise MeasureError(f"the spectrum starts at {frequency[0]:g} Hz, above {at.min():g} Hz")
    floor = np.finfo(float).tiny
    value = np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(psd, floor))))
    return np.where(at > frequency[-1], 0.0, value)


def sampled_psd(f0, frequency, psd, transfer, chopped=False):
    """One-sided density at f0 of the sequence that a functional takes once a sample.

    psd is the one-sided density of a stationary noise on the grid frequency, and
    transfer(f) the transform of the functional's weighting in time. A chopped
    sequence changes sign every sample, which moves its spectrum by fs/2."""
    f0 = np.atleast_1d(np.asarray(f0, dtype=float))
    shift = SAMPLE_RATE / 2 if chopped else 0.0
    top = int(math.ceil(frequency[-1] / SAMPLE_RATE)) + 1
    k = np.arange(-top, top + 1)
    at = f0[:, None] + shift + k[None, :] * SAMPLE_RATE
    # the k = 0 image of an unchopped sequence reaches below the grid only for f0 itself
    return np.sum(interpolate(frequency, psd, at) * np.abs(transfer(at)) ** 2, axis=1)


def white_psd(variance):
    """One-sided density of a sequence of independent samples."""
    return 2 * variance / SAMPLE_RATE


def loop_response(f0, loop_gain):
    """Vo over a Vo-referred error entering each sample, with the even-odd mean."""
    z = np.exp(2j * np.pi * np.asarray(f0) / SAMPLE_RATE)
    loop = loop_gain / (z - (1 - loop_gain))
    pair = (1 + 1 / z) / 2
    return np.abs(loop * pair) ** 2


def band_density(f0, psd):
    """Density averaged in power over the band, V/rtHz."""
    f0 = np.asarray(f0)
    psd = np.asarray(psd)
    if f0[0] > BAND[0] or f0[-1] < BAND[1]:
        raise MeasureError("the band is not covered")
    return math.sqrt(np.trapezoid(psd, f0) / (f0[-1] - f0[0]))


def largest(contributors):
    """Name of the largest contributor."""
    if not contributors:
        raise MeasureError("no contributors")
    return max(contributors, key=lambda name: contributors[name])


# contributors, each a Vo-referred one-sided density at f0

def gm_psd(f0, frequency, psd_phi2, psd_phi3, gm_vo):
    """Gm output current noise through the phi2 and phi3 windows.

    The part common to both phases is integrated through both windows with
    opposite signs, and what one phase has beyond the other through its own
    window alone. The Gm output changes sign every sample."""
    common = np.minimum(psd_phi2, psd_phi3)
    scale = 1 / gm_vo

    def both(f):
        return scale * (average(f, PHI3) - average(f, PHI2))

    def phi2(f):
        return scale * average(f, PHI2)

    def phi3(f):
        return scale * average(f, PHI3)

    return (sampled_psd(f0, frequency, common, both, chopped=True)
            + sampled_psd(f0, frequency, psd_phi2 - common, phi2, chopped=True)
            + sampled_psd(f0, frequency, psd_phi3 - common, phi3, chopped=True))


def hold_weights(c_pm, c_total):
    """Vo-referred weights of F as seen by PM at its release, by the plate at
    its release, and by the plate through phi2."""
    c_sensor = C1 + C2
    return {"pm": (c_pm - c_sensor) / c_sensor, "plate": (c_total - c_pm) / c_sensor, "phi2": c_total / c_sensor}


def hold_psd(f0, frequency, psd_differential, psd_common, c_pm, c_total, tau_pm):
    """Hold output noise on F, seen by PM and the plate, and read as Vo.

    PM follows F through its switch, a first-order lag of tau_pm. The
    differential part is read with Vo and cancels at dc. The common part
    reaches F with the sign of the fed-back output, so it is chopped."""
    weight = hold_weights(c_pm, c_total)

    def seen(f):
        lag = 1 / (1 + 2j * np.pi * f * tau_pm)
        return (weight["pm"] * lag * point(f, PM_RELEASE) + weight["plate"] * point(f, PLATE_RELEASE)
                - weight["phi2"] * average(f, PHI2))

    def read(f):
        return seen(f) + point(f, READ)

    return (sampled_psd(f0, frequency, psd_differential, read)
            + sampled_psd(f0, frequency, psd_common, seen, chopped=True))


def released_nodes(c_pm, c_total):
    """Nodes released at a phase end: capacitance and Vo-referred weight in band.

    A weight of zero is kept in the table with its reason."""
    c_sensor = C1 + C2
    return [
        ("pm", c_pm, c_pm / c_sensor, "released at the end of phi1, carried into phi3"),
        ("plate", c_total - c_pm, (c_total - c_pm) / c_sensor, "released at the end of phi2, joins PM"),
        ("gate", 1e-12, 0.0, "held on Coff_gm through phi2 and phi3, cancels"),
        ("stators", C1, 0.0, "driven to the references before the Gm integrates"),
        ("integrator", CINT, 0.0, "adds to the held output, which the loop takes out the next sample"),
        ("hold_pairs", 1e-12, 0.0, "adds to the held output, which the loop takes out the next sample"),
    ]


def ktc_psd(capacitance, weight, temperature):
    return white_psd(ktc_variance(capacitance, temperature) * weight ** 2)


# ngspice files

def read_spectrum(path):
    """Frequency and one-sided density (V^2/Hz) from a wrdata file of onoise_spectrum."""
    data = load(path)
    frequency = column(data, "frequency")
    density = column(data, "onoise_spectrum")
    if len(frequency) < 10:
        raise MeasureError(f"{path}: too few points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies do not rise from above zero")
    if np.any(density < 0):
        raise MeasureError(f"{path}: a negative noise density")
    return frequency, density ** 2


def read_scalars(text, names):
    """Values of 'name = value' lines that a deck printed."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise MeasureError(f"the deck printed no {name}")
        try:
            value = float(match[-1])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {match[-1]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    return found


ERRORS = re.compile(r"(?mi)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|singular matrix|transient op failed")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERRORS.search(log):
        line = ERRORS.search(log)
        raise MeasureError(f"{name}: ngspice failed ({line[0].strip() if line else 'exit ' + str(result.returncode)})")
    return log


# decks

PHASES = {
    "phi1": {"az": 1, "pm_f": 1, "st_f": 1, "st_even": 0, "pl_f": 1, "pl_pm": 0, "gm_int": 0,
             "int_cds": 1, "int_run": 0},
    "phi2": {"az": 0, "pm_f": 0, "st_f": 0, "st_even": 1, "pl_f": 1, "pl_pm": 0, "gm_int": 1,
             "int_cds": 0, "int_run": 1},
    "phi3": {"az": 0, "pm_f": 0, "st_f": 0, "st_even": 1, "pl_f": 0, "pl_pm": 1, "gm_int": 1,
             "int_cds": 0, "int_run": 1},
}

# even sample: F is VOP, pair A holds and pair B tracks
FIXED = {"st_odd": 0, "gm_sign": 1, "hold_a": 1, "samp_a": 0, "hold_b": 0, "samp_b": 1}


def controls(phase):
    levels = PHASES[phase] | FIXED
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name} 0 {{vdd*{level}}}")
        lines.append(f"v{name}_b {name}_b 0 {{vdd*{1 - level}}}")
    return lines


def deck(phase, header, netlist, gate_level=None, hold=False):
    lines = [f"noise {phase}: the channel frozen in {phase}", f".include {header}", f".include {netlist}", ""]

    lines += ["* supplies and references", "vdda vdda 0 {vdd}", "ven en 0 {vdd}", "ven_b en_b 0 0",
              f"vvcm vcm 0 {VMID}",
              "* both references move with stim, as F moving the other way",
              "vstim stim 0 dc 0 ac 1",
              "vrefp refp_src stim 2.4", "rrefp refp_src refp 50 noisy=0",
              "vrefn refn_src stim 0.6", "rrefn refn_src refn 50 noisy=0", ""]
    lines += ["* phase controls"] + controls(phase) + [""]

    lines += ["* bias", "x_bias vdda 0 en en_b ib_gm ib_int ib_hold bias",
              "xn_int_load ib_int ib_int 0 0 sg13_hv_nmos w=8u l=2u ng=2"]
    if not hold:
        lines += ["xn_hold_load ib_hold ib_hold 0 0 sg13_hv_nmos w=8u l=2u ng=2"]
    lines += [""]

    lines += ["* gm, its outputs into the integrator's virtual ground",
              "x_gm vdda 0 ib_gm en en_b vcm f pm sum_p sum_n az az_b pl_f pl_f_b pl_pm pl_pm_b "
              "gm_int gm_int_b gm_sign gm_sign_b gate gate load_gate load_gate gm_core",
              f"vsum_p sum_p 0 {VMID}", f"vsum_n sum_n 0 {VMID}",
              "hsense_p sense_p 0 vsum_p 1e6", "hsense_n sense_n 0 vsum_n 1e6",
              "x_wire_sum_p sum_p 0 cparasitic c=10f", "x_wire_sum_n sum_n 0 cparasitic c=10f"]
    if gate_level is not None:
        lines += [f"vgate_level gate_level 0 {gate_level:.9g}",
                  f"rhold_gate gate gate_level {HOLD_RESISTANCE:g} noisy=0"]
    lines += [""]

    lines += ["* bridge and bench sensor",
              "x_bridge vdda 0 refp refn vop von f pm s1 s2 st_f st_f_b pm_f pm_f_b st_even st_even_b "
              "st_odd st_odd_b hold_a hold_a_b hold_b hold_b_b bridge",
              f"c1 s1 pm {C1:g}", f"c2 s2 pm {C2:g}", "csub pm 0 2p",
              "cpad_s1 s1 0 0.3p", "cpad_s2 s2 0 0.3p", "cpad_pm pm 0 0.3p",
              "x_wire_pm pm 0 cparasitic c=20f",
              f"vpm_level pm_level 0 {VMID}", f"rhold_pm pm pm_level {HOLD_RESISTANCE:g} noisy=0",
              "ipm 0 pm dc 0 ac 0", ""]

    if hold:
        lines += ["* hold stage, pair A in feedback",
                  "x_core vdda 0 ib_hold en en_b vcm hold_xp hold_xn vop von hold_s hold_core",
                  "x_pair_a vdda 0 vcm int_p int_n vop von hold_xp hold_xn samp_a samp_a_b hold_a hold_a_b hold_pair",
                  "x_pair_b vdda 0 vcm int_p int_n vop von hold_xp hold_xn samp_b samp_b_b hold_b hold_b_b hold_pair",
                  "x_sense vdda 0 vcm vop von hold_s int_cds int_cds_b int_run int_run_b hold_sense",
                  f"vint_p int_p 0 {VMID}", f"vint_n int_n 0 {VMID}",
                  "* the inputs and the sense node float in every phase; noiseless paths give them",
                  "* their operating point and act far below the band",
                  f"rhold_xn vop hold_xn {HOLD_RESISTANCE:g} noisy=0",
                  f"rhold_xp von hold_xp {HOLD_RESISTANCE:g} noisy=0",
                  f"rhold_sp vop hold_s {HOLD_RESISTANCE:g} noisy=0",
                  f"rhold_sn von hold_s {HOLD_RESISTANCE:g} noisy=0",
                  "x_wire_vop vop 0 cparasitic c=40f", "x_wire_von von 0 cparasitic c=40f",
                  "* with the pair's bulk on its tail the direct operating point failed at three",
                  "* crossings of the ranges without a start at the common mode",
                  f".nodeset v(vop)={VMID} v(von)={VMID} v(hold_xp)={VMID} v(hold_xn)={VMID} v(hold_s)={VMID}", ""]
    else:
        lines += ["* F from an ideal hold stage at Vo = 0",
                  f"vvop vop 0 {VMID}", f"vvon von 0 {VMID}", ""]

    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    if phase == "phi1":
        f = TRANSFER_FREQUENCY
        lines += ["op", "print v(gate) v(pm) v(f) v(ib_gm)",
                  "alter @vstim[acmag] = 0", "alter @ipm[acmag] = 1",
                  f"ac lin 1 {f:g} {f:g}",
                  "let r_pm = real(v(pm))", "print r_pm"]
    elif not hold:
        f = TRANSFER_FREQUENCY
        lines += ["op", "print v(ib_gm)",
                  f"ac lin 1 {f:g} {f:g}",
                  "let gm_vo = mag(v(sense_p) - v(sense_n)) / 2e6",
                  "print gm_vo",
                  "alter @vstim[acmag] = 0", "alter @ipm[acmag] = 1",
                  f"ac lin 1 {f:g} {f:g}",
                  f"let c_pm = 1 / (2 * pi * {f:g} * mag(v(pm)))",
                  "alter @vstim[acmag] = 1", "alter @ipm[acmag] = 0",
                  "print c_pm",
                  f"noise v(sense_p, sense_n) vstim {SPECTRUM}",
                  "setplot previous",
                  f"wrdata {phase}.dat onoise_spectrum"]
    else:
        lines += ["op", "print v(vop) v(von) v(f) v(ib_gm) v(ib_hold)",
                  f"noise v(f) vstim {SPECTRUM}", "setplot previous", "wrdata hold_f.dat onoise_spectrum",
                  f"noise v(vop, von) vstim {SPECTRUM}", "setplot previous",
                  "wrdata hold_differential.dat onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_bias(log, names):
    """A failed operating point falls back to a transient one, which can leave the bias off."""
    for name, level in read_scalars(log, names).items():
        if level < 0.5:
            raise MeasureError(f"{name} is {level:.3f} V, so the bias has not started")


def simulate(folder, header, netlist):
    """Run the phase decks and return what the estimate needs."""
    log = run_deck(folder, "phi1", deck("phi1", header, netlist))
    check_bias(log, ["v(ib_gm)"])
    values = read_scalars(log, ["v(gate)", "r_pm"])
    gate = values["v(gate)"]
    if not 0.3 < gate < 2.7:
        raise MeasureError(f"the auto-zeroed gate sits at {gate:.3f} V")

    found = {"gate": gate, "r_pm": values["r_pm"]}
    for phase in ("phi2", "phi3"):
        log = run_deck(folder, phase, deck(phase, header, netlist, gate_level=gate))
        check_bias(log, ["v(ib_gm)"])
        values = read_scalars(log, ["gm_vo", "c_pm"])
        found[phase] = read_spectrum(folder / f"{phase}.dat")
        found[f"gm_vo_{phase}"] = values["gm_vo"]
        found[f"c_pm_{phase}"] = values["c_pm"]

    log = run_deck(folder, "hold", deck("phi2", header, netlist, gate_level=gate, hold=True))
    check_bias(log, ["v(ib_gm)", "v(ib_hold)"])
    levels = read_scalars(log, ["v(vop)", "v(von)"])
    if any(abs(level - VMID) > 0.3 for level in levels.values()):
        raise MeasureError(f"the hold stage's outputs sit at {levels}")
    found["hold_f"] = read_spectrum(folder / "hold_f.dat")
    found["hold_differential"] = read_spectrum(folder / "hold_differential.dat")
    return found


def estimate(found, temperature):
    """Band-averaged Vo density of each contributor and of the sum, V/rtHz."""
    f0 = np.linspace(BAND[0], BAND[1], 199)
    frequency, psd_phi2 = found["phi2"]
    frequency_phi3, psd_phi3 = found["phi3"]
    if not np.array_equal(frequency, frequency_phi3):
        raise MeasureError("phi2 and phi3 spectra are on different grids")

    # the loop's error is the phi3 gate voltage, so its gain to Vo comes from phi3
    gm_vo = found["gm_vo_phi3"]
    c_pm = found["c_pm_phi2"]
    c_total = found["c_pm_phi3"]
    if gm_vo <= 0 or not c_pm < c_total:
        raise MeasureError(f"gm_vo {gm_vo:g} S and C_PM {c_pm:g} / {c_total:g} F are not a working channel")
    loop_gain = gm_vo * window_length(PHI3) / CINT
    if not 0.2 < loop_gain < 2:
        raise MeasureError(f"loop gain {loop_gain:.3f} is outside a converging loop")

    # sense outputs are 1e6 (i_p - i_n), and i_d is half the difference
    scale = 1 / 2e6 ** 2
    psd = {"gm": gm_psd(f0, frequency, psd_phi2 * scale, psd_phi3 * scale, gm_vo)}

    frequency_hold, psd_f = found["hold_f"]
    _, psd_vop_von = found["hold_differential"]
    differential = psd_vop_von / 4
    common = np.maximum(psd_f - differential, 0.0)
    tau_pm = found["r_pm"] * c_pm
    psd["hold"] = hold_psd(f0, frequency_hold, differential, common, c_pm, c_total, tau_pm)

    for name, capacitance, weight, _ in released_nodes(c_pm, c_total):
        if weight:
            psd[f"ktc_{name}"] = np.full_like(f0, ktc_psd(capacitance, weight, temperature))

    response = loop_response(f0, loop_gain)
    densities = {name: band_density(f0, value * response) for name, value in psd.items()}
    total = band_density(f0, sum(psd.values()) * response)
    return total, densities, {"loop_gain": loop_gain, "c_pm_pf": c_pm * 1e12, "c_pm_plate_pf": c_total * 1e12,
                              "gm_vo_us": gm_vo * 1e6, "r_pm_kohm": found["r_pm"] / 1e3}


DEVICES = ["nmos_pm", "pmos_pm", "nmos_stator", "pmos_stator", "rppd"]


def device_ratios(text, temperature):
    """Noise density of each device over 4kTR of its own resistance, both squared."""
    values = read_scalars(text, [f"r_{name}" for name in DEVICES] + [f"density_{name}" for name in DEVICES])
    ratios = {}
    for name in DEVICES:
        resistance = values[f"r_{name}"]
        if resistance <= 0:
            raise MeasureError(f"{name} has a resistance of {resistance:g} ohm")
        ratios[name] = values[f"density_{name}"] ** 2 / resistor_psd(resistance, temperature)
    return ratios


def devices():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = kelvin(float(environment("SIGNOFF_TEMP")))
    ratios = device_ratios((folder / "run.log").read_text(), temperature)
    for name, ratio in ratios.items():
        print(f"thermal_ratio_{name} = {ratio:.4f}")
    return 0 if all(0.9 < ratio < 1.1 for ratio in ratios.values()) else 1


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the noise bench runs under signoff")
    return value


def main():
    if sys.argv[1:] == ["devices"]:
        try:
            return devices()
        except (MeasureError, OSError, ValueError) as error:
            print(f"error: noise devices: {error}", file=sys.stderr)
            return 1
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temperature = kelvin(float(environment("SIGNOFF_TEMP")))
        found = simulate(folder, header, netlist)
        total, densities, extras = estimate(found, temperature)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: noise: {error}", file=sys.stderr)
        return 1

    print("noise: estimate from per-phase .noise, Vo density averaged from 10 Hz to 1 kHz")
    print(f"output_uv_rthz = {total * 1e6:.4f}")
    for name, value in densities.items():
        print(f"noise_{name}_uv_rthz = {value * 1e6:.4f}")
    for name, value in extras.items():
        print(f"{name} = {value:.4g}")
    print(f"largest contributor: {largest(densities)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
