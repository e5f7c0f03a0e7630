import math
from pathlib import Path

import numpy as np
import pytest

from benches import noise, noise_transient
from benches.measure import MeasureError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
GRID = np.logspace(0, 9, 181)
F0 = np.linspace(10, 1000, 199)


# thermal noise of one element

def test_resistor_density_is_4ktr():
    # 1 kohm at 300 K: 4.07 nV/rtHz
    assert math.sqrt(noise.resistor_psd(1e3, 300)) == pytest.approx(4.0704e-9, rel=1e-3)


def test_ktc_of_one_picofarad():
    # 64.4 uV rms at 300 K
    assert math.sqrt(noise.ktc_variance(1e-12, 300)) == pytest.approx(64.36e-6, rel=1e-3)


def test_ktc_refuses_no_capacitance():
    with pytest.raises(MeasureError):
        noise.ktc_variance(0, 300)


def test_switched_capacitor_sampled_through_the_alias_sum_is_ktc():
    # a 10 kohm switch charging 1 pF, sampled once a sample: kT/C, white
    resistance, capacitance, temperature = 10e3, 1e-12, 398.15
    grid = np.logspace(0, 10, 401)
    psd = noise.resistor_psd(resistance, temperature) / (1 + (2 * np.pi * grid * resistance * capacitance) ** 2)
    sampled = noise.sampled_psd(F0, grid, psd, lambda f: noise.point(f, 0))
    expected = noise.white_psd(BOLTZMANN * temperature / capacitance)
    assert np.allclose(sampled, expected, rtol=0.03)


def test_ktc_density_of_a_weighted_node():
    # 4.6 pF at 125 C, weight 2.3: 0.125 uV/rtHz at 800 kHz
    density = math.sqrt(noise.ktc_psd(4.6e-12, 2.3, 398.15))
    assert density == pytest.approx(math.sqrt(2 * BOLTZMANN * 398.15 / 4.6e-12 / 800e3) * 2.3, rel=1e-9)
    assert density == pytest.approx(0.125e-6, rel=0.02)


# boxcar integration of the gm current

def white_gm(psd_phi2, psd_phi3, gm=10e-6):
    return noise.gm_psd(F0, GRID, np.full_like(GRID, psd_phi2), np.full_like(GRID, psd_phi3), gm)


def test_white_current_through_both_windows():
    # each window averages i/gm over T: variance N0 / (2 gm^2 T), two windows add
    density, gm = 1e-24, 10e-6
    length = noise.window_length(noise.PHI3)
    variance = 2 * density / (2 * gm ** 2 * length)
    assert np.allclose(white_gm(density, density, gm), noise.white_psd(variance), rtol=0.02)


def test_white_current_through_one_window_is_half():
    both = white_gm(1e-24, 1e-24)
    one = white_gm(0.0, 1e-24)
    assert np.allclose(one, both / 2, rtol=0.02)


def test_unequal_phases_in_both_orders():
    assert np.allclose(white_gm(1e-24, 3e-24), white_gm(3e-24, 1e-24), rtol=1e-6)
    assert np.allclose(white_gm(1e-24, 3e-24), white_gm(2e-24, 2e-24), rtol=0.02)


def test_opposite_windows_cancel_slow_noise():
    # the windows are 22 half-periods apart, so slow noise leaves 2 pi f 430 ns
    separation = (noise.PHI3[0] - noise.PHI2[0]) * noise.SLOT
    for f in (10.0, 1e3):
        both = abs(noise.average(f, noise.PHI3) - noise.average(f, noise.PHI2))
        assert both == pytest.approx(2 * np.pi * f * separation, rel=0.01)


def test_gm_noise_is_chopped():
    # a current only near fs/2 reaches the band through the chop
    near = np.where(np.abs(GRID - noise.SAMPLE_RATE / 2) < 5e3, 1e-24, 0.0)
    assert np.mean(noise.gm_psd(F0, GRID, near, near * 0, 10e-6)) > 0
    low = np.where(GRID < 2e3, 1e-24, 0.0)
    assert np.all(noise.gm_psd(F0, GRID, low, low * 0, 10e-6) < 1e-30)


# hold output noise

def test_hold_weights_cancel_at_dc_with_the_reading():
    weight = noise.hold_weights(4.3e-12, 4.4e-12)
    assert weight["pm"] + weight["plate"] - weight["phi2"] + 1 == pytest.approx(0, abs=1e-12)


def test_hold_flicker_on_the_differential_output_stays_out_of_band():
    flicker = 1e-12 / GRID
    flat = np.full_like(GRID, 1e-14)
    low = noise.hold_psd(F0, GRID, flicker * (GRID < 1e4), flat * 0, 4.3e-12, 4.4e-12, 30e-9)
    white = noise.hold_psd(F0, GRID, flat, flat * 0, 4.3e-12, 4.4e-12, 30e-9)
    assert np.mean(low) < np.mean(white) / 100


def test_pm_lag_lowers_the_hold_term():
    flat = np.full_like(GRID, 1e-14) * (GRID < 1e8)
    fast = noise.hold_psd(F0, GRID, flat, flat, 4.3e-12, 4.4e-12, 1e-12)
    slow = noise.hold_psd(F0, GRID, flat, flat, 4.3e-12, 4.4e-12, 100e-9)
    assert np.mean(slow) < np.mean(fast)


