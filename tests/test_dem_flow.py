"""Tests of the flow script's report reading (flow/dem_flow.py), on reports in tests/cases/."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import dem_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def corner(setup, hold):
    return {"sta_setup_slack_ns": setup, "sta_hold_slack_ns": hold, "sta_r_delay_ns": 1.0,
            "sta_slew_violations": 0.0, "sta_cap_violations": 0.0}


# ---- known reports ----

def test_drc_report_counts_its_entries():
    assert dem_flow.parse_drc_report(case("dem_flow_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert dem_flow.parse_drc_report("") == 0


def test_route_log_gives_the_last_counts():
    assert dem_flow.parse_route_log(case("dem_flow_route.log")) == (3, 2)


def test_violations_add_drc_and_antenna():
    assert dem_flow.count_violations(case("dem_flow_drc.rpt"), case("dem_flow_route.log")) == 5


def test_timing_log_gives_its_figures():
    figures = dem_flow.parse_sta(case("dem_flow_sta_slow.log"))
    assert figures["sta_setup_slack_ns"] == pytest.approx(0.7672)
    assert figures["sta_hold_slack_ns"] == pytest.approx(0.2753)
    assert figures["sta_r_delay_ns"] == pytest.approx(0.8328)
    assert figures["sta_slew_violations"] == 0


# ---- the worst of two corners ----

@pytest.mark.parametrize("slow, fast", [
    (corner(0.5, 0.3), corner(1.2, 0.1)),
    (corner(1.2, 0.1), corner(0.5, 0.3)),
    (corner(-0.2, 0.4), corner(0.7, -0.05)),
])
def test_worst_of_both_corners_in_either_order(slow, fast):
    got = dem_flow.worst({"slow": slow, "fast": fast})
    assert got["setup_slack_ns"] == min(slow["sta_setup_slack_ns"], fast["sta_setup_slack_ns"])
    assert got["hold_slack_ns"] == min(slow["sta_hold_slack_ns"], fast["sta_hold_slack_ns"])


def test_one_corner_alone_fails():
    with pytest.raises(dem_flow.FlowError):
        dem_flow.worst({"slow": corner(0.5, 0.3)})


# ---- missing or garbled reports fail ----

def test_missing_report_fails(tmp_path):
    with pytest.raises(dem_flow.FlowError):
        dem_flow.read(tmp_path / "5_route_drc.rpt")


def test_garbled_drc_report_fails():
    with pytest.raises(dem_flow.FlowError):
        dem_flow.parse_drc_report(case("dem_flow_drc_garbled.rpt"))


def test_drc_report_against_log_mismatch_fails():
    with pytest.raises(dem_flow.FlowError):
        dem_flow.count_violations("", case("dem_flow_route.log"))


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_route_log_without_a_count_fails(drop):
    text = "\n".join(ln for ln in case("dem_flow_route.log").splitlines() if drop not in ln)
    with pytest.raises(dem_flow.FlowError):
        dem_flow.parse_route_log(text)


def test_garbled_timing_log_fails():
    with pytest.raises(dem_flow.FlowError):
        dem_flow.parse_sta(case("dem_flow_sta_garbled.log"))


def test_timing_log_with_a_line_twice_fails():
    text = case("dem_flow_sta_slow.log") + "sta_hold_slack_ns = 0.9\n"
    with pytest.raises(dem_flow.FlowError):
        dem_flow.parse_sta(text)


def test_empty_timing_log_fails():
    with pytest.raises(dem_flow.FlowError):
        dem_flow.parse_sta("")


def test_failed_flow_exits_nonzero_with_no_figure(tmp_path):
    # an empty FLOW_HOME: make stops at once
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "no_orfs"))
    env.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "dem_flow.py"),
                           str(tmp_path / "run")], env=env, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
