import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

SAMPLE = 1.25e-6
VDD = 3.3
VDDL = 1.2
STROBE = measure.CHANNEL_STROBE


def opened_run(drift=50e-6, loop=0.5, chop=2e-3, settled=0.18, open_at=13, en_low=(37, 39), stop=57,
               recover=True):
    """Vo settles, drifts while the sensor is open, and settles again after EN toggles."""
    boundary0 = 1.40625e-6
    per_sample = 320
    dt = SAMPLE / per_sample
    t = np.arange(0, boundary0 + (stop + 1) * SAMPLE, dt)
    held = np.zeros(stop + 2)
    y = 0.0
    for k in range(1, stop + 1):
        if en_low[0] <= k < en_low[1]:
            y = 0.0
        elif k > open_at and k < en_low[0]:
            y = y + drift
        elif 3 <= k <= open_at:
            y = y + 0.9 * (settled - y)
        elif k >= en_low[1] + 2 and recover:
            y = y + loop * (settled - y)
        held[k] = y + (chop if k % 2 else -chop)
    sample = np.floor((t - boundary0) / SAMPLE).astype(int)
    slot = ((t - boundary0) / SAMPLE - sample) * 64
    index = np.clip(sample, 0, stop + 1)
    converting = (sample >= 1) & ((sample < en_low[0]) | (sample >= en_low[1]))
    phi3 = converting & (slot >= 42) & (slot < 62)
    vo = np.where(slot < 42, held[index] + 30e-3, held[index])
    en = (t > boundary0 + 2e-9) & ~((t > boundary0 + en_low[0] * SAMPLE + 2e-9) &
                                    (t < boundary0 + en_low[1] * SAMPLE + 2e-9))
    sel = ~((t > boundary0 + (open_at + 0.15) * SAMPLE) & (t < boundary0 + (en_low[0] + 1.15) * SAMPLE))
    return {
        "time": t,
        "v(vop)": 1.5 + vo,
        "v(von)": 1.5 - vo,
        STROBE: np.where(phi3, VDD, 0.0),
        "v(clk)": np.where(((t - boundary0) / (SAMPLE / 32)) % 1.0 < 0.5, VDDL, 0.0),
        "v(refp)": np.full_like(t, 2.4),
        "v(refn)": np.full_like(t, 0.6),
        "v(dcc)": np.full_like(t, 0.2),
        "v(sel)": np.where(sel, 1.0, 0.0),
        "v(en)": np.where(en, VDDL, 0.0),
    }


def expected_recovery(loop, settled, first=41, en=39):
    error, k = settled, first
    while error > measure.WAKE_BAND:
        error *= 1 - loop
        k += 1
    return k - en


def test_open_sensor_reads_a_known_drift_and_recovery():
    figures = measure.open_sensor(opened_run(), VDD, VDDL, STROBE)
    assert figures["drift_uv_per_sample"] == pytest.approx(50, rel=0.02)
    assert figures["drift_mv"] == pytest.approx(0.05 * 22, rel=0.1)
    assert figures["vo_before_mv"] == pytest.approx(180, abs=0.01)
    assert abs(figures["recovery_samples"] - expected_recovery(0.5, 0.18)) <= 1


def test_open_sensor_keeps_the_sign_of_the_drift():
    figures = measure.open_sensor(opened_run(drift=-120e-6), VDD, VDDL, STROBE)
    assert figures["drift_uv_per_sample"] == pytest.approx(-120, rel=0.02)


def test_open_sensor_counts_a_slower_recovery_as_longer():
    fast = measure.open_sensor(opened_run(loop=0.8), VDD, VDDL, STROBE)["recovery_samples"]
    slow = measure.open_sensor(opened_run(loop=0.4), VDD, VDDL, STROBE)["recovery_samples"]
    assert slow > fast + 3


def test_open_sensor_refuses_a_run_that_never_recovers():
    with pytest.raises(MeasureError):
        measure.open_sensor(opened_run(recover=False), VDD, VDDL, STROBE)


def test_open_sensor_refuses_a_run_without_the_sensor_switch():
    data = opened_run()
    del data["v(sel)"]
    with pytest.raises(MeasureError):
        measure.open_sensor(data, VDD, VDDL, STROBE)


def test_open_sensor_refuses_en_that_never_falls():
    data = opened_run()
    data["v(en)"] = np.where(data["time"] > 1.41e-6, VDDL, 0.0)
    with pytest.raises(MeasureError):
        measure.open_sensor(data, VDD, VDDL, STROBE)