# band average and the loop

def test_band_density_of_a_flat_density():
    assert noise.band_density(F0, np.full_like(F0, 4e-14)) == pytest.approx(2e-7, rel=1e-9)


def test_band_density_refuses_a_short_band():
    with pytest.raises(MeasureError):
        noise.band_density(np.linspace(10, 500, 50), np.ones(50))


def test_loop_passes_the_band():
    assert np.allclose(noise.loop_response(F0, 0.5), 1, atol=1e-3)
    assert noise.loop_response(noise.SAMPLE_RATE / 2 * 0.999, 0.5) < 1e-3


def test_largest_in_both_orders():
    assert noise.largest({"gm": 0.2, "hold": 0.6}) == "hold"
    assert noise.largest({"hold": 0.6, "gm": 0.2}) == "hold"
    assert noise.largest({"gm": 0.6, "hold": 0.2}) == "gm"
    with pytest.raises(MeasureError):
        noise.largest({})


def test_released_nodes_table():
    table = {name: (capacitance, weight) for name, capacitance, weight, _ in noise.released_nodes(4.3e-12, 4.4e-12)}
    assert table["pm"][1] == pytest.approx(2.15)
    assert table["plate"][0] == pytest.approx(0.1e-12)
    assert table["gate"][1] == 0


# ngspice files

def test_read_spectrum_squares_the_density():
    frequency, psd = noise.read_spectrum(CASES / "noise_spectrum.dat")
    assert len(frequency) == 181
    assert psd[0] == pytest.approx(1e-14)


@pytest.mark.parametrize("name", ["noise_missing_value.dat", "noise_garbled_value.dat",
                                  "noise_text_value.dat", "no_such_file.dat"])
def test_read_spectrum_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        noise.read_spectrum(CASES / name)


def test_read_spectrum_refuses_a_negative_density(tmp_path):
    path = tmp_path / "negative.dat"
    text = (CASES / "noise_spectrum.dat").read_text().split("\n")
    text[5] = text[5].replace("1.0000000000e-07", "-1.0000000000e-07")
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)


def test_read_scalars():
    text = "c_pm = 4.3e-12\ngm_vo = 1.0e-05\n"
    assert noise.read_scalars(text, ["gm_vo", "c_pm"]) == {"gm_vo": 1e-5, "c_pm": 4.3e-12}
    with pytest.raises(MeasureError):
        noise.read_scalars(text, ["r_pm"])
    with pytest.raises(MeasureError):
        noise.read_scalars("r_pm = abc\n", ["r_pm"])


def test_device_ratio_of_a_thermal_resistor():
    temperature = 398.15
    lines = []
    for name in noise.DEVICES:
        lines.append(f"r_{name} = 1.0e+04")
        lines.append(f"density_{name} = {math.sqrt(4 * BOLTZMANN * temperature * 1e4):.10e}")
    ratios = noise.device_ratios("\n".join(lines), temperature)
    assert all(ratio == pytest.approx(1, rel=1e-6) for ratio in ratios.values())
    halved = "\n".join(lines).replace("r_rppd = 1.0e+04", "r_rppd = 2.0e+04")
    assert noise.device_ratios(halved, temperature)["rppd"] == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.device_ratios("\n".join(lines[:-1]), temperature)


# seeded transient check

def test_injection_is_seeded():
    first = noise_transient.injection(7, 0, 1e-6, 1e-8)
    second = noise_transient.injection(7, 0, 1e-6, 1e-8)
    assert np.array_equal(first[1], second[1])
    assert first[1][0] == 0


def test_window_means_of_a_ramp():
    times = np.array([0.0, 1.0])
    values = np.array([0.0, 2.0])
    assert noise_transient.window_means(times, values, [(0.0, 1.0), (0.5, 1.0)]) == pytest.approx([1.0, 1.5])


def test_fit_recovers_the_gain_of_a_first_order_loop():
    rng = np.random.default_rng(3)
    error = rng.standard_normal(30) * 1e-3
    gain, loop_gain = 1.3, 0.55
    vo = [0.0]
    for value in error:
        vo.append(vo[-1] + loop_gain * (gain * value - vo[-1]))
    fitted, fitted_loop, residual = noise_transient.fit_loop(np.array(vo), error)
    assert fitted == pytest.approx(gain, rel=1e-6)
    assert fitted_loop == pytest.approx(loop_gain, rel=1e-6)
    with pytest.raises(MeasureError):
        noise_transient.fit_loop(np.array(vo[:5]), error[:4])


def test_fit_takes_out_the_chop_of_single_samples():
    # the loop settles each sample's reading to its own parity's offset
    rng = np.random.default_rng(4)
    error = rng.standard_normal(30) * 1e-3
    gain, loop_gain, offset = 1.3, 0.9, 6e-3
    state = [0.0]
    for value in error:
        state.append(state[-1] + loop_gain * (gain * value - state[-1]))
    vo = np.array(state) + offset * (-1.0) ** np.arange(len(state))
    fitted, fitted_loop, _ = noise_transient.fit_loop(vo, error)
    assert fitted == pytest.approx(gain, rel=0.02)
    assert fitted_loop == pytest.approx(loop_gain, rel=0.02)
