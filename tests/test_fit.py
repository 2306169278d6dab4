# ============================================================================
# test_fit.py               Tests of the model fit and the Verilog-A model
# ============================================================================
"""Tests of model/fit.py and model/maira.va.

Hand-made sweep files in tests/cases/fit/ (columns of the tc bench's
tc_alpha.dat):

  short.txt       six well-formed rows, too few for a fit
  garbled.txt     a letter O in place of a zero in row 4
  short_row.txt   last row cut after seven of nine columns
  no_gout.txt     a sweep without the output conductance column
  empty.txt       zero bytes

and ac responses (columns of the model bench's response files), each of one
pole at 200 kHz from 1 kHz to 1 MHz:

  response.txt           well formed
  response_falling.txt   rows at 50 kHz and 100 kHz swapped
  response_garbled.txt   a letter O in the frequency of the 100 kHz row
  response_no_phase.txt  no phase column

The known answers are written in closed form here, not with the fit's own
law: deep in weak inversion the EKV pair share is the logistic
1/(1 + exp(-(x - x0)/(n UT))).

The model test compiles model/maira.va with OpenVAF and runs it in ngspice.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fit"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

X = np.linspace(-0.35, 0.35, 281)
ALPHA_MAX = 0.93
NUT = 0.031
X0 = 0.014


def logistic(x, alpha_max=ALPHA_MAX, nut=NUT, x0=X0):
    return alpha_max / (1.0 + np.exp(-(x - x0) / nut))


# ----------------------------------------------------------------------------
# Steering law
# ----------------------------------------------------------------------------

def test_weak_inversion_law_is_logistic():
    share = fit.steering_share(X, ALPHA_MAX, NUT, 1e-8, X0)
    assert np.allclose(share, logistic(X), rtol=2e-3)


def test_known_law_recovered():
    law = fit.fit_steering(X, logistic(X))
    assert law["nut"] == pytest.approx(NUT, rel=0.01)
    assert law["x0"] == pytest.approx(X0, abs=2e-4)
    assert law["alpha_max"] == pytest.approx(ALPHA_MAX, rel=0.005)
    assert law["worst_db"] < 0.05


def test_doubled_slope_factor_is_seen():
    law = fit.fit_steering(X, logistic(X, nut=2 * NUT))
    assert law["nut"] == pytest.approx(2 * NUT, rel=0.02)


def test_shifted_centre_is_seen():
    law = fit.fit_steering(X, logistic(X, x0=-X0))
    assert law["x0"] == pytest.approx(-X0, abs=2e-4)


def test_strong_inversion_flattens_tails():
    # at the same slope near balance a pair in strong inversion spreads wider
    weak = fit.steering_share(X, 1.0, NUT, 1e-3, 0.0)
    strong = fit.steering_share(X, 1.0, NUT, 30.0, 0.0)
    assert strong[50] > 10 * weak[50]


def test_swapped_sign_fails():
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_steering(X, logistic(-X))


def test_doubled_share_fails():
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_steering(X, 2 * logistic(X))


def test_one_tail_only_fails():
    upper = X > X0
    with pytest.raises(fit.FitError, match="tails"):
        fit.fit_steering(X[upper], logistic(X[upper]))


def test_not_finite_fails():
    alpha = logistic(X)
    alpha[7] = np.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.fit_steering(X, alpha)


# ----------------------------------------------------------------------------
# Output conductance, control network, transresistance
# ----------------------------------------------------------------------------

def test_conductance_known_answer():
    share = fit.steering_share(X, 1.0, NUT, 0.05, X0)
    conductance = 4 * 1.1e-6 * share * (1 - share) + 0.2e-6 * share
    result = fit.fit_conductance(share, conductance)
    assert result["g_mid"] == pytest.approx(1.1e-6, rel=1e-6)
    assert result["g_on"] == pytest.approx(0.2e-6, rel=1e-6)


def test_conductance_negative_fails():
    share = fit.steering_share(X, 1.0, NUT, 0.05, X0)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_conductance(share, -4e-6 * share * (1 - share))


def test_network_known_answer():
    vdd = 1.08
    vctrl = np.linspace(0.2, 0.8, 50) * vdd
    current = (vctrl - 0.67 * vdd) / (3.3e6 + 15e3)
    vc = vctrl - 15e3 * current
    vgc = 0.2 * vdd + 0.7 * vc
    vsteer = np.full_like(vctrl, 0.55 * vdd)
    result = fit.fit_network(vctrl, vc, vgc, vsteer, current, vdd)
    assert result["gc_ctrl"] == pytest.approx(0.7, rel=1e-9)
    assert result["gc_supply"] == pytest.approx(0.2, rel=1e-9)
    assert result["st_supply"] == pytest.approx(0.55, rel=1e-9)
    assert result["rctrl"] == pytest.approx(3.3e6, rel=1e-9)
    assert result["ctrl_level"] == pytest.approx(0.67, rel=1e-9)
    assert result["r_gate"] == pytest.approx(15e3, rel=1e-6)


def test_network_falling_vgc_fails():
    vctrl = np.linspace(0.2, 0.8, 50)
    with pytest.raises(fit.FitError, match="vgc"):
        fit.fit_network(vctrl, vctrl, 1.0 - 0.7 * vctrl, 0.6 + 0 * vctrl, vctrl / 3e6, 1.2)


def test_network_reversed_gate_fails():
    vctrl = np.linspace(0.2, 0.8, 50)
    current = (vctrl - 0.8) / 3e6
    with pytest.raises(fit.FitError, match="gate"):
        fit.fit_network(vctrl, vctrl + 15e3 * current, 0.2 + 0.7 * vctrl, 0.6 + 0 * vctrl, current, 1.2)


def test_ti_gain_known_answer():
    rf, gain, pole = 1.3e6, 20.0, 200e3
    transresistance = rf * gain / (1 + gain) / math.hypot(1, 10e3 / pole)
    assert fit.ti_gain(transresistance, rf, pole, 10e3) == pytest.approx(gain, rel=1e-9)


def test_ti_gain_above_rf_fails():
    with pytest.raises(fit.FitError, match="above Rf"):
        fit.ti_gain(1.4e6, 1.3e6, 200e3, 10e3)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 7, 161)


def one_pole_phase(frequency, *poles):
    return -np.degrees(sum(np.arctan(frequency / pole) for pole in poles))


def test_response_read():
    frequency, phase = fit.read_response(CASES / "response.txt", ["vod_phase_deg"])
    assert len(frequency) == 10
    assert fit.phase_at(frequency, phase, 100e3) == pytest.approx(-26.565051, abs=1e-6)


@pytest.mark.parametrize("name, match", [
    ("missing.txt", "missing"),
    ("empty.txt", "empty"),
    ("response_garbled.txt", "non-numeric"),
    ("response_falling.txt", "not rising"),
    ("response_no_phase.txt", "no column"),
])
def test_bad_response_fails(name, match):
    with pytest.raises(fit.FitError, match=match):
        fit.read_response(CASES / name, ["vod_phase_deg"])


def test_wrapped():
    assert fit.wrapped(190.0) == pytest.approx(-170.0)
    assert fit.wrapped(-190.0) == pytest.approx(170.0)
    assert fit.wrapped(-32.0) == pytest.approx(-32.0)


def test_phase_at_interpolates_in_log_frequency():
    phase = one_pole_phase(FREQUENCY, 200e3)
    assert fit.phase_at(FREQUENCY, phase, 100e3) == pytest.approx(-26.565, abs=0.01)
    assert fit.phase_at(FREQUENCY, phase, 137e3) == pytest.approx(-34.41, abs=0.02)


def test_phase_outside_sweep_fails():
    with pytest.raises(fit.FitError, match="outside"):
        fit.phase_at(FREQUENCY, one_pole_phase(FREQUENCY, 200e3), 20e6)


def test_phase_lengths_differ_fails():
    with pytest.raises(fit.FitError, match="length"):
        fit.phase_at(FREQUENCY, one_pole_phase(FREQUENCY[1:], 200e3), 100e3)


def test_pole_from_lag_known_answer():
    phase = one_pole_phase(FREQUENCY, 900e3)
    assert fit.pole_from_lag(fit.lag(FREQUENCY, phase, 100e3), 100e3) == pytest.approx(900e3, rel=1e-3)
    phase = one_pole_phase(FREQUENCY, 450e3)
    assert fit.pole_from_lag(fit.lag(FREQUENCY, phase, 100e3), 100e3) == pytest.approx(450e3, rel=1e-3)


def test_low_corner_lead_is_kept():
    # A high-pass corner at 250 Hz leads by 14 degrees at the start of the
    # sweep, and its lead at 100 kHz stays in the lag.
    lead = np.degrees(np.arctan(250.0 / FREQUENCY))
    phase = one_pole_phase(FREQUENCY, 900e3) + lead
    expected = -math.degrees(math.atan(100e3 / 900e3)) + math.degrees(math.atan(250.0 / 100e3))
    assert phase[0] > 10.0
    assert fit.lag(FREQUENCY, phase, 100e3) == pytest.approx(expected, abs=0.01)


def test_swapped_sign_response_fails():
    with pytest.raises(fit.FitError, match="sign"):
        fit.lag(FREQUENCY, fit.wrapped(one_pole_phase(FREQUENCY, 900e3) + 180.0), 100e3)


@pytest.mark.parametrize("lag_deg", [5.0, 0.0, -90.0, float("nan")])
def test_lag_not_of_one_pole_fails(lag_deg):
    with pytest.raises(fit.FitError, match="one pole"):
        fit.pole_from_lag(lag_deg, 100e3)


def test_second_pole_known_answer():
    phase = one_pole_phase(FREQUENCY, 220e3, 4e6)
    lag = fit.lag(FREQUENCY, phase, 100e3)
    assert fit.second_pole(lag, 220e3, 100e3) == pytest.approx(4e6, rel=1e-3)


def test_second_pole_with_less_lag_than_first_fails():
    phase = one_pole_phase(FREQUENCY, 220e3)
    with pytest.raises(fit.FitError, match="one pole"):
        fit.second_pole(fit.lag(FREQUENCY, phase, 100e3), 200e3, 100e3)


@pytest.mark.parametrize("values", [[206.0, 212.0, 200.0], [200.0, 212.0, 206.0]])
def test_worst_ratio_error_in_either_order(values):
    assert fit.worst_ratio_error(values, [200.0, 200.0, 200.0]) == pytest.approx(0.06)


def test_worst_ratio_error_takes_low_side():
    assert fit.worst_ratio_error([190.0, 203.0], [200.0, 200.0]) == pytest.approx(0.05)
    assert fit.worst_ratio_error([203.0, 190.0], [200.0, 200.0]) == pytest.approx(0.05)


def test_worst_ratio_error_bad_reference_fails():
    with pytest.raises(fit.FitError, match="not positive"):
        fit.worst_ratio_error([200.0], [0.0])
    with pytest.raises(fit.FitError, match="length"):
        fit.worst_ratio_error([200.0, 210.0], [200.0])


@pytest.mark.parametrize("values", [[-32.2, -30.7], [-30.7, -32.2]])
def test_worst_phase_error_in_either_order(values):
    assert fit.worst_phase_error(values, [-32.0, -32.0]) == pytest.approx(1.3)


def test_worst_phase_error_across_180():
    assert fit.worst_phase_error([179.0], [-179.0]) == pytest.approx(2.0)


def test_worst_phase_error_not_finite_fails():
    with pytest.raises(fit.FitError, match="finite"):
        fit.worst_phase_error([float("nan")], [-32.0])


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

GAINS = [0.126, 117.5]


@pytest.mark.parametrize("vos, voff", [(1.5e-3, -20e-3), (-1.5e-3, 20e-3), (0.4e-3, 0.0)])
def test_offset_known_answer(vos, voff):
    offsets = [gain * vos + voff for gain in GAINS]
    result = fit.fit_offset(GAINS, offsets)
    assert result["vos"] == pytest.approx(vos, rel=1e-9)
    assert result["voff"] == pytest.approx(voff, rel=1e-9, abs=1e-15)


def test_offset_points_in_either_order():
    offsets = [gain * 1e-3 - 5e-3 for gain in GAINS]
    assert fit.fit_offset(GAINS[::-1], offsets[::-1]) == pytest.approx(fit.fit_offset(GAINS, offsets))


@pytest.mark.parametrize("gains, offsets, match", [
    ([40.0, 45.0], [0.0, 0.01], "too close"),
    ([0.126, 117.5, 45.0], [0.0, 0.01, 0.02], "two control points"),
    ([0.126, float("nan")], [0.0, 0.01], "finite"),
    ([-0.126, 117.5], [0.0, 0.01], "too close"),
])
def test_offset_bad_points_fail(gains, offsets, match):
    with pytest.raises(fit.FitError, match=match):
        fit.fit_offset(gains, offsets)


@pytest.mark.parametrize("model, transistors, ratio", [
    (0.110, 0.100, 1.0),
    (0.090, 0.100, 1.0),
    (-0.100, 0.100, 20.0),
    (0.005, 0.004, 0.5),
    (-0.001, 0.001, 1.0),
])
def test_offset_error_ratio(model, transistors, ratio):
    assert fit.offset_error_ratio(model, transistors) == pytest.approx(ratio)


def test_offset_error_ratio_not_finite_fails():
    with pytest.raises(fit.FitError, match="finite"):
        fit.offset_error_ratio(float("inf"), 0.1)


LAW = {"alpha_max": 0.93, "nut": 0.031, "ic0": 0.05, "x0": 0.014}


def logistic_alpha(x):
    return LAW["alpha_max"] / (1 + np.exp(-(x - LAW["x0"]) / LAW["nut"]))


@pytest.mark.parametrize("a, b", [(-33e-9, 9e-9), (50e-9, -1.5e-9), (0.0, 4e-9)])
def test_shift_known_answer(a, b):
    # deep in weak inversion the law is the logistic, whose slope is
    # alpha (1 - alpha / alpha_max) / nut
    law = dict(LAW, ic0=1e-6)
    x = np.linspace(-0.2, 0.25, 61)
    alpha = logistic_alpha(x)
    slope = alpha * (1 - alpha / LAW["alpha_max"]) / LAW["nut"]
    fitted = fit.fit_shift(x, a * alpha + b * slope, **law)
    assert fitted == pytest.approx((a, b), rel=2e-3, abs=2e-3 * max(abs(a), abs(b)))


def test_shift_points_in_either_order():
    x = np.linspace(-0.2, 0.25, 61)
    idiff = 20e-9 * logistic_alpha(x) + 5e-9
    assert fit.fit_shift(x[::-1], idiff[::-1], **LAW) == pytest.approx(fit.fit_shift(x, idiff, **LAW))


@pytest.mark.parametrize("x, idiff, match", [
    (np.linspace(-0.2, 0.25, 10), np.zeros(10), "points"),
    (np.full(30, 0.5), np.zeros(30), "not independent"),
    (np.linspace(-0.2, 0.25, 30), np.r_[np.zeros(29), np.nan], "finite"),
    (np.linspace(-0.2, 0.25, 30), np.zeros(31), "points"),
])
def test_shift_bad_points_fail(x, idiff, match):
    with pytest.raises(fit.FitError, match=match):
        fit.fit_shift(x, idiff, **LAW)


# ----------------------------------------------------------------------------
# Netlists, logs and files
# ----------------------------------------------------------------------------

NETLIST = """\
.subckt maira_ti vdd vss in fb out vbq hold
xmp out in vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xrf out fb vss rhigh w=0.5u l=406u $ Rf
xcf out fb cap_cmim w=19u l=19u
.ends maira_ti
.subckt maira_tc vdd vss inp inn vgc vsteer vbp vbn ap an
X13 vss vss vss rppd l=76u w=1u
X82 xp xn vss rppd l=76u
+ w=1u
.ends maira_tc
"""


def test_devices_found():
    ti = fit.subcircuit(NETLIST, "maira_ti")
    assert fit.device(ti, fit.RESISTORS, ("fb", "out")) == "rhigh w=0.5u l=406u"
    assert fit.device(ti, fit.CAPACITORS, ("out", "fb")) == "cap_cmim w=19u l=19u"
    core = fit.subcircuit(NETLIST, "maira_tc")
    assert fit.live_device(core, "rppd") == "rppd l=76u w=1u"
    assert fit.cell_names(NETLIST) == {"maira_ti", "maira_tc"}


def test_two_feedback_resistors_fail():
    ti = fit.subcircuit(NETLIST.replace("xcf", "xrf2 out fb vss rppd w=1u l=2u\nxcf"), "maira_ti")
    with pytest.raises(fit.FitError, match="expected one"):
        fit.device(ti, fit.RESISTORS, ("out", "fb"))


def test_missing_subcircuit_fails():
    with pytest.raises(fit.FitError, match="maira_cmfb"):
        fit.subcircuit(NETLIST, "maira_cmfb")


def test_figures_read():
    log = "gain_db             =  4.171031e+01\nbw_khz = 2.2e+02\n"
    assert fit.figures(log, ["gain_db", "bw_khz"]) == {"gain_db": 41.71031, "bw_khz": 220.0}


@pytest.mark.parametrize("log, match", [
    ("bw_khz = 2.2e+02\n", "not in the log"),
    ("gain_db = 4.1x+01\n", "not a number"),
    ("gain_db = nan\n", "not finite"),
])
def test_figures_bad_log_fails(log, match):
    with pytest.raises(fit.FitError, match=match):
        fit.figures(log, ["gain_db"])


@pytest.mark.parametrize("name, match", [
    ("missing.txt", "missing"),
    ("empty.txt", "empty"),
    ("garbled.txt", "non-numeric"),
    ("short_row.txt", "fields"),
    ("no_gout.txt", "no column"),
])
def test_bad_sweep_file_fails(name, match):
    with pytest.raises(fit.FitError, match=match):
        fit.read_sweep(CASES / name)


def test_short_sweep_fails():
    sweep = fit.read_sweep(CASES / "short.txt")
    x = sweep["v(vgc)"] - sweep["v(vsteer)"] + np.arange(len(sweep["gm"])) * 1e-3
    with pytest.raises(fit.FitError, match="sweep points"):
        fit.fit_steering(x, sweep["gm"] * 1e4)


# ----------------------------------------------------------------------------
# Verilog-A model in ngspice
# ----------------------------------------------------------------------------

MODEL_DECK = """\
* model check
.param vdd=1.2 ctrl=0.55 mode=0
vdd   vdd 0 {vdd}
ven   en 0 {mode*vdd}
vs5   s5 0 {mode*vdd}
iref  0 iref 1u
vc    control 0 {ctrl*vdd}
rc    control vctrl 10k
vinp  inp 0 dc 0.35 ac 0.5
vinn  inn 0 dc 0.35 ac -0.5
ndut  vdd 0 inp inn outp outn vctrl iref en 0 0 0 0 0 s5 0 0 0 0 0 0 0 0 0 0 vga
.model vga maira @CARD@
.control
pre_osdi @OSDI@
op
print v(vctrl)
let vod_dc = v(outp) - v(outn)
print vod_dc
let vcm_dc = (v(outp) + v(outn)) / 2
print vcm_dc
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
print gain
ac lin 1 210k 210k
let gain_pole = mag(v(outp) - v(outn))
let phase_pole = 180 / pi * ph(v(outp) - v(outn))
print gain_pole phase_pole
.endc
.end
"""

CARD = {
    "gc_supply": 0.2, "gc_ctrl": 0.7, "st_supply": 0.55, "ctrl_level": 0.67, "rctrl": 3.3e6,
    "alpha_max": 0.93, "nut": 0.031, "ic0": 0.05, "x0": 0.014, "g_mid": 1.1e-6, "g_on": 0.2e-6,
    "r": 19.6e3, "rf": 1.3e6, "ti_gain": 22.0, "pole_hz": 210e3, "ti_pole2_hz": 4.5e6,
    "tc_pole_hz": 900e3, "vos": 1e-3, "voff": -20e-3,
    "r_gate": 15e3, "r_string": 2.4e6, "r_tap": 12e3, "tap5": 0.41, "tap6": 0.44,
}


def response(frequency):
    poles = (CARD["pole_hz"], CARD["ti_pole2_hz"], CARD["tc_pole_hz"])
    return np.prod([1 / complex(1, frequency / pole) for pole in poles])


def run_model(tmp_path, mode, extra=None, vdd=1.2):
    osdi = tmp_path / "maira.osdi"
    if not osdi.is_file():
        subprocess.run(["openvaf", str(ROOT / "model" / "maira.va"), "-o", str(osdi)], check=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    card = " ".join(f"{name}={value}" for name, value in {**CARD, **(extra or {})}.items())
    deck = MODEL_DECK.replace("@CARD@", card).replace("@OSDI@", str(osdi))
    deck = deck.replace("mode=0", f"mode={mode}").replace("vdd=1.2", f"vdd={vdd}")
    (tmp_path / "model.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=True)
    return fit.figures(run.stdout, ["v(vctrl)", "vod_dc", "vcm_dc", "gain", "gain_pole", "phase_pole"])


def model_gain(vc, vdd=1.2):
    x = CARD["gc_supply"] * vdd + CARD["gc_ctrl"] * vc - CARD["st_supply"] * vdd
    share = float(fit.steering_share(np.array([x]), 1.0, CARD["nut"], CARD["ic0"], CARD["x0"])[0])
    load = 4 * CARD["g_mid"] * share * (1 - share) + CARD["g_on"] * share
    return (2 * CARD["alpha_max"] * share * CARD["rf"] / CARD["r"]
            * CARD["ti_gain"] / (1 + CARD["ti_gain"] + load * CARD["rf"]))


def test_model_matches_its_equations(tmp_path):
    values = run_model(tmp_path, 0)
    vctrl = values["v(vctrl)"]
    vdd = 1.2
    rctrl, level, gate = CARD["rctrl"], CARD["ctrl_level"] * vdd, CARD["r_gate"]
    assert vctrl == pytest.approx((0.55 * vdd * (rctrl + gate) + level * 10e3) / (rctrl + gate + 10e3), rel=1e-6)
    vc = (vctrl * rctrl + level * gate) / (rctrl + gate)
    gain = model_gain(vc)
    assert values["vod_dc"] == pytest.approx(gain * CARD["vos"] + CARD["voff"], rel=1e-4)
    assert values["gain"] == pytest.approx(gain * abs(response(10e3)), rel=1e-4)
    assert values["gain_pole"] == pytest.approx(gain * abs(response(210e3)), rel=1e-4)
    assert values["phase_pole"] == pytest.approx(np.degrees(np.angle(response(210e3))), abs=0.01)


def test_model_shift_term(tmp_path):
    shifted = {"shift": 3e-3, "kio": 3.4e-6}
    values = run_model(tmp_path, 0, shifted)
    vdd = 1.2
    rctrl, level, gate = CARD["rctrl"], CARD["ctrl_level"] * vdd, CARD["r_gate"]
    vc = (values["v(vctrl)"] * rctrl + level * gate) / (rctrl + gate)
    x = CARD["gc_supply"] * vdd + CARD["gc_ctrl"] * vc - CARD["st_supply"] * vdd
    law = {name: CARD[name] for name in ("alpha_max", "nut", "ic0", "x0")}
    apart = fit.steering_share(np.array([x + 1.5e-3, x - 1.5e-3]), **law)
    share = float(fit.steering_share(np.array([x]), 1.0, CARD["nut"], CARD["ic0"], CARD["x0"])[0])
    load = 4 * CARD["g_mid"] * share * (1 - share) + CARD["g_on"] * share
    term = (shifted["kio"] * (apart[0] - apart[1]) * CARD["rf"]
            * CARD["ti_gain"] / (1 + CARD["ti_gain"] + load * CARD["rf"]))
    assert term > 10e-3
    assert values["vod_dc"] == pytest.approx(model_gain(vc) * CARD["vos"] + CARD["voff"] + term, rel=1e-4)


def test_model_output_level_does_not_follow_the_supply(tmp_path):
    for vdd in (1.08, 1.32):
        values = run_model(tmp_path, 0, {"vcm": 0.61}, vdd=vdd)
        assert values["vcm_dc"] == pytest.approx(0.61, abs=1e-6)


def test_model_code_mode_follows_the_tap(tmp_path):
    # tap 5 closed, tap 6 given a different fraction so that a wrong index shows
    values = run_model(tmp_path, 1)
    vdd = 1.2
    fraction = CARD["tap5"]
    source = CARD["r_string"] * fraction * (1 - fraction) + CARD["r_tap"]
    vc = (fraction * vdd * CARD["rctrl"] + CARD["ctrl_level"] * vdd * source) / (CARD["rctrl"] + source)
    assert values["gain"] == pytest.approx(model_gain(vc) * abs(response(10e3)), rel=1e-4)
    assert values["gain"] != pytest.approx(model_gain(CARD["tap6"] * vdd) * abs(response(10e3)), rel=1e-2)
    # the pin gate is open in code mode, so the pin draws nothing through rc
    assert values["v(vctrl)"] == pytest.approx(0.55 * vdd, rel=1e-6)
