import re
import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def paths_of(text):
    return ["Startpoint: " + block for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]]


def corner_first(text, corner):
    blocks = paths_of(text)
    return "".join(sorted(blocks, key=lambda block: f"Corner: {corner}\n" not in block))


# timing

def test_slacks_of_every_path():
    paths = flow.path_slacks(case("flow_corners.rpt"))
    assert paths == [
        ("slow", "max", 17.988), ("slow", "max", 3.239), ("slow", "min", 0.291),
        ("fast", "max", 4.0), ("fast", "min", 0.346), ("fast", "min", 0.122),
    ]


@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_corner_in_either_order(first):
    # setup is worse at slow and hold at fast
    text = corner_first(case("flow_corners.rpt"), first)
    assert paths_of(text)[0].count(f"Corner: {first}") == 1
    assert flow.worst_slacks(text) == (3.239, 0.122)


@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_corner_swapped(first):
    # the same paths with the corner names exchanged
    text = case("flow_corners.rpt").replace("Corner: slow", "Corner: x").replace("Corner: fast", "Corner: slow")
    text = corner_first(text.replace("Corner: x", "Corner: fast"), first)
    assert flow.worst_slacks(text) == (3.239, 0.122)


def test_violated_slack_is_negative():
    text = case("flow_corners.rpt").replace("0.122   slack (MET)", "-0.122   slack (VIOLATED)")
    assert flow.worst_slacks(text) == (3.239, -0.122)


def test_missing_corner_fails():
    text = "".join(block for block in paths_of(case("flow_corners.rpt")) if "Corner: fast" not in block)
    with pytest.raises(FlowError, match="fast"):
        flow.worst_slacks(text)


def test_missing_hold_paths_fail():
    text = "".join(block for block in paths_of(case("flow_corners.rpt")) if "Path Type: min" not in block)
    with pytest.raises(FlowError, match="min"):
        flow.worst_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("4.000   slack (MET)", "4.0.0   slack (MET)"),
    ("4.000   slack (MET)", "nan   slack (MET)"),
    ("4.000   slack (MET)", "-4.000   slack (MET)"),
    ("4.000   slack (MET)", "4.000   slack (VIOLATED)"),
    ("4.000   slack (MET)", ""),
    ("Corner: fast\n\n   Delay", "\n   Delay"),
    ("Path Type: max\nCorner: fast", "Corner: fast"),
])
def test_garbled_path_fails(old, new):
    text = case("flow_corners.rpt")
    assert old in text
    with pytest.raises(FlowError):
        flow.worst_slacks(text.replace(old, new, 1))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks("")
    with pytest.raises(FlowError):
        flow.worst_slacks("No paths found.\n")


# routing

def test_drc_entries_counted():
    assert flow.drc_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route_has_an_empty_report():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.drc_violations("", log) == 0


def test_report_and_log_must_agree():
    log = case("flow_route.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(FlowError, match="3"):
        flow.drc_violations(case("flow_route_drc.rpt"), log)
    with pytest.raises(FlowError):
        flow.drc_violations("", case("flow_route.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.drc_violations("Metal Spacing at (41.5, 65.8)\n", case("flow_route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        flow.drc_violations(case("flow_route_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        flow.drc_violations("", "[INFO DRT-0199]   Number of violations = many.\n")


def test_last_antenna_check_counts():
    assert flow.antenna_violations(case("flow_route.log")) == 2


def test_route_log_without_antenna_check_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError):
        flow.antenna_violations(text)
    with pytest.raises(FlowError):
        flow.antenna_violations("[INFO ANT-0002] Found -1 net violations.\n")


# power

def test_power_of_each_corner():
    power = flow.corner_power(case("flow_finish.rpt"))
    assert power == {"slow": pytest.approx(92.4e-6), "fast": pytest.approx(141e-6)}


@pytest.mark.parametrize("power, corner", [
    ({"slow": 92.4e-6, "fast": 141e-6}, "fast"),
    ({"fast": 141e-6, "slow": 92.4e-6}, "fast"),
    ({"slow": 141e-6, "fast": 92.4e-6}, "slow"),
    ({"fast": 92.4e-6, "slow": 141e-6}, "slow"),
])
def test_worse_power_in_either_order(power, corner):
    assert flow.worst_power(power) == (corner, 141e-6)


def test_power_without_a_corner_fails():
    text = case("flow_finish.rpt")
    with pytest.raises(FlowError, match="fast"):
        flow.worst_power(flow.corner_power(text.split("Corner: fast")[0]))
    with pytest.raises(FlowError):
        flow.worst_power(flow.corner_power(text.replace("Corner: slow\n", "")))


@pytest.mark.parametrize("old, new", [
    ("9.24e-05 100.0%", "9.24e-0x 100.0%"),
    ("9.24e-05 100.0%", "100.0%"),
    ("finish report_power", "finish power"),
])
def test_garbled_power_fails(old, new):
    text = case("flow_finish.rpt")
    assert old in text
    with pytest.raises(FlowError):
        flow.worst_power(flow.corner_power(text.replace(old, new)))


def test_liberty_of_each_corner():
    files = flow.liberty_files(case("flow_report.log"))
    assert [Path(name).name for name in files["fast"]] == ["sg13g2_stdcell_fast_1p32V_m40C.lib"]
    assert [Path(name).name for name in files["slow"]] == ["sg13g2_stdcell_slow_1p08V_125C.lib"]


# a whole run folder

def run_folder(root, drc="flow_route_drc.rpt"):
    reports = root / "reports" / flow.STAGES
    logs = root / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    return root


def test_figures_of_a_run(tmp_path):
    result = flow.figures(run_folder(tmp_path))
    assert result["setup_slack_ns"] == 3.239
    assert result["hold_slack_ns"] == 0.122
    assert result["route_violations"] == 3 + 2
    assert result["power_uw"] == pytest.approx(141.0)
    assert result["power_corner"] == "fast, sg13g2_stdcell_fast_1p32V_m40C.lib"


@pytest.mark.parametrize("missing", [
    "reports/ihp-sg13g2/laucap_seq/base/6_corners.rpt",
    "reports/ihp-sg13g2/laucap_seq/base/6_finish.rpt",
    "reports/ihp-sg13g2/laucap_seq/base/5_route_drc.rpt",
    "logs/ihp-sg13g2/laucap_seq/base/5_2_route.log",
    "logs/ihp-sg13g2/laucap_seq/base/6_report.log",
])
def test_missing_report_fails(tmp_path, missing):
    root = run_folder(tmp_path)
    (root / missing).unlink()
    with pytest.raises(FlowError):
        flow.figures(root)


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    script = tmp_path / "flow" / "run.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho 'make: *** [synth] Error 1'\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow.main() == 1
    assert "the flow failed" in capsys.readouterr().err
