"""Figures of the laucap benches, taken from the data files that their decks write.

Each deck writes its vectors with ngspice's wrdata (one scale column, a header
of names) into its run folder; `python3 -m benches.measure BENCH` reads them
there ($SIGNOFF_DIR) and prints `name = value` lines.  Anything missing or
unreadable raises MeasureError, and the command exits non-zero.
"""

import math
import os
import sys

import numpy as np

FULL_SCALE = 0.225  # V, Vref * 0.25
WAKE_BAND = 1e-3 * FULL_SCALE
# a step is read only once its last two even-odd pairs agree within a fifth of
# the 0.1 % band; a loop that leaves up to 0.6 of its error a sample then
# holds its reading within 0.03 mV of the settled value
SETTLE_BAND = 0.2 * WAKE_BAND
SAMPLE = 1.25e-6
# the plate-to-PM phase ends each sample; VALID is held low through wake-up
CHANNEL_STROBE = "v(x_chip.pl_pm)"
CLOCK = "v(clk)"
HALF_PERIOD = SAMPLE / 64
# gm_offset's quiet samples must repeat those before them to within 0.01 mV at
# pm; a run that has not settled reads far past the offset limit instead
OFFSET_SETTLE_BAND = 1e-5
UNSETTLED_MV = 100.0


class MeasureError(Exception):
    pass


# data files

def load(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if any(len(row) != len(names) for row in lines[1:]):
        raise MeasureError(f"{path}: rows and header differ in length")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, i] for i, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no vector {name}")
    return data[name]


# edges and settling

