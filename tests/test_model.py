import math
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from benches.measure import MeasureError
from model import parameters
from model.channel import Channel, ModelError, last_pair_step, nonlinearity_pct
from model.parameters import ParameterError

CASES = Path(__file__).resolve().parent / "cases"
VREF = 0.9
FULL_SCALE = 0.225


def ideal(**changes):
    values = parameters.read(CASES / "model_ideal.txt")
    values.update(changes)
    return Channel(values)


def linear_table(gain, span=1.0):
    return np.array([-span, span]), np.array([-gain * span, gain * span])


# parameter file

def test_the_ideal_file_reads_every_entry():
    values = parameters.read(CASES / "model_ideal.txt")
    assert values["c_pm"] == 4.4e-12
    assert list(values["gm_current"]) == [-50e-6, 50e-6]


def test_a_missing_entry_fails():
    with pytest.raises(ParameterError, match="c_int"):
        parameters.read(CASES / "model_missing.txt")


def test_a_garbled_entry_fails():
    with pytest.raises(ParameterError, match="c_pm"):
        parameters.read(CASES / "model_garbled.txt")


def test_a_falling_table_fails():
    with pytest.raises(ParameterError, match="hold_output"):
        parameters.read(CASES / "model_falling.txt")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        parameters.read(tmp_path / "none.txt")


def test_an_entry_given_twice_or_unknown_fails():
    text = (CASES / "model_ideal.txt").read_text()
    with pytest.raises(ParameterError, match="twice"):
        parameters.parse(text + "c_pm = 4e-12\n")
    with pytest.raises(ParameterError, match="unknown"):
        parameters.parse(text + "c_pmm = 4e-12\n")


def test_a_written_file_reads_back(tmp_path):
    values = parameters.read(CASES / "model_ideal.txt")
    parameters.write(tmp_path / "p.txt", values, "round trip")
    again = parameters.read(tmp_path / "p.txt")
    assert all(np.array_equal(values[name], again[name]) for name in values)


# settled Vo

@pytest.mark.parametrize("dcc", [-0.25, -0.2, 0.0, 0.1, 0.2, 0.25])
def test_ideal_blocks_give_vref_dcc(dcc):
    assert ideal().settled(dcc) == pytest.approx(VREF * dcc, abs=1e-12)


def test_loop_gain_of_the_ideal_file():
    # 50 uS x 390.625 ns x 0.95 x 2 pF / (4.5 pF x 2 x 4.5 pF)
    assert ideal().loop_gain() == pytest.approx(0.916281, rel=1e-5)


@pytest.mark.parametrize("coupling", [1.0, 0.9])
def test_finite_integrator_gain_gives_its_closed_form_error(coupling):
    # at balance the Gm stage replaces the charge that the summing node and the
    # Gm output conductance take each sample:
    # Vo = Vref dC/C / (1 + (Csum + 2 go Tint) / (A k L Cint))
    inputs, outputs = linear_table(100.0)
    channel = ideal(integrator_input=inputs, integrator_output=outputs, integrator_coupling=coupling,
                    c_sum=0.3e-12, gm_conductance=200e-9)
    leak = 0.3e-12 + 2 * 200e-9 * 390.625e-9
    error = leak / (100.0 * coupling * 0.916281 * 4.5e-12)
    assert channel.settled(0.2) == pytest.approx(VREF * 0.2 / (1 + error), rel=1e-6)
    assert error > 1e-3


def test_chop_takes_out_the_hold_common_mode_and_the_gm_offset():
    channel = ideal(hold_cm_offset=10e-3, gm_offset=2e-3)
    readings = channel.run(0.2, 200)
    assert abs(readings[-1] - readings[-2]) > 1e-3
    assert channel.settled(0.2) == pytest.approx(0.18, abs=1e-12)


