import re

import pytest

from benches import gm_offset_phases as phases
from benches.gm_offset_phases import PhaseError

SLOTS = phases.SLOTS


@pytest.fixture(scope="module")
def levels():
    return phases.run_sequencer((phases.SAMPLES + 4) * SLOTS)


def windows(initial, changes):
    """Slots at which a signal is high, counted from the start of sample 0."""
    high, level, last = set(), initial, -8
    for slot, value in changes + [(phases.SAMPLES * SLOTS, None)]:
        if level:
            high.update(range(last, slot))
        last, level = slot, value
    return high


# the sequencer's schedule

def test_committed_sources_follow_the_sequencer(levels):
    assert phases.OUTPUT.read_text() == phases.deck_text(levels)


def test_every_sample_has_its_phase_windows(levels):
    edges = phases.edges(levels, phases.SAMPLES)
    for k in range(phases.SAMPLES):
        base = k * SLOTS
        run = k >= 2

        def high(name):
            return {slot - base for slot in windows(*edges[name]) if base <= slot < base + SLOTS}

        assert high("enable") == set(range(SLOTS))
        assert high("int_rst") == (set() if run else set(range(SLOTS)))
        assert high("az") == set(range(1, 18))
        assert high("pm_f") == (set(range(1, 19)) if k > 2 else set(range(19)) if run else set(range(SLOTS)))
        assert high("st_f") == (set(range(1, 20)) if k > 2 else set(range(20)) if run else set(range(SLOTS)))
        assert high("pl_f") == set(range(1, 42))
        assert high("pl_pm") == set(range(43, 64))
        assert high("gm_int") == set(range(21, 41)) | set(range(43, 63))
        assert high("int_cds") == set(range(2, 20))
        assert high("int_run") == set(range(21, 64)) | ({0} if k > 0 else set())
        hold = set(range(1, 64))
        assert high("hold_a") == (hold if k % 2 == 0 else set())
        assert high("hold_b") == (hold if k % 2 == 1 else set())
        assert high("gm_sign") == (set(range(42, 64)) if k % 2 == 0 else set(range(42)))
        stators = set(range(21, 64)) if run else set()
        assert high("st_even") == (stators if k % 2 == 0 else set())
        assert high("st_odd") == (stators if k % 2 == 1 else set())


def test_power_down_holds_the_stators_and_pm_at_f(levels):
    edges = phases.edges(levels, phases.SAMPLES)
    high = {name for name, (initial, _) in edges.items() if initial}
    assert high == {"pm_f", "st_f"}


# sources

def test_an_edge_is_centred_on_its_clock_edge():
    lines = phases.source("az", 0, [(1, 1), (18, 0)], 100.0)
    points = re.findall(r"([\d.]+n?) (\{vddl\}|0)", " ".join(lines))
    assert points[1:] == [("119.03125n", "0"), ("120.03125n", "{vddl}"), ("451.0625n", "{vddl}"), ("452.0625n", "0")]
    assert lines[-1] == "r_az l_az_src l_az 50"


def test_a_signal_high_in_power_down_rises_with_the_supply():
    lines = phases.source("pm_f", 1, [(19, 0)], 0.0)
    assert lines[0].startswith("v_pm_f l_pm_f_src 0 pwl(0 0 50n {vddl} ")


# testbench output

def sequencer_text(rows, names="az enable"):
    return "outputs " + names + "\n" + "\n".join(f"{slot} {bits}" for slot, bits in rows) + "\n"


def test_parse_refuses_a_missing_output():
    with pytest.raises(PhaseError):
        phases.parse(sequencer_text([(0, "00"), (1, "01")]), 2)


def test_parse_refuses_an_unknown_level():
    names = " ".join(phases.SIGNALS)
    with pytest.raises(PhaseError):
        phases.parse(sequencer_text([(0, "0" * 15), (1, "x" + "0" * 14)], names), 2)


def test_parse_refuses_a_row_without_its_levels():
    names = " ".join(phases.SIGNALS)
    with pytest.raises(PhaseError):
        phases.parse(sequencer_text([(0, "0" * 15), (1, "")], names), 2)


def test_parse_refuses_a_short_run():
    names = " ".join(phases.SIGNALS)
    with pytest.raises(PhaseError):
        phases.parse(sequencer_text([(0, "0" * 15)], names), 2)


def test_edges_refuse_a_run_where_enable_never_rises():
    levels = [{name: 0 for name in phases.SIGNALS} for _ in range(SLOTS * 12)]
    with pytest.raises(PhaseError):
        phases.edges(levels, phases.SAMPLES)
