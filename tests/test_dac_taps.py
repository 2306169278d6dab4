# ============================================================================
# test_dac_taps.py          tap position generator of maira_dac
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import dac_taps  # noqa: E402

SIM = """\
ac tt ctrl=0.4: gain_db=16.07, bw_hz=2.07e+05
ac tt ctrl=0.3: gain_db=-6.42, bw_hz=2.08e+05
row gain_max, met on the schematic: 41.4 dB (at least 36) at tt ctrl=0.75
dac tt: tg_kohm=2.82, string_ua=0.471, tap_kohm=2.52
"""


# ----------------------------------------------------------------------------
# signoff output
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    points = dac_taps.figures_by_point(SIM, "ac")
    assert points["ctrl=0.4"] == {"gain_db": 16.07, "bw_hz": 2.07e5}
    assert points["ctrl=0.3"]["gain_db"] == -6.42
    (block,) = dac_taps.figures_by_point(SIM, "dac").values()
    assert block["string_ua"] == 0.471


def test_figures_missing_and_garbled():
    with pytest.raises(dac_taps.TapError, match="no figures"):
        dac_taps.figures_by_point(SIM, "code")
    with pytest.raises(dac_taps.TapError, match="unreadable"):
        dac_taps.figures_by_point("ac tt ctrl=0.4: gain_db=none\n", "ac")


CTRL = np.linspace(0.2, 0.8, 7)
VC = 0.05 + 1.2 * CTRL


def test_gain_law_sorted_and_rising():
    points = {f"ctrl={0.25 + 0.1 * k:g}": {"gain_db": 3.0 * k} for k in (4, 0, 2, 1, 3)}
    vc, gain = dac_taps.gain_law(points, CTRL, VC)
    assert list(vc) == pytest.approx([0.35, 0.47, 0.59, 0.71, 0.83])
    assert list(gain) == pytest.approx([0, 3, 6, 9, 12])
    falling = {f"ctrl={0.25 + 0.1 * k:g}": {"gain_db": (k - 2.0) ** 2} for k in range(5)}
    with pytest.raises(dac_taps.TapError, match="does not rise"):
        dac_taps.gain_law(falling, CTRL, VC)
    with pytest.raises(dac_taps.TapError, match="five"):
        dac_taps.gain_law({"ctrl=0.3": {"gain_db": 1.0}}, CTRL, VC)
    with pytest.raises(dac_taps.TapError, match="no ctrl"):
        dac_taps.gain_law({"vdd=1.2": {"gain_db": 1.0}}, CTRL, VC)


# ----------------------------------------------------------------------------
# Tap positions
# ----------------------------------------------------------------------------

def test_loaded_tap_known_answer():
    # no load: the tap's own fraction of the supply
    assert dac_taps.loaded_tap(48, 192, 12e3, 0.0, 1e18, 0.8, 1.2) == pytest.approx(0.3)
    # 192 units of 12 kohm: 432 kohm at a quarter, plus 8 kohm of gate, into
    # 3.6 Mohm at 0.8 V
    source = 12e3 * 192 * 0.25 * 0.75 + 8e3
    want = (0.3 * 3.6e6 + 0.8 * source) / (3.6e6 + source)
    assert dac_taps.loaded_tap(48, 192, 12e3, 8e3, 3.6e6, 0.8, 1.2) == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(0.35446, abs=1e-5)


def test_choose_taps_linear_law():
    # 100 dB per volt from 0.3 V, no load: 3 dB steps are 30 mV, 4.8 units
    vc = np.linspace(0.3, 0.9, 61)
    gain = 100 * (vc - 0.3)
    goals = dac_taps.targets(top_db=50.0, step_db=3.0, codes=16)
    taps, wanted = dac_taps.choose_taps(vc, gain, goals, 192, 12e3, 0.0, 1e18, 0.8, 1.2)
    assert wanted[0] == pytest.approx(0.35) and wanted[-1] == pytest.approx(0.8)
    assert taps == [round(192 * level / 1.2) for level in wanted]


def test_choose_taps_load_pulls_taps_down():
    vc = np.linspace(0.3, 0.9, 61)
    gain = 100 * (vc - 0.3)
    goals = dac_taps.targets(top_db=50.0, step_db=3.0, codes=16)
    free, _ = dac_taps.choose_taps(vc, gain, goals, 192, 12e3, 0.0, 1e18, 0.8, 1.2)
    loaded, _ = dac_taps.choose_taps(vc, gain, goals, 192, 12e3, 0.0, 3.6e6, 0.8, 1.2)
    # the load pulls vc towards 0.8 V, so taps below it sit lower in the string
    assert all(low <= high for low, high in zip(loaded, free))
    assert loaded[0] < free[0]


def test_choose_taps_outside_law_and_shared_tap():
    vc = np.linspace(0.3, 0.9, 61)
    gain = 100 * (vc - 0.3)
    with pytest.raises(dac_taps.TapError, match="spans"):
        dac_taps.choose_taps(vc, gain, dac_taps.targets(top_db=70.0), 192, 12e3, 0, 1e18, 0.8, 1.2)
    with pytest.raises(dac_taps.TapError, match="share a tap"):
        dac_taps.choose_taps(vc, gain, dac_taps.targets(top_db=20.0, step_db=0.1), 192, 12e3, 0,
                             1e18, 0.8, 1.2)


# ----------------------------------------------------------------------------
# String section
# ----------------------------------------------------------------------------

def test_string_lines_name_the_taps():
    lines = dac_taps.string_lines([2, 5], units=6)
    assert [line.split()[1:3] for line in lines] == [
        ["u0", "u1"], ["u1", "t0"], ["t0", "u3"], ["u3", "u4"], ["u4", "t1"], ["t1", "u6"]]


def test_rewrite_between_markers():
    text = f"head\n{dac_taps.BEGIN}\nold\n{dac_taps.END}\ntail\n"
    assert dac_taps.rewrite(text, ["new"]) == f"head\n{dac_taps.BEGIN}\nnew\n{dac_taps.END}\ntail\n"
    with pytest.raises(dac_taps.TapError, match="markers"):
        dac_taps.rewrite("head\ntail\n", ["new"])
    with pytest.raises(dac_taps.TapError, match="markers"):
        dac_taps.rewrite(f"{dac_taps.END}\n{dac_taps.BEGIN}\n", ["new"])
