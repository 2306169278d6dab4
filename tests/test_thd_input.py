# ============================================================================
# test_thd_input.py         input range of the THD-against-level record
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import thd_input  # noqa: E402

SIM = """\
thdin tt ctrl=0.25 vin_pp=0.12: thd_db=-48.54, vout_mvpp=14.43
thdin ff_hot ctrl=0.75 vin_pp=0.002: thd_db=-90.1, vout_mvpp=166.2
row input_range, missed: -39.2 dB (at most -40) at ff_hot ctrl=0.25 vin_pp=0.14
thdin ss_cold ctrl=0.5 vin_pp=0.06: the post of bench thdin exited with 1
"""


def test_points_known_answer():
    found = thd_input.points(SIM)
    assert found == {("tt", 0.25, 120.0): (-48.54, 14.43), ("ff_hot", 0.75, 2.0): (-90.1, 166.2)}


def test_points_unreadable_line_fails():
    with pytest.raises(SystemExit, match="unreadable"):
        thd_input.points("thdin tt ctrl=0.25 vin_pp=0.12: thd_db=-4O.1, vout_mvpp=14.4\n")


def test_range_interpolates_in_log_level():
    # -40 dB lies halfway in dB between 100 and 400, so at their geometric mean
    level = thd_input.input_range([50, 100, 400], [-60.0, -50.0, -30.0])
    assert level == pytest.approx(200.0, rel=1e-9)


def test_range_first_crossing_counts():
    assert thd_input.input_range([10, 20, 40, 80], [-60.0, -30.0, -60.0, -30.0]) == pytest.approx(
        math.exp(math.log(10) + (20 / 30) * math.log(2)))


def test_range_ends():
    assert thd_input.input_range([10, 20], [-35.0, -60.0]) is None
    assert thd_input.input_range([10, 20], [-60.0, -50.0]) == 20.0