def test_a_hold_stage_that_clips_compresses_vo():
    # the hold reaches 0.3 V of difference, so Vo stops near 0.15 V
    channel = ideal(hold_input=np.array([-1.0, -1e-9, 1e-9, 1.0]), hold_output=np.array([-0.3, -0.3, 0.3, 0.3]))
    assert channel.settled(0.1) == pytest.approx(0.09, abs=1e-9)
    assert channel.settled(0.25) == pytest.approx(0.15, abs=1e-6)
    dcc, vo = channel.transfer(21)
    assert nonlinearity_pct(dcc, vo, FULL_SCALE) > 5


def test_a_loop_gain_above_two_never_settles():
    with pytest.raises(ModelError):
        ideal(gm_current=np.array([-150e-6, 150e-6])).settled(0.2)


# noise

def test_seeded_noise_matches_the_density_of_its_draws():
    channel = ideal(gm_noise=2e-12, hold_noise_rms=50e-6, hold_noise_density=20e-9)
    parts = channel.noise_density()
    expected = math.sqrt(sum(x ** 2 for x in parts.values()))
    readings = channel.run(0.2, 40000, noise=np.random.default_rng(7))[100:]
    pairs = (readings[0::2] + readings[1::2]) / 2
    block = 25
    means = pairs[: len(pairs) // block * block].reshape(-1, block).mean(axis=1)
    # the mean of n samples at rate fs has variance S0 fs / (2 n) for a density S0 flat near dc
    density = math.sqrt(2 * np.var(means) * 2 * block * 1.25e-6)
    assert density == pytest.approx(expected, rel=0.12)


def test_ktc_of_the_proof_mass_alone():
    channel = ideal(c_plate=0.0)
    parts = channel.noise_density()
    # sqrt(kT x 4.4 pF) / 2 pF as rms a sample, sqrt(2 / 800 kHz) to a density
    kt = 1.380649e-23 * 300.15
    assert parts["ktc_pm"] == pytest.approx(math.sqrt(kt * 4.4e-12) / 2e-12 * math.sqrt(2 / 800e3), rel=1e-9)
    assert parts["ktc_plate"] == 0


# nonlinearity

def test_a_straight_line_has_no_nonlinearity():
    dcc = np.linspace(-0.25, 0.25, 21)
    assert nonlinearity_pct(dcc, 1.003 * VREF * dcc + 1e-3, FULL_SCALE) == pytest.approx(0, abs=1e-10)


def test_a_cubic_gives_its_known_figure():
    # over 21 even points the best line of b x^3 has the slope b h^2 x 25333/38500,
    # so the end points lie b h^3 x 13167/38500 off it, more than any point inside
    dcc = np.linspace(-0.25, 0.25, 21)
    b = 0.1e-2 * FULL_SCALE / (0.25 ** 3 * 13167 / 38500)
    assert nonlinearity_pct(dcc, VREF * dcc + b * dcc ** 3, FULL_SCALE) == pytest.approx(0.1, rel=1e-6)


def test_nonlinearity_takes_the_larger_end_in_either_order():
    # with h1 at +0.25 and h2 at -0.25 over 21 even points the end residuals are
    # (190 h1 + 19 h2) / 231 and (190 h2 + 19 h1) / 231
    dcc = np.linspace(-0.25, 0.25, 21)
    expected = (190 * 1e-3 + 19 * 0.5e-3) / 231 / FULL_SCALE * 100
    for high, low in ((1e-3, 0.5e-3), (0.5e-3, 1e-3)):
        vo = VREF * dcc
        vo[-1] += high
        vo[0] += low
        assert nonlinearity_pct(dcc, vo, FULL_SCALE) == pytest.approx(expected, rel=1e-9)
        assert nonlinearity_pct(dcc[::-1], vo[::-1], FULL_SCALE) == pytest.approx(expected, rel=1e-9)


def test_nonlinearity_refuses_too_few_points_or_a_short_range():
    with pytest.raises(ModelError):
        nonlinearity_pct(np.linspace(-0.25, 0.25, 11), np.linspace(-0.225, 0.225, 11), FULL_SCALE)
    with pytest.raises(ModelError):
        nonlinearity_pct(np.linspace(-0.2, 0.2, 21), np.linspace(-0.18, 0.18, 21), FULL_SCALE)
    vo = np.linspace(-0.225, 0.225, 21)
    vo[3] = np.nan
    with pytest.raises(ModelError):
        nonlinearity_pct(np.linspace(-0.25, 0.25, 21), vo, FULL_SCALE)


# agreement with the transistors

def test_a_settled_run_is_read_at_its_last_pair():
    readings = [0.1, 0.17, 0.1846, 0.1774, 0.1848, 0.1776]
    share, vo, settled = bench.agreement(0.18, readings)
    assert settled and vo == pytest.approx(0.1812)
    assert share == pytest.approx(0.0012 / 0.1812 * 100)


@pytest.mark.parametrize("last_worse", [True, False])
def test_a_swinging_run_is_read_at_its_worse_pair_in_either_order(last_worse):
    # a quarter-current hold stage swung by tens of millivolts from pair to pair
    near, far = 0.1830, 0.2490
    pairs = (near, far) if last_worse else (far, near)
    readings = [0.1, 0.17, pairs[0] + 0.05, pairs[0] - 0.05, pairs[1] + 0.05, pairs[1] - 0.05]
    share, vo, settled = bench.agreement(0.18, readings)
    assert not settled
    assert vo == pytest.approx(pairs[1])
    assert share == pytest.approx(0.069 / 0.249 * 100)


def test_a_run_just_outside_the_settled_band_is_unsettled():
    step = 1.01 * bench.SETTLED
    readings = [0.184, 0.176, 0.184 + step, 0.176 + step]
    share, vo, settled = bench.agreement(0.18, readings)
    assert not settled
    assert share == pytest.approx(step / (0.18 + step) * 100)


def test_a_run_that_reads_zero_fails():
    with pytest.raises(MeasureError):
        bench.agreement(0.18, [0.01, -0.01, 0.01, -0.01])


def test_agreement_needs_four_finite_samples():
    with pytest.raises(ModelError):
        bench.agreement(0.18, [0.18, 0.18, 0.18])
    with pytest.raises(ModelError):
        bench.agreement(0.18, [0.184, 0.176, np.nan, 0.176])


@pytest.mark.parametrize("step", [3e-4, -3e-4])
def test_the_last_pair_step_is_between_pairs(step):
    readings = [0.1, 0.184, 0.176, 0.184 + step, 0.176 + step]
    assert last_pair_step(readings) == pytest.approx(3e-4)


def test_the_last_pair_step_needs_finite_samples():
    with pytest.raises(ModelError):
        last_pair_step([0.184, 0.176, np.nan, 0.176])


# channel run

def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def channel_run(path, settle=0.1, count=11, drop=None):
    """EN at 1.40825 us; each phi3 ends 20 ns before a sample boundary; Vo alternates by the chop."""
    sample = 1.25e-6
    en = 1.40825e-6
    ends = en - 2e-9 + sample * np.arange(1, count + 1) - 20e-9
    vo = 0.18 - 0.18 * settle ** np.arange(count)
    cm = np.where(np.arange(count) % 2 == 0, 4e-3, -4e-3)
    t = np.arange(0, ends[-1] + 60e-9, 5e-9)
    held = np.zeros_like(t)
    common = np.zeros_like(t)
    strobe = np.zeros_like(t)
    clock = np.zeros_like(t)
    for k, end in enumerate(ends):
        now = (t > end - sample + 30e-9) & (t <= end + 10e-9)
        held[now], common[now] = vo[k], cm[k]
        strobe[(t > end - 430e-9) & (t <= end)] = 3.3
        clock[(t > end - 80e-9) & (t <= end - 60e-9)] = 1.2
        clock[(t > end - 40e-9) & (t <= end - 20e-9)] = 1.2
    names = ["time", "v(vop)", "v(von)", "v(valid)", "v(x_chip.pl_pm)", "v(clk)", "v(refp)", "v(refn)", "v(dcc)",
             "v(en)"]
    columns = [t, 1.5 + common + held, 1.5 + common - held, np.zeros_like(t), strobe, clock, np.full_like(t, 2.4),
               np.full_like(t, 0.6), np.full_like(t, 0.2), np.where(t > en, 1.2, 0.0)]
    if drop:
        index = names.index(drop)
        names.pop(index)
        columns.pop(index)
    write(path / "model_channel.dat", names, np.column_stack(columns))


def test_the_channel_run_reads_its_last_pair(tmp_path):
    channel_run(tmp_path)
    readings = bench.transistor_readings(tmp_path, 3.3, 1.2)
    assert len(readings) == 11
    _, vo, settled = bench.agreement(0.18, readings)
    assert settled
    assert vo == pytest.approx(0.18 - 0.18 * (0.1 ** 9 + 0.1 ** 10) / 2, rel=1e-9)


def test_an_unsettled_channel_run_is_flagged(tmp_path):
    channel_run(tmp_path, settle=0.5)
    _, _, settled = bench.agreement(0.18, bench.transistor_readings(tmp_path, 3.3, 1.2))
    assert not settled


def test_a_channel_run_without_a_vector_fails(tmp_path):
    channel_run(tmp_path, drop="v(x_chip.pl_pm)")
    with pytest.raises(MeasureError):
        bench.transistor_readings(tmp_path, 3.3, 1.2)


def test_a_short_channel_run_fails(tmp_path):
    channel_run(tmp_path, count=5)
    with pytest.raises(MeasureError):
        bench.transistor_readings(tmp_path, 3.3, 1.2)


# run length

def test_run_length_follows_the_loop_gain():
    # three quiet samples, then 2 + ceil(ln(0.4 mV / 180 mV) / ln(|1 - L| + 0.1)) running ones
    assert bench.run_length(0.77) == 11
    assert bench.run_length(1.117) == 9
    assert bench.run_length(0.931) == 9
    assert bench.run_length(1.0) == 8
    assert bench.run_length(1.3) == 12


@pytest.mark.parametrize("loop_gain", [0.0, 2.0, 1.6, 0.4, 1.95])
def test_run_length_refuses_a_loop_that_settles_too_slowly(loop_gain):
    with pytest.raises(MeasureError):
        bench.run_length(loop_gain)


# fits

def test_a_table_that_falls_is_refused():
    inputs = np.linspace(-1, 1, 9)
    with pytest.raises(MeasureError):
        bench.rising(inputs, -inputs, "amplifier")
    outputs = inputs.copy()
    outputs[5] = outputs[4] - 0.1
    with pytest.raises(MeasureError):
        bench.rising(inputs, outputs, "amplifier")


def test_incremental_gain_at_an_output_level():
    inputs = np.array([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    outputs = np.array([-0.6, -0.5, 0.0, 0.5, 0.55])
    assert bench.incremental_gain(inputs, outputs, 0.2) == pytest.approx(500)
    assert bench.incremental_gain(inputs, outputs, 0.52) == pytest.approx(50)
    assert bench.incremental_gain(inputs, outputs, -0.55) == pytest.approx(100)


def test_hold_noise_of_a_flat_spectrum(tmp_path):
    # v(vop, von) of 40 nV/rtHz to 10 MHz: half of it is 20 nV/rtHz, 63 uV rms above 10 kHz
    frequency = np.logspace(0, 7, 141)
    write(tmp_path / "hold_differential.dat", ["frequency", "onoise_spectrum"],
          np.column_stack([frequency, np.full_like(frequency, 40e-9)]))
    rms, density = bench.fit_hold_noise(tmp_path)
    assert density == pytest.approx(20e-9, rel=1e-9)
    assert rms == pytest.approx(20e-9 * math.sqrt(1e7 - 1e4), rel=1e-3)