def crossings(t, y, level, falling):
    """Times at which y crosses level in the given direction, interpolated."""
    above = y > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def settle_time(t, y, start, tolerance):
    """Time from start until y stays within tolerance (relative) of its final value."""
    final = y[-1]
    if final == 0:
        raise MeasureError("final value is zero, no relative band")
    outside = np.nonzero((np.abs(y - final) > tolerance * abs(final)) & (t >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t) or t[last + 1] > t[0] + 0.8 * (t[-1] - t[0]):
        raise MeasureError("not settled within the first 80 % of the record")
    return t[last + 1] - start


def phase_margin(frequency, real, imaginary):
    """Phase margin in degrees of a loop gain T (positive at low frequency)."""
    gain = np.hypot(real, imaginary)
    phase = np.unwrap(np.arctan2(imaginary, real))
    if gain[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    # a finite-gain loop starts near 0 degrees and an integrating one near -90
    if not -100 <= math.degrees(phase[0]) <= 20:
        raise MeasureError("loop gain does not start as negative feedback")
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    i = below[0]
    x0, x1 = math.log(gain[i - 1]), math.log(gain[i])
    weight = x0 / (x0 - x1)
    crossing = phase[i - 1] + weight * (phase[i] - phase[i - 1])
    return 180.0 + math.degrees(crossing)


# sampled channel output

def samples(data, strobe, level, clock_level):
    """Vo, hold common mode and dC/C of each sample where the next stage takes it.

    The strobe falling marks each sample boundary. Each sample is read at the
    clock's falling edge a period and a half before it, where VALID falls. The
    Gm output gate closes a period later, and the hold pairs and the F select
    switch at the boundary, and each kicks the outputs.
    """
    t = column(data, "time")
    ends = crossings(t, column(data, strobe), level, falling=True)
    if len(ends) < 4:
        raise MeasureError("fewer than four samples")
    falls = crossings(t, column(data, CLOCK), clock_level, falling=True)
    index = np.searchsorted(falls, ends) - 2
    if np.any(index < 0):
        raise MeasureError("no clock edge before the first sample boundary")
    at = falls[index]
    lead = ends - at
    # the boundary lags its clock edge by the level shifter, and by up to a
    # time step more where the clock's crossings are no breakpoints
    if np.any(lead < 2.5 * HALF_PERIOD) or np.any(lead >= 4 * HALF_PERIOD):
        raise MeasureError("the clock does not fall a period and a half before each sample boundary")
    vop = np.interp(at, t, column(data, "v(vop)"))
    von = np.interp(at, t, column(data, "v(von)"))
    mid = (np.interp(at, t, column(data, "v(refp)")) + np.interp(at, t, column(data, "v(refn)"))) / 2
    vref = (np.interp(at, t, column(data, "v(refp)")) - np.interp(at, t, column(data, "v(refn)"))) / 2
    dcc = np.interp(at, t, column(data, "v(dcc)"))
    return {"t": ends, "at": at, "vop": vop, "von": von, "vo": (vop - von) / 2, "cm": (vop + von) / 2 - mid,
            "vref": vref, "dcc": dcc}


def quiet_time(data, at, ends):
    """Shortest time from a read instant until VOP or VON moves by more than SETTLE_BAND.

    Each output is followed from its value at the read instant to the sample
    boundary and half a period past it. An output that stays in the band that
    long counts as quiet to the end of that span."""
    t = column(data, "time")
    shortest = math.inf
    for start, end in zip(at, ends):
        span = (t > start) & (t <= end + HALF_PERIOD)
        if np.count_nonzero(span) < 2:
            raise MeasureError("no data after a read instant")
        times = t[span]
        for name in ("v(vop)", "v(von)"):
            values = column(data, name)
            moved = np.nonzero(np.abs(values[span] - np.interp(start, t, values)) > SETTLE_BAND)[0]
            quiet = times[moved[0]] - start if len(moved) else end + HALF_PERIOD - start
            shortest = min(shortest, quiet)
    return shortest


def pairs(values):
    """Mean of each sample with the one before it (an even and an odd sample)."""
    return (values[1:] + values[:-1]) / 2


def segments(dcc):
    """Index ranges [start, end) of runs of equal dC/C."""
    rounded = np.round(dcc, 4)
    edges = [0] + [i for i in range(1, len(rounded)) if rounded[i] != rounded[i - 1]] + [len(rounded)]
    return [(edges[i], edges[i + 1]) for i in range(len(edges) - 1)]


def loop_gain(values):
    """L from the ratio of successive errors, e[k+1] = (1 - L) e[k], of single samples.

    values runs from the held state to the settled one. Each sample is taken
    against the last sample of its own parity, which removes the hold stage's
    common-mode offset that the chop adds with alternating sign.
    """
    values = np.asarray(values)
    if len(values) < 6:
        raise MeasureError("too few samples to estimate L")
    parity_last = np.where((len(values) - 1 - np.arange(len(values))) % 2 == 0, values[-1], values[-2])
    errors = values - parity_last
    moving = [k for k in range(len(errors) - 1) if abs(errors[k + 1]) < 0.9 * abs(errors[k])]
    if not moving:
        raise MeasureError("the error never shrinks")
    big = np.abs(errors) > max(5e-5, 2e-4 * np.max(np.abs(errors)))
    ratios = [errors[k + 1] / errors[k] for k in range(moving[0], len(errors) - 2) if big[k] and big[k + 1]]
    if len(ratios) < 2:
        raise MeasureError("too few settling samples to estimate L")
    return 1.0 - float(np.median(ratios))


def step_name(dcc):
    return f"{dcc:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")


def step_reading(vo_pair, start, end, dcc, vref):
    """Reading of one step of a staircase from its last even-odd pair.

    The step has settled when that pair and the one before it, the pair of
    the two samples before, differ by at most SETTLE_BAND. An unsettled step
    keeps both pairs as its possible readings."""
    if end - start < 4:
        raise MeasureError("a step needs four samples for two even-odd pairs")
    last, before = vo_pair[end - 1], vo_pair[end - 3]
    moving = abs(last - before)
    settled = moving <= SETTLE_BAND
    readings = [last] if settled else [last, before]
    error = max((reading - vref * dcc for reading in readings), key=abs)
    return {"dcc": dcc, "vo": last, "error": error, "readings": readings, "moving": moving, "settled": settled,
            "start": start, "end": end, "vref": vref}


def conversion(data, vdd, vddl, run_start, strobe, wake=True):
    """Figures of a staircase run: settled Vo of each step against Vref dC/C.

    With wake, the first step is the wake-up from EN, and the time to settle
    and the first VALID are read on it too.
    """
    s = samples(data, strobe, vdd / 2, vddl / 2)
    vo_pair = pairs(s["vo"])
    t_pair = s["t"][1:]
    dcc = s["dcc"][1:]
    steps = []
    for start, end in segments(dcc):
        if end - start < 4:
            continue
        steps.append(step_reading(vo_pair, start, end, dcc[end - 1], s["vref"][end]))
    if len(steps) < 2:
        raise MeasureError("fewer than two steps of four samples")
    figures = {}
    plus = [x for x in steps if abs(x["dcc"] - 0.2) < 1e-3]
    minus = [x for x in steps if abs(x["dcc"] + 0.2) < 1e-3]
    if not plus or not minus:
        raise MeasureError("the run has no step at dC/C = +0.2 and -0.2")
    plus, minus = plus[0], minus[0]
    # an unsettled step is read at either of its last two pairs, whichever is worse
    span = plus["vref"] * 0.2 - minus["vref"] * -0.2
    slopes = [(high - low) / span for high in plus["readings"] for low in minus["readings"]]
    figures["gain_error_pct"] = max(abs(slope - 1) for slope in slopes) * 100
    figures["offset_mv"] = (plus["vo"] + minus["vo"]) / 2 * 1e3
    figures["reading_error_mv"] = max(abs(x["error"]) for x in steps) * 1e3
    figures["unsettled_steps"] = sum(not x["settled"] for x in steps)
    for x in steps:
        figures[f"settle_mv_at_{step_name(x['dcc'])}"] = x["moving"] * 1e3
        if not x["settled"]:
            print(f"step {x['dcc']:+.2f} has not settled: its last two pairs differ by {x['moving'] * 1e3:.4f} mV, "
                  f"more than {SETTLE_BAND * 1e3:.4f} mV", file=sys.stderr)

    # wake-up on the first step, from EN
    first = steps[0]
    window = slice(first["start"], first["end"])
    errors = vo_pair[window] - first["vo"]
    times = t_pair[window]
    single = s["vo"][1:][window]
    figures["loop_gain"] = loop_gain(single[times > run_start])
    figures["hold_cm_offset_mv"] = float(np.mean(s["cm"][first["end"] - 1:first["end"] + 1])) * 1e3
    for x in steps:
        figures[f"vo_mv_at_{step_name(x['dcc'])}"] = x["vo"] * 1e3
    if not wake:
        return figures

    # a first step that never stays in the band gives no wake-up time, and its row fails unmeasured
    outside = np.nonzero(np.abs(errors) > WAKE_BAND)[0]
    if not first["settled"] or (len(outside) and outside[-1] + 1 >= len(errors) - 1):
        print("the first step does not stay within 0.1 % of full scale of its last pair: no wake-up time",
              file=sys.stderr)
        return figures
    settled_at = times[outside[-1] + 1] if len(outside) else times[0]
    figures["wakeup_us"] = (settled_at - run_start) * 1e6

    # first VALID after EN, and the error of the sample that it marks
    t = column(data, "time")
    rises = crossings(t, column(data, "v(valid)"), vddl / 2, falling=False)
    rises = rises[rises > run_start]
    if len(rises) == 0:
        raise MeasureError("VALID never rises after EN")
    marked = np.nonzero(t_pair > rises[0])[0]
    if len(marked) == 0 or marked[0] >= first["end"]:
        raise MeasureError("the first VALID falls outside the first step")
    figures["valid_after_en_us"] = (rises[0] - run_start) * 1e6
    figures["valid_error_mv"] = abs(float(vo_pair[marked[0]] - first["vo"])) * 1e3

    # single samples that the next stage takes, from the first VALID on: the
    # last two pairs of each step, and every sample, which includes the first
    # ones after the staircase's instant steps of dC/C
    vcm = np.interp(s["at"], t, column(data, "v(vcm)"))
    given = s["t"] > rises[0]
    held = np.zeros(len(given), dtype=bool)
    for x in steps:
        held[x["end"] - 3:x["end"] + 1] = True
    held &= given
    if not np.any(held):
        raise MeasureError("no settled sample after the first VALID")
    figures["vop_swing_mv"] = float(np.max(np.abs(s["vop"][held] - vcm[held]))) * 1e3
    figures["von_swing_mv"] = float(np.max(np.abs(s["von"][held] - vcm[held]))) * 1e3
    figures["output_swing_mv"] = max(figures["vop_swing_mv"], figures["von_swing_mv"])
    peaks = np.maximum(np.abs(s["vop"][given] - vcm[given]), np.abs(s["von"][given] - vcm[given]))
    figures["output_peak_mv"] = float(np.max(peaks)) * 1e3
    return figures


def open_sensor(data, vdd, vddl, strobe):
    """Drift with the sensor open, and recovery after EN toggles with it restored.

    The settled Vo before the sensor opens is the reference for the recovery.
    Vo is read in even and odd pairs, which takes out the chop's alternation.
    """
    t = column(data, "time")
    opened = crossings(t, column(data, "v(sel)"), 0.5, falling=True)
    en_rise = crossings(t, column(data, "v(en)"), vddl / 2, falling=False)
    en_fall = crossings(t, column(data, "v(en)"), vddl / 2, falling=True)
    if len(opened) != 1 or len(en_rise) != 2 or len(en_fall) != 1:
        raise MeasureError("the run must open the sensor once and toggle EN once")
    if not en_rise[0] < opened[0] < en_fall[0] < en_rise[1]:
        raise MeasureError("the sensor must open while converting, before EN falls")
    s = samples(data, strobe, vdd / 2, vddl / 2)
    first, second = s["t"][:-1], s["t"][1:]
    vo_pair = pairs(s["vo"])

    before = np.nonzero(second < opened[0])[0]
    during = np.nonzero((first > opened[0]) & (second < en_fall[0]))[0]
    after = np.nonzero(first > en_rise[1])[0]
    if len(before) < 2 or len(during) < 4 or len(after) < 4:
        raise MeasureError("too few samples before, during or after the opening")
    reference = vo_pair[before[-1]]
    figures = {"vo_before_mv": reference * 1e3}

    sample_index = (second[during] - second[during[0]]) / SAMPLE
    slope = np.polyfit(sample_index, vo_pair[during], 1)[0]
    figures["drift_uv_per_sample"] = slope * 1e6
    figures["drift_mv"] = (vo_pair[during[-1]] - reference) * 1e3

    errors = np.abs(vo_pair[after] - reference)
    outside = np.nonzero(errors > WAKE_BAND)[0]
    if len(outside) and outside[-1] + 1 >= len(errors) - 1:
        raise MeasureError("Vo has not come back within 0.1 % of full scale")
    back = second[after][outside[-1] + 1] if len(outside) else second[after][0]
    figures["recovery_samples"] = math.ceil((back - en_rise[1]) / SAMPLE - 1e-6)
    figures["vo_after_mv"] = vo_pair[after[-1]] * 1e3
    return figures


def power(data, vdd, vddl, start, stop):
    t = column(data, "time")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("no data in the power window")
    p = -column(data, "i(vdda)") * vdd - column(data, "i(vddl)") * vddl
    tw, pw = t[window], p[window]
    energy = float(np.sum((pw[1:] + pw[:-1]) / 2 * np.diff(tw)))
    return energy / (tw[-1] - tw[0])


# benches

def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def staircase_run(folder, name):
    """The data of a run from EN, its VDDL and the time EN rose."""
    data = load(os.path.join(folder, name))
    vddl = parameter("vddl")
    en = crossings(column(data, "time"), column(data, "v(en)"), vddl / 2, falling=False)
    if len(en) != 1:
        raise MeasureError("EN must rise once")
    return data, vddl, en[0]


def bench_channel(folder):
    data, vddl, en = staircase_run(folder, "channel.dat")
    vdd = parameter("vdd")
    figures = conversion(data, vdd, vddl, en, CHANNEL_STROBE)
    s = samples(data, CHANNEL_STROBE, vdd / 2, vddl / 2)
    figures["power_mw"] = power(data, vdd, vddl, s["t"][-9], s["t"][-1]) * 1e3
    running = s["t"] > en + 3 * SAMPLE
    figures["output_quiet_ns"] = quiet_time(data, s["at"][running], s["t"][running]) * 1e9
    return figures


def bench_output_hold(folder):
    """Quiet time of the held output after its read instant, over the samples of a short run from EN."""
    data, vddl, en = staircase_run(folder, "output_hold.dat")
    s = samples(data, CHANNEL_STROBE, parameter("vdd") / 2, vddl / 2)
    running = s["t"] > en + 3 * SAMPLE
    if np.count_nonzero(running) < 4:
        raise MeasureError("fewer than four samples after the integrator reset")
    return {"output_quiet_ns": quiet_time(data, s["at"][running], s["t"][running]) * 1e9,
            "samples": float(np.count_nonzero(running))}


def bench_testmode(folder):
    data, vddl, en = staircase_run(folder, "testmode.dat")
    # the wake-up row is the channel's; here the first step is a test setting
    figures = conversion(data, parameter("vdd"), vddl, en, CHANNEL_STROBE, wake=False)
    keys = ("gain_error_pct", "reading_error_mv", "offset_mv", "loop_gain", "hold_cm_offset_mv", "vo_mv_at_p020",
            "vo_mv_at_m020", "unsettled_steps", "settle_mv_at_p020", "settle_mv_at_m020")
    return {key: figures[key] for key in keys}


def bench_bias(folder):
    data = load(os.path.join(folder, "bias.dat"))
    t = column(data, "time")
    edge = crossings(t, column(data, "v(en_edge)"), parameter("vdd") / 2, falling=False)
    if len(edge) != 1:
        raise MeasureError("the enable edge must rise once")
    ramp_end = crossings(t, column(data, "v(vdda_ramp)"), 0.999 * parameter("vdd"), falling=False)
    if len(ramp_end) != 1:
        raise MeasureError("the supply ramp must end once")
    after_edge = settle_time(t, column(data, "i(vsense_edge)"), edge[0], 0.05)
    after_ramp = settle_time(t, column(data, "i(vsense_ramp)"), ramp_end[0], 0.05)
    return {"start_edge_us": after_edge * 1e6, "start_ramp_us": after_ramp * 1e6,
            "start_us": max(after_edge, after_ramp) * 1e6}


def bench_gm_offset(folder):
    data = load(os.path.join(folder, "gm_offset.dat"))
    vdd = parameter("vdd")
    t = column(data, "time")
    ends = crossings(t, column(data, "v(pl_pm)"), vdd / 2, falling=True)
    at = ends - 1e-9
    diff = np.interp(at, t, column(data, "v(int_p)")) - np.interp(at, t, column(data, "v(int_n)"))
    step = np.interp(at, t, column(data, "v(step)"))
    # odd samples integrate with the gm sign flipped, signal and offset alike;
    # the parity is read inside phi3 from the hold pair that drives F, clear of its edges
    sign = np.where(np.interp(ends - 200e-9, t, column(data, "v(hold_b)")) > vdd / 2, -1.0, 1.0)
    if np.any(sign[1:] == sign[:-1]):
        raise MeasureError("the sample parity does not alternate")
    moves = np.diff(diff) * sign[1:]
    applied = step[1:]
    driven_at = np.nonzero(np.abs(applied) >= 1e-6)[0]
    if len(driven_at) < 2 or driven_at[0] < 4:
        raise MeasureError("too few samples with and without the step")
    # an even and an odd sample on each side of the step, and the pair before
    # the quiet one; a pair cancels any move that does not follow the chop, as
    # Vo's pairs do
    quiet = moves[driven_at[0] - 2:driven_at[0]]
    before = moves[driven_at[0] - 4:driven_at[0] - 2]
    driven = moves[driven_at[:2]]
    gain = float((np.mean(driven) - np.mean(quiet)) / np.mean(applied[driven_at[:2]]))
    if gain <= 0:
        raise MeasureError("the integrator moves against the applied step")
    # each quiet sample against the one of its parity two samples before, at pm
    settle = float(np.max(np.abs(quiet - before))) / gain
    offset = abs(float(np.mean(quiet)) / gain)
    if settle > OFFSET_SETTLE_BAND:
        print(f"a quiet sample differs from the one before it of its parity by {settle * 1e3:.4f} mV at pm, more than "
              f"{OFFSET_SETTLE_BAND * 1e3:g} mV; the offset of {offset * 1e3:.4f} mV is not settled and reads "
              f"{UNSETTLED_MV:g} mV", file=sys.stderr)
        offset = UNSETTLED_MV * 1e-3
    # summing-node common mode at the end of phi3, from the last quiet samples to the last sample
    cm = (np.interp(at, t, column(data, "v(sum_p)")) + np.interp(at, t, column(data, "v(sum_n)"))) / 2
    cm = cm - np.interp(at, t, column(data, "v(vcm)"))
    return {"offset_mv": offset * 1e3, "gain_per_sample": gain, "settle_mv": settle * 1e3,
            "summing_cm_mv": float(cm[-1]) * 1e3, "summing_cm_drift_mv": float(cm[-1] - cm[driven_at[0] - 2]) * 1e3}


def bench_loops(folder):
    data = load(os.path.join(folder, "loops.dat"))
    f = column(data, "frequency")
    if f[0] > 100:
        raise MeasureError("the sweep must start below 100 Hz for the dc gain")
    # margins from 1 kHz up: below it the bench's dc paths and, at 125 C, the
    # leakage of floating nodes add a lead that no loop of the channel has
    band = f >= 1e3
    figures = {}
    for loop, name in (("int", "integrator_pm_deg"), ("int_cm", "integrator_cm_pm_deg"), ("hold", "hold_pm_deg"),
                       ("hold_cm", "hold_cm_pm_deg"), ("gm", "gm_pm_deg"), ("gm_cm", "gm_cm_pm_deg")):
        figures[name] = phase_margin(f[band], column(data, f"re_{loop}")[band], column(data, f"im_{loop}")[band])
    gain = np.hypot(column(data, "re_open"), column(data, "im_open"))
    figures["integrator_dc_gain_db"] = 20 * math.log10(gain[0])
    return figures


def bench_open_sensor(folder):
    data = load(os.path.join(folder, "open_sensor.dat"))
    return open_sensor(data, parameter("vdd"), parameter("vddl"), CHANNEL_STROBE)


BENCHES = {"channel": bench_channel, "testmode": bench_testmode, "bias": bench_bias,
           "gm_offset": bench_gm_offset, "open_sensor": bench_open_sensor, "output_hold": bench_output_hold}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m benches.measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_folder())
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
