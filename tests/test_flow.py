# ============================================================================
# test_flow.py           Tests of the flow bench's report parsing
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "benches" / "flow.py"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_known():
    assert flow.worst_slack(case("sta_slow.txt"), "max") == pytest.approx(11.7977)
    assert flow.worst_slack(case("sta_slow.txt"), "min") == pytest.approx(0.5318)


def test_slack_negative():
    assert flow.worst_slack(case("sta_negative.txt"), "max") == pytest.approx(-0.2140)
    assert flow.worst_slack(case("sta_negative.txt"), "min") == pytest.approx(-0.0375)


@pytest.mark.parametrize("name", ["slack_worst_first.txt", "slack_worst_last.txt"])
def test_slack_worst_either_order(name):
    assert flow.worst_slack(case(name), "max") == pytest.approx(-1.25)
    assert flow.worst_slack(case(name), "min") == pytest.approx(0.08)


@pytest.mark.parametrize("name", ["empty.txt", "sta_garbled.txt", "sta_error.txt"])
@pytest.mark.parametrize("kind", ["max", "min"])
def test_slack_unread(name, kind):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case(name), kind)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_leakage_known():
    assert flow.leakage_nw(case("sta_slow.txt")) == pytest.approx(118.74)
    assert flow.leakage_nw(case("sta_negative.txt")) == pytest.approx(57.425)


@pytest.mark.parametrize("name", ["empty.txt", "sta_garbled.txt", "sta_error.txt"])
def test_leakage_unread(name):
    with pytest.raises(flow.FlowError):
        flow.leakage_nw(case(name))


# ----------------------------------------------------------------------------
# Routing metrics
# ----------------------------------------------------------------------------

def test_route_counts():
    text = case("route.json")
    assert flow.metric(text, "detailedroute__route__drc_errors") == 3
    assert flow.metric(text, "detailedroute__antenna__violating__nets") == 2


@pytest.mark.parametrize("name", ["empty.txt", "route_truncated.json", "route_wrong.json"])
@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_route_unread(name, key):
    with pytest.raises(flow.FlowError):
        flow.metric(case(name), key)


def test_missing_report():
    with pytest.raises(flow.FlowError):
        flow.report(CASES / "absent.json")


# ----------------------------------------------------------------------------
# Whole bench on a stand-in flow
# ----------------------------------------------------------------------------

STAND_IN = {
    "fails":    "all:\n\t@exit 1\nclean_all:\n\t@true\n",
    "no_files": "all:\n\t@true\nclean_all:\n\t@true\nprint-%:\n\t@echo '$*:'\n",
}


@pytest.mark.parametrize("name", sorted(STAND_IN))
def test_bench_fails_without_flow(tmp_path, name):
    (tmp_path / "Makefile").write_text(STAND_IN[name])
    env = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    assert result.returncode != 0
    assert " = " not in result.stdout
