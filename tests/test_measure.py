import math
import os

import numpy as np
import pytest

from benches import loops, measure
from benches.measure import MeasureError

SAMPLE = 1.25e-6
VDDL = 1.2


# data files

def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "a.dat"
    write(path, ["time", "v(x)"], [[0, 1.5], [1e-9, 2.5], [2e-9, 3.5]])
    data = measure.load(path)
    assert list(data["v(x)"]) == [1.5, 2.5, 3.5]


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "none.dat")


def test_load_refuses_garbled_numbers(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v(x)\n0 1\n1e-9 abc\n2e-9 3\n")
    with pytest.raises(MeasureError):
        measure.load(path)


def test_load_refuses_short_rows(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v(x)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(MeasureError):
        measure.load(path)


# settling

def test_settle_time_of_a_first_order_step():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    start = 2e-6
    y = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    # 5 % band: tau ln 20
    assert measure.settle_time(t, y, start, 0.05) == pytest.approx(tau * math.log(20), rel=0.01)


def test_settle_time_refuses_a_signal_that_never_settles():
    t = np.linspace(0, 10e-6, 1001)
    y = 1 + 0.5 * np.sin(2 * math.pi * t / 3e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(t, y, 0.0, 0.05)


def test_bias_start_takes_the_later_of_the_two(tmp_path, monkeypatch):
    t = np.linspace(0, 20e-6, 4001)
    edge = np.where(t < 2e-6, 0.0, 3.3)
    ramp = np.clip((t - 1e-6) / 1e-6, 0, 1) * 3.3
    for slow_first in (True, False):
        tau_edge, tau_ramp = (1e-6, 0.2e-6) if slow_first else (0.2e-6, 1e-6)
        i_edge = np.where(t < 2e-6, 0.0, -2.5e-6 * (1 - np.exp(-(t - 2e-6) / tau_edge)))
        i_ramp = np.where(t < 2e-6, 0.0, -2.5e-6 * (1 - np.exp(-(t - 2e-6) / tau_ramp)))
        write(tmp_path / "bias.dat", ["time", "v(en_edge)", "v(vdda_ramp)", "i(vsense_edge)", "i(vsense_ramp)"],
              np.column_stack([t, edge, ramp, i_edge, i_ramp]))
        monkeypatch.setenv("SIGNOFF_VDD", "3.3")
        figures = measure.bench_bias(str(tmp_path))
        assert figures["start_us"] == pytest.approx(1.0 * math.log(20), rel=0.02)


# phase margin

def test_phase_margin_of_an_integrator_with_one_pole():
    # T = 1 / (s (1 + s)): crossing at 0.786 rad/s, margin 51.8 degrees
    w = np.logspace(-3, 2, 2001)
    s = 1j * w
    loop = 1 / (s * (1 + s))
    assert measure.phase_margin(w, loop.real, loop.imag) == pytest.approx(51.83, abs=0.1)


def test_phase_margin_of_a_single_pole():
    w = np.logspace(0, 8, 2001)
    loop = 1e4 / (1 + 1j * w / 10)
    assert measure.phase_margin(w, loop.real, loop.imag) == pytest.approx(90.006, abs=0.002)


def test_phase_margin_refuses_positive_feedback():
    w = np.logspace(-3, 2, 201)
    s = 1j * w
    loop = -1 / (s * (1 + s))
    with pytest.raises(MeasureError):
        measure.phase_margin(w, loop.real, loop.imag)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    w = np.logspace(0, 3, 101)
    loop = 1e3 / (1 + 1j * w / 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(w, loop.real, loop.imag)


# channel staircase

STROBE = measure.CHANNEL_STROBE
VDD = 3.3


def clock(t, boundary0):
    """25.6 MHz clock whose rising edges fall on the sample boundaries."""
    phase = ((t - boundary0) / (SAMPLE / 32)) % 1.0
    return np.where(phase < 0.5, VDDL, 0.0)


def staircase(gain=1.005, offset=0.5e-3, loop=0.9, chop=2e-3, cm=3e-3, steps=((0.25, 16), (0.2, 10), (-0.2, 10)),
              run_sample=6, valid_sample=14, worst_first=False, kick_vop=8e-3):
    """A synthetic channel run: Vo settles geometrically on each step, alternates by the chop residue."""
    vref = 0.9
    boundary0 = 1.40675e-6
    en_time = boundary0 + 2e-9
    per_sample = 640
    dt = SAMPLE / per_sample
    schedule = []
    for value, count in steps:
        schedule += [value] * count
    total = len(schedule) + 1
    t = np.arange(0, boundary0 + total * SAMPLE, dt)
    held = np.zeros(total + 1)
    pair = np.zeros(total + 1)
    y = 0.0
    for k in range(1, total):
        x = schedule[k - 1]
        if k >= run_sample:
            target = gain * vref * x + offset
            if worst_first and x > 0.22:
                target = vref * x
            y = y + loop * (target - y)
        held[k] = y + (chop if k % 2 else -chop)
        pair[k] = y
    sample = np.floor((t - boundary0) / SAMPLE).astype(int)
    slot = ((t - boundary0) / SAMPLE - sample) * per_sample
    index = np.clip(sample, 0, total)
    vo = held[index]
    # outside phi3 vo carries a kick that a read at the wrong edge would catch
    vo = np.where(slot < 430, vo + 20e-3, vo)
    vo = np.where(sample < 1, 0.0, vo)
    # a kick after the read instant lands on VOP alone
    kick = np.where((sample >= 1) & (slot >= 613), kick_vop, 0.0)
    phi3 = (sample >= 1) & (slot >= 43 * 10)
    dcc = np.array([schedule[i - 1] if 1 <= i <= len(schedule) else schedule[0] for i in index])
    # the dC/C label moves mid-phi1, as in the deck
    dcc_late = np.array([schedule[min(max(i - 1, 0), len(schedule) - 1)] for i in np.where(slot < 100, index - 1, index)])
    data = {
        "time": t,
        "v(vop)": 1.5 + cm + vo + kick,
        "v(von)": 1.5 + cm - vo,
        STROBE: np.where(phi3, VDD, 0.0),
        "v(clk)": clock(t, boundary0),
        "v(vcm)": np.full_like(t, 1.5),
        "v(valid)": np.where(phi3 & (sample >= valid_sample), VDDL, 0.0),
        "v(refp)": np.full_like(t, 2.4),
        "v(refn)": np.full_like(t, 0.6),
        "v(dcc)": dcc_late,
        "v(en)": np.where(t > en_time, VDDL, 0.0),
    }
    return data, en_time, pair


def test_conversion_of_a_known_staircase():
    data, en_time, pair = staircase()
    figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
    assert figures["gain_error_pct"] == pytest.approx(0.5, abs=0.01)
    # worst step is +0.25: 0.005 * 0.9 * 0.25 + 0.5 mV
    assert figures["reading_error_mv"] == pytest.approx(1.625, abs=0.01)
    assert figures["loop_gain"] == pytest.approx(0.9, abs=0.01)
    assert figures["hold_cm_offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=0.01)
    # pairs settle to 0.1 % of full scale once 0.1^k * 226.6 mV, averaged with
    # the sample before, is under 0.225 mV: the pair ending at sample 6 + 3
    first_settled = 1.40675e-6 + (6 + 3 + 1) * SAMPLE
    assert figures["wakeup_us"] == pytest.approx((first_settled - en_time) * 1e6, abs=0.05)
    # VALID rises in phi3 of sample 14
    assert figures["valid_after_en_us"] == pytest.approx((1.40675e-6 + (14 + 430 / 640) * SAMPLE - en_time) * 1e6, abs=0.01)
    assert figures["valid_error_mv"] == pytest.approx(abs((pair[14] + pair[13]) / 2 - (pair[16] + pair[15]) / 2) * 1e3, abs=1e-4)


def test_conversion_reads_the_error_at_an_early_valid():
    data, en_time, pair = staircase(loop=0.5, valid_sample=8, steps=((0.25, 26), (0.2, 20), (-0.2, 20)))
    figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
    expected = abs((pair[8] + pair[7]) / 2 - (pair[26] + pair[25]) / 2) * 1e3
    assert expected > 1
    assert figures["valid_error_mv"] == pytest.approx(expected, rel=1e-3)


# settled steps

def last_pairs(pair, end):
    """The last even-odd pair of a step that ends at pair index end, and the pair before it."""
    return (pair[end + 1] + pair[end]) / 2, (pair[end - 1] + pair[end - 2]) / 2


def test_settled_steps_are_read_at_their_last_pair():
    data, en_time, pair = staircase()
    figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
    assert figures["unsettled_steps"] == 0
    # L = 0.9 leaves 1e-2 of the error every two samples: 0.4 V * 0.9 * 1e-8 is far under the band
    last, before = last_pairs(pair, 34)
    assert figures["settle_mv_at_m020"] == pytest.approx(abs(last - before) * 1e3, abs=1e-6)
    assert figures["settle_mv_at_m020"] < 1e-3


@pytest.mark.parametrize("short_first", [True, False])
def test_a_creeping_step_is_named_and_read_at_its_worse_pair(short_first, capsys):
    # at L = 0.5 a 0.36 V step leaves 0.36 V * 0.5^6 = 5.6 mV after six samples, and 1.4 uV after eighteen
    steps = ((0.25, 30), (0.2, 7), (-0.2, 18)) if short_first else ((0.25, 30), (0.2, 18), (-0.2, 7))
    data, en_time, pair = staircase(loop=0.5, offset=0.0, steps=steps)
    figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
    assert figures["unsettled_steps"] == 1
    creeping, settled = ("p020", "m020") if short_first else ("m020", "p020")
    # the run's last sample carries no pair, so the last step ends a sample early
    end_plus, end_minus = (36, 53) if short_first else (47, 53)
    plus, plus_before = last_pairs(pair, end_plus)
    minus, minus_before = last_pairs(pair, end_minus)
    moving = abs(plus - plus_before) if short_first else abs(minus - minus_before)
    assert figures[f"settle_mv_at_{creeping}"] == pytest.approx(moving * 1e3, rel=1e-3)
    assert figures[f"settle_mv_at_{creeping}"] > 1
    assert figures[f"settle_mv_at_{settled}"] < measure.SETTLE_BAND * 1e3
    assert f"step {'+0.20' if short_first else '-0.20'} has not settled" in capsys.readouterr().err
    # the pair before is farther from the target, and so from Vref dC/C
    if short_first:
        expected = abs((plus_before - minus) / 0.36 - 1) * 100
    else:
        expected = abs((plus - minus_before) / 0.36 - 1) * 100
    assert figures["gain_error_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["gain_error_pct"] > 1


def test_a_step_reading_takes_the_worse_of_its_two_pairs_in_either_order():
    vref = 0.9
    for last, before in ((0.1805, 0.1801), (0.1801, 0.1805)):
        pairs = np.array([0.1, 0.15, before, 0.17, last])
        reading = measure.step_reading(pairs, 0, 5, 0.2, vref)
        assert not reading["settled"]
        assert reading["error"] == pytest.approx(0.5e-3, abs=1e-9)
        assert reading["vo"] == last


def test_a_step_within_the_band_is_settled():
    band = measure.SETTLE_BAND
    pairs = np.array([0.1, 0.15, 0.18, 0.17, 0.18 + 0.9 * band])
    reading = measure.step_reading(pairs, 0, 5, 0.2, 0.9)
    assert reading["settled"] and reading["readings"] == [pairs[-1]]
    pairs[-1] = 0.18 + 1.1 * band
    assert not measure.step_reading(pairs, 0, 5, 0.2, 0.9)["settled"]


def test_a_step_of_three_samples_is_refused():
    with pytest.raises(MeasureError):
        measure.step_reading(np.array([0.1, 0.2, 0.3]), 0, 3, 0.2, 0.9)


def test_an_unsettled_first_step_gives_no_wake_up_time(capsys):
    data, en_time, _ = staircase(loop=0.5, steps=((0.25, 12), (0.2, 20), (-0.2, 20)))
    figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
    assert "wakeup_us" not in figures
    assert figures["unsettled_steps"] == 1
    assert "no wake-up time" in capsys.readouterr().err


def test_conversion_without_wake_needs_no_valid():
    data, en_time, _ = staircase(valid_sample=99)
    figures = measure.conversion(data, VDD, VDDL, en_time, STROBE, wake=False)
    assert "wakeup_us" not in figures and "valid_after_en_us" not in figures
    assert figures["gain_error_pct"] == pytest.approx(0.5, abs=0.01)
    with pytest.raises(MeasureError):
        measure.conversion(data, VDD, VDDL, en_time, STROBE)


def test_conversion_refuses_a_run_whose_valid_never_rises():
    data, en_time, _ = staircase(valid_sample=99)
    with pytest.raises(MeasureError):
        measure.conversion(data, VDD, VDDL, en_time, STROBE)


def test_conversion_takes_the_worst_step_in_either_order():
    data, en_time, _ = staircase(worst_first=True)
    # +0.25 is now exact, so the worst is +0.2: 0.005 * 0.9 * 0.2 + 0.5 mV
    assert measure.conversion(data, VDD, VDDL, en_time, STROBE)["reading_error_mv"] == pytest.approx(1.4, abs=0.01)
    data, en_time, _ = staircase(steps=((0.2, 16), (-0.2, 10), (0.25, 10)))
    assert measure.conversion(data, VDD, VDDL, en_time, STROBE)["reading_error_mv"] == pytest.approx(1.625, abs=0.01)


def test_conversion_sees_a_gain_below_one_as_an_error_too():
    data, en_time, _ = staircase(gain=0.99, offset=0.0)
    assert measure.conversion(data, VDD, VDDL, en_time, STROBE)["gain_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_conversion_estimates_a_slow_and_an_underdamped_loop():
    for loop in (0.45, 1.4):
        data, en_time, _ = staircase(loop=loop, steps=((0.25, 30), (0.2, 30), (-0.2, 30)))
        assert measure.conversion(data, VDD, VDDL, en_time, STROBE)["loop_gain"] == pytest.approx(loop, abs=0.01)


def test_conversion_keeps_the_sign_of_the_offset():
    data, en_time, _ = staircase(offset=-0.8e-3)
    assert measure.conversion(data, VDD, VDDL, en_time, STROBE)["offset_mv"] == pytest.approx(-0.8, abs=0.01)


def test_conversion_refuses_a_run_without_both_signs():
    data, en_time, _ = staircase(steps=((0.2, 16), (0.25, 10)))
    with pytest.raises(MeasureError):
        measure.conversion(data, VDD, VDDL, en_time, STROBE)


def test_samples_are_read_a_period_and_a_half_before_the_boundary():
    # an 8 mV kick on VOP alone after the read instant would move Vo by 4 mV
    for kick in (8e-3, -8e-3):
        data, en_time, _ = staircase(kick_vop=kick)
        figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
        assert figures["gain_error_pct"] == pytest.approx(0.5, abs=0.01)
        assert figures["reading_error_mv"] == pytest.approx(1.625, abs=0.01)


def test_samples_refuse_a_run_without_its_clock():
    data, en_time, _ = staircase()
    del data["v(clk)"]
    with pytest.raises(MeasureError):
        measure.conversion(data, VDD, VDDL, en_time, STROBE)


def test_samples_refuse_a_clock_out_of_step_with_the_boundaries():
    data, en_time, _ = staircase()
    # a clock 7 % fast drifts through every lead within a few samples
    t = data["time"]
    data["v(clk)"] = np.where(((t - 1.40675e-6) / (SAMPLE / 32 / 1.07)) % 1.0 < 0.5, VDDL, 0.0)
    with pytest.raises(MeasureError):
        measure.conversion(data, VDD, VDDL, en_time, STROBE)


def test_output_swing_of_single_samples_from_the_first_valid():
    # single samples carry Vo, the chop of 2 mV and the common mode of 3 mV;
    # +0.25 reads 0.25 * 0.9 * 1.005 + 0.5 mV once settled
    settled = 0.25 * 0.9 * 1.005 + 0.5e-3
    for cm in (3e-3, -3e-3):
        data, en_time, _ = staircase(cm=cm, kick_vop=0.0)
        figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
        wider, narrower = ("vop_swing_mv", "von_swing_mv") if cm > 0 else ("von_swing_mv", "vop_swing_mv")
        assert figures[wider] == pytest.approx((settled + 2e-3 + 3e-3) * 1e3, abs=0.01)
        assert figures[narrower] == pytest.approx((settled + 2e-3 - 3e-3) * 1e3, abs=0.01)
        assert figures["output_swing_mv"] == figures[wider]


def test_output_peak_takes_the_overshoot_after_a_step():
    # L = 1.4 overshoots the 0.36 V step from +0.2 to -0.2 by 0.4 of it in its
    # first sample; the settled swing stays with the last two pairs of each step
    data, en_time, pair = staircase(loop=1.4, offset=0.0, chop=0.0, cm=0.0, kick_vop=0.0,
                                    steps=((0.25, 30), (0.2, 30), (-0.2, 30)))
    figures = measure.conversion(data, VDD, VDDL, en_time, STROBE)
    settled = 0.25 * 0.9 * 1.005
    assert figures["output_swing_mv"] == pytest.approx(settled * 1e3, abs=0.01)
    overshoot = 0.2 * 0.9 * 1.005 + 0.4 * 0.4 * 0.9 * 1.005
    assert figures["output_peak_mv"] == pytest.approx(overshoot * 1e3, abs=0.01)


def test_output_swing_needs_vcm():
    data, en_time, _ = staircase()
    del data["v(vcm)"]
    with pytest.raises(MeasureError):
        measure.conversion(data, VDD, VDDL, en_time, STROBE)


def quiet_record(first, second, names=("v(vop)", "v(von)")):
    """A record held at 1.7 and 1.3 V that moves by 1 mV at two times after a read instant at 10 ns."""
    t = np.arange(0, 60e-9, 0.1e-9)
    data = {"time": t, "v(vop)": np.full_like(t, 1.7), "v(von)": np.full_like(t, 1.3)}
    for name, at in zip(names, (first, second)):
        data[name] = data[name] + np.where(t >= 10e-9 + at, 1e-3, 0.0)
    return data


def test_quiet_time_is_the_first_move_of_either_output():
    for names in (("v(vop)", "v(von)"), ("v(von)", "v(vop)")):
        data = quiet_record(5e-9, 12e-9, names)
        assert measure.quiet_time(data, [10e-9], [30e-9]) == pytest.approx(5e-9, abs=0.11e-9)


def test_quiet_time_ignores_moves_inside_the_band():
    data = quiet_record(5e-9, 12e-9)
    data["v(vop)"] = 1.7 + np.where(data["time"] >= 15e-9, 0.5 * measure.SETTLE_BAND, 0.0)
    assert measure.quiet_time(data, [10e-9], [30e-9]) == pytest.approx(12e-9, abs=0.11e-9)


def test_quiet_time_of_a_still_output_runs_past_the_boundary():
    data = quiet_record(1.0, 1.0)
    assert measure.quiet_time(data, [10e-9], [30e-9]) == pytest.approx(20e-9 + measure.HALF_PERIOD, abs=1e-12)


def test_quiet_time_refuses_a_record_that_ends_at_the_read():
    data = quiet_record(5e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.quiet_time(data, [59.95e-9], [70e-9])


def test_conversion_refuses_a_run_without_its_strobe():
    data, en_time, _ = staircase()
    del data[STROBE]
    with pytest.raises(MeasureError):
        measure.conversion(data, VDD, VDDL, en_time, STROBE)


def test_channel_bench_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasureError):
        measure.bench_channel(str(tmp_path))


def test_command_exits_non_zero_on_a_missing_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure", "channel"]) == 1


# gm offset

def offset_run(offset, gain, step=1e-3, unchopped=0.0, extra=None):
    """A synthetic gm_offset run laid out as the deck: two reset samples, one to settle, two quiet pairs, then
    the step in samples 7 and 8; extra adds a move to single samples."""
    per_sample = 640
    dt = SAMPLE / per_sample
    total = 9
    t = np.arange(0, total * SAMPLE + 20e-9, dt)
    sample = np.minimum(np.floor(t / SAMPLE).astype(int), total - 1)
    slot = (t / SAMPLE - sample) * per_sample
    index = np.arange(total)
    applied = np.where(index >= 7, step, 0.0)
    # odd samples integrate with the opposite sign
    sign = np.where(index % 2 == 1, -1.0, 1.0)
    moves = np.where(index >= 2, offset, 0.0) + gain * applied
    if extra:
        for k, value in extra.items():
            moves[k] += value
    # a move that keeps its sign whatever the chop, as a summing-node leak would
    raw = moves * sign + np.where(index >= 2, unchopped, 0.0)
    level = np.concatenate(([0.0], np.cumsum(raw)))
    # the integrator ramps in phi2 and phi3 and carries an alternating kick
    # until phi3, which a read at the wrong pl_pm edge would catch
    ramp = np.clip((slot - 215) / 405, 0.0, 1.0)
    kick = np.where(slot < 430, 20e-3 * sign[sample], 0.0)
    diff = level[sample] + raw[sample] * ramp + kick
    return {
        "time": t,
        "v(int_p)": 1.5 + diff / 2,
        "v(int_n)": 1.5 - diff / 2,
        "v(pl_pm)": np.where((slot >= 430) & (t < total * SAMPLE), 3.3, 0.0),
        "v(step)": np.where(slot >= 210, applied[sample], 0.0),
        "v(sum_p)": 1.5 + 2e-3 + diff * 1e-3,
        "v(sum_n)": 1.5 + 2e-3 - diff * 1e-3,
        "v(vcm)": np.full_like(t, 1.5),
        "v(hold_b)": np.where((sample % 2 == 1) & (slot >= 10), 3.3, 0.0),
    }


def gm_offset(tmp_path, monkeypatch, data):
    write(tmp_path / "gm_offset.dat", list(data), np.column_stack(list(data.values())))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return measure.bench_gm_offset(str(tmp_path))


def test_gm_offset_of_a_known_drift(tmp_path, monkeypatch):
    # 1.35 mV a sample at 2.7 per volt is 0.5 mV at pm
    figures = gm_offset(tmp_path, monkeypatch, offset_run(1.35e-3, 2.7, extra={2: 5e-3}))
    assert figures["offset_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["gain_per_sample"] == pytest.approx(2.7, rel=0.02)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["summing_cm_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["summing_cm_drift_mv"] == pytest.approx(0.0, abs=0.01)


def test_gm_offset_sees_a_drifting_summing_node(tmp_path, monkeypatch):
    data = offset_run(1.35e-3, 2.7)
    drift = data["time"] * 1e3
    data["v(sum_p)"] = data["v(sum_p)"] + drift
    data["v(sum_n)"] = data["v(sum_n)"] + drift
    figures = gm_offset(tmp_path, monkeypatch, data)
    # 1 mV per us from the end of sample 4 to the end of sample 8, the last
    assert figures["summing_cm_drift_mv"] == pytest.approx(4 * 1.25, rel=0.02)


def test_gm_offset_is_blind_to_a_move_that_ignores_the_chop(tmp_path, monkeypatch):
    figures = gm_offset(tmp_path, monkeypatch, offset_run(1.35e-3, 2.7, unchopped=1e-3))
    assert figures["offset_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=1e-4)


def test_gm_offset_of_either_sign_is_a_magnitude(tmp_path, monkeypatch):
    figures = gm_offset(tmp_path, monkeypatch, offset_run(-2.7e-3, 2.7))
    assert figures["offset_mv"] == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("late", [3, 4])
def test_gm_offset_takes_the_worse_parity_to_settle(tmp_path, monkeypatch, late):
    # 0.054 mV on one sample before the quiet pair is 0.02 mV at pm, and
    # 0.0135 mV on the other sample of that pair 0.005 mV
    early = 7 - late
    figures = gm_offset(tmp_path, monkeypatch, offset_run(1.35e-3, 2.7, extra={late: 0.054e-3, early: 0.0135e-3}))
    assert figures["settle_mv"] == pytest.approx(0.02, rel=0.02)
    assert figures["offset_mv"] == measure.UNSETTLED_MV


def test_gm_offset_reads_a_run_settled_inside_the_band(tmp_path, monkeypatch):
    figures = gm_offset(tmp_path, monkeypatch, offset_run(1.35e-3, 2.7, extra={5: 0.0135e-3}))
    assert figures["settle_mv"] == pytest.approx(0.005, rel=0.02)
    # the quiet pair also sets the gain, 2.69325 per sample
    assert figures["offset_mv"] == pytest.approx(0.50376, rel=1e-3)


def test_gm_offset_undoes_the_sign_of_odd_samples(tmp_path, monkeypatch):
    # read without the parity, the alternating moves would average to nothing
    data = offset_run(1.35e-3, 2.7)
    data["v(hold_b)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        gm_offset(tmp_path, monkeypatch, data)


def test_gm_offset_refuses_a_step_that_moves_the_wrong_way(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        gm_offset(tmp_path, monkeypatch, offset_run(1e-3, -2.7))


def test_gm_offset_refuses_a_run_without_both_quiet_pairs(tmp_path, monkeypatch):
    data = offset_run(1.35e-3, 2.7)
    keep = data["time"] >= 3 * SAMPLE
    with pytest.raises(MeasureError):
        gm_offset(tmp_path, monkeypatch, {name: values[keep] for name, values in data.items()})


def test_gm_offset_refuses_a_run_without_the_parity(tmp_path, monkeypatch):
    data = offset_run(1.35e-3, 2.7)
    del data["v(hold_b)"]
    with pytest.raises(MeasureError):
        gm_offset(tmp_path, monkeypatch, data)


def test_gm_offset_refuses_a_garbled_file(tmp_path, monkeypatch):
    data = offset_run(1.35e-3, 2.7)
    write(tmp_path / "gm_offset.dat", list(data), np.column_stack(list(data.values())))
    text = (tmp_path / "gm_offset.dat").read_text().splitlines()
    text[4000] = text[4000].replace("e", "x", 1)
    (tmp_path / "gm_offset.dat").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(MeasureError):
        measure.bench_gm_offset(str(tmp_path))


# loops

def loops_file(tmp_path, first_hz, swap=None):
    f = np.logspace(math.log10(first_hz), 9, 161)
    s = 1j * f / 1e6
    names = ["int", "int_cm", "hold", "hold_cm", "gm", "gm_cm", "open"]
    # integrating loops crossing near 1 MHz, a second pole at 1 MHz (51.8 degrees) or 10 MHz (84.3)
    loops = {"int": 1 / (s * (1 + s)), "int_cm": 1 / (s * (1 + s / 10)), "hold": 1 / (s * (1 + s)),
             "hold_cm": 1 / (s * (1 + s)), "gm": 1 / (s * (1 + s)), "gm_cm": 1 / (s * (1 + s)),
             "open": -3e4 / (1 + 1j * f / 300)}
    if swap:
        loops[swap[0]], loops[swap[1]] = loops[swap[1]], loops[swap[0]]
    columns = [f]
    header = ["frequency"]
    for name in names:
        columns += [loops[name].real, loops[name].imag]
        header += [f"re_{name}", f"im_{name}"]
    write(tmp_path / "loops.dat", header, np.column_stack(columns))


def test_loops_reads_each_margin_and_the_dc_gain(tmp_path):
    loops_file(tmp_path, 10)
    figures = measure.bench_loops(str(tmp_path))
    assert figures["integrator_pm_deg"] == pytest.approx(51.83, abs=0.2)
    assert figures["integrator_cm_pm_deg"] == pytest.approx(84.32, abs=0.1)
    assert figures["integrator_dc_gain_db"] == pytest.approx(89.5, abs=0.05)


def test_loops_keeps_each_margin_with_its_loop(tmp_path):
    loops_file(tmp_path, 10, swap=("int", "int_cm"))
    figures = measure.bench_loops(str(tmp_path))
    assert figures["integrator_pm_deg"] == pytest.approx(84.32, abs=0.1)
    assert figures["integrator_cm_pm_deg"] == pytest.approx(51.83, abs=0.2)


def test_loops_refuses_a_sweep_without_its_low_end(tmp_path):
    loops_file(tmp_path, 1e3)
    with pytest.raises(MeasureError):
        measure.bench_loops(str(tmp_path))


# loops groups

def group_table(frequency, names, value):
    table = {"frequency": frequency}
    for name in names:
        table[name] = np.full_like(frequency, value)
    return table


def test_loop_groups_merge_onto_one_axis():
    f = np.logspace(1, 9, 161)
    tables = [group_table(f, ["re_int", "im_int", "re_int_cm", "im_int_cm", "re_open", "im_open"], 1.0),
              group_table(f, ["re_hold", "im_hold", "re_hold_cm", "im_hold_cm"], 2.0),
              group_table(f, ["re_gm", "im_gm", "re_gm_cm", "im_gm_cm"], 3.0)]
    merged = loops.merge(tables)
    assert merged["re_int"][0] == 1.0 and merged["im_hold_cm"][5] == 2.0 and merged["re_gm_cm"][-1] == 3.0


def test_loop_groups_refuse_another_sweep():
    f = np.logspace(1, 9, 161)
    tables = [group_table(f, ["re_int", "im_int", "re_int_cm", "im_int_cm", "re_open", "im_open"], 1.0),
              group_table(f * 1.01, ["re_hold", "im_hold", "re_hold_cm", "im_hold_cm"], 2.0),
              group_table(f, ["re_gm", "im_gm", "re_gm_cm", "im_gm_cm"], 3.0)]
    with pytest.raises(MeasureError):
        loops.merge(tables)


def test_loop_groups_refuse_a_missing_loop():
    f = np.logspace(1, 9, 161)
    tables = [group_table(f, ["re_int", "im_int", "re_int_cm", "im_int_cm", "re_open", "im_open"], 1.0),
              group_table(f, ["re_hold", "im_hold", "re_hold_cm", "im_hold_cm"], 2.0),
              group_table(f, ["re_gm", "im_gm"], 3.0)]
    with pytest.raises(MeasureError):
        loops.merge(tables)


def test_loops_bench_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert loops.main() == 1
