# ============================================================================
# fit.py                MAIRA model parameters from block runs
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import MeasureError, read_wrdata  # noqa: E402

# The steered share needs at least this many points of the vctrl sweep, and
# they must reach both tails.
MIN_POINTS = 20
TAIL_SPAN = 100.0
FIT_ITERATIONS = 200

# A response must start within this phase of zero, the offset fit needs gains
# this far apart, and the model offset may miss by the larger of the fraction
# and the floor.
LOW_PHASE_DEG = 90.0
OFFSET_GAIN_SPAN = 10.0
OFFSET_FRACTION = 0.1
OFFSET_FLOOR_V = 2e-3


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Steering law
# ----------------------------------------------------------------------------

def softplus(u):
    u = np.asarray(u, dtype=float)
    return np.where(u > 40.0, u, np.log1p(np.exp(np.minimum(u, 40.0))))


def steering_share(x, alpha_max, nut, ic0, x0):
    """Share of the tail that the vgc device of an EKV pair carries.

    x is vgc - vsteer. The common source u is found where the two forward
    currents add up to the tail, 2 ic0 in units of the specific current.
    """
    x = np.asarray(x, dtype=float)
    d = (x - x0) / (2.0 * nut)
    low = np.full_like(d, -80.0)
    high = np.full_like(d, 80.0)
    for _ in range(80):
        u = 0.5 * (low + high)
        excess = softplus(u + d / 2) ** 2 + softplus(u - d / 2) ** 2 - 2.0 * ic0
        low = np.where(excess < 0, u, low)
        high = np.where(excess >= 0, u, high)
    u = 0.5 * (low + high)
    on = softplus(u + d / 2) ** 2
    off = softplus(u - d / 2) ** 2
    return alpha_max * on / (on + off)


def _checked(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise FitError(f"{name}: not a column")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: value not finite")
    return values


def fit_steering(x, alpha):
    """alpha_max, nut, ic0 and x0 of the law, least squares in dB."""
    x = _checked("x", x)
    alpha = _checked("alpha", alpha)
    if len(x) != len(alpha):
        raise FitError("x and alpha differ in length")
    if len(x) < MIN_POINTS:
        raise FitError(f"{len(x)} sweep points, at least {MIN_POINTS} needed")
    if np.any(alpha <= 0) or np.any(alpha > 1):
        raise FitError("steered share outside (0, 1]")
    if np.any(np.diff(x) <= 0):
        raise FitError("sweep not rising in vgc - vsteer")
    if alpha[-1] <= alpha[0] or np.any(np.diff(alpha) < -1e-3 * alpha.max()):
        raise FitError("steered share does not rise with vgc - vsteer")
    if alpha.max() / alpha.min() < TAIL_SPAN:
        raise FitError("sweep does not reach both tails of the law")

    def residual(p):
        model = steering_share(x, p[0], math.exp(p[1]), math.exp(p[2]), p[3])
        return 20.0 * np.log10(model / alpha)

    # start from the low tail slope and the half point
    tail = alpha < 0.1 * alpha.max()
    slope = np.polyfit(x[tail], np.log(alpha[tail]), 1)[0] if tail.sum() > 2 else 30.0
    half = x[np.argmin(np.abs(alpha - 0.5 * alpha.max()))]
    p = np.array([min(1.0, 1.01 * alpha.max()), math.log(1.0 / max(slope, 1.0)), math.log(0.1), half])

    damping = 1e-2
    cost = np.sum(residual(p) ** 2)
    for _ in range(FIT_ITERATIONS):
        r = residual(p)
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            step = np.zeros(len(p))
            step[k] = 1e-6 * max(1.0, abs(p[k]))
            jacobian[:, k] = (residual(p + step) - r) / step[k]
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ r)
        trial = p + move
        trial[0] = min(trial[0], 1.0)
        trial_cost = np.sum(residual(trial) ** 2)
        if np.isfinite(trial_cost) and trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
            p, cost = trial, trial_cost
            damping = max(damping / 3.0, 1e-9)
            if converged:
                break
        else:
            damping *= 4.0
            if damping > 1e9:
                break

    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise FitError("fit diverged")
    return {
        "alpha_max": float(p[0]),
        "nut": math.exp(p[1]),
        "ic0": math.exp(p[2]),
        "x0": float(p[3]),
        "rms_db": float(np.sqrt(np.mean(r ** 2))),
        "worst_db": float(np.max(np.abs(r))),
    }


def fit_conductance(share, conductance):
    """g_mid and g_on of g = 4 g_mid s (1 - s) + g_on s, the output
    conductance of the steering pair at the TI input.

    The conducting device is degenerated by the other one, so its drain
    conductance peaks at balance and falls to that of a lone device at full
    steering.
    """
    share = _checked("share", share)
    conductance = _checked("conductance", conductance)
    if len(share) != len(conductance):
        raise FitError("share and conductance differ in length")
    if len(share) < MIN_POINTS:
        raise FitError(f"{len(share)} sweep points, at least {MIN_POINTS} needed")
    basis = np.column_stack([4.0 * share * (1.0 - share), share])
    (g_mid, g_on), *_ = np.linalg.lstsq(basis, conductance, rcond=None)
    if g_mid <= 0 or g_on < 0:
        raise FitError("output conductance of the steering pair not positive")
    return {"g_mid": float(g_mid), "g_on": float(g_on)}


# ----------------------------------------------------------------------------
# Control network
# ----------------------------------------------------------------------------

def fit_network(vctrl, vc, vgc, vsteer, ctrl_current, vdd):
    """Ratios of vgc and vsteer to vdd and vc, the load that the network puts
    on vc, and the resistance of the pin gate between vctrl and vc.

    ctrl_current flows into the vctrl pin and through the pin gate into the
    network. The network is resistive, so the parts that do not follow vc are
    taken as fractions of vdd.
    """
    vctrl = _checked("vctrl", vctrl)
    vc = _checked("vc", vc)
    vgc = _checked("vgc", vgc)
    vsteer = _checked("vsteer", vsteer)
    ctrl_current = _checked("ctrl_current", ctrl_current)
    if not (len(vctrl) == len(vc) == len(vgc) == len(vsteer) == len(ctrl_current)):
        raise FitError("network columns differ in length")
    if len(vctrl) < MIN_POINTS or np.ptp(vctrl) <= 0 or np.ptp(vc) <= 0:
        raise FitError("vctrl sweep too short")
    if not vdd > 0:
        raise FitError("supply not positive")

    gc_ctrl, gc_offset = np.polyfit(vc, vgc, 1)
    conductance, current_offset = np.polyfit(vc, ctrl_current, 1)
    if gc_ctrl <= 0:
        raise FitError("vgc does not rise with vc")
    if conductance <= 0:
        raise FitError("vctrl pin current does not rise with vc")
    gate, _ = np.polyfit(ctrl_current, vctrl - vc, 1)
    if gate < 0:
        raise FitError("pin gate resistance negative")
    return {
        "gc_ctrl": float(gc_ctrl),
        "gc_supply": float(gc_offset / vdd),
        "st_supply": float(np.mean(vsteer) / vdd),
        "rctrl": float(1.0 / conductance),
        "ctrl_level": float(-current_offset / conductance / vdd),
        "r_gate": float(gate),
    }


# ----------------------------------------------------------------------------
# Transresistance
# ----------------------------------------------------------------------------

def ti_gain(transresistance, rf, pole_hz, frequency):
    """Loop gain A of a TI stage whose transresistance |Z| at frequency is
    Rf A/(1 + A) behind one pole."""
    for name, value in (("transresistance", transresistance), ("rf", rf), ("pole_hz", pole_hz),
                        ("frequency", frequency)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"{name}: not a positive number")
    dc = transresistance * math.hypot(1.0, frequency / pole_hz)
    if dc >= rf:
        raise FitError("transresistance at or above Rf, no finite loop gain")
    return dc / (rf - dc)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def read_response(path, names):
    """Frequency and the named columns of an ac run's wrdata file."""
    try:
        columns = read_wrdata(path, ["frequency", *names])
    except MeasureError as error:
        raise FitError(str(error)) from None
    frequency = np.real(columns[0])
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequency not rising from above zero")
    return [frequency] + [np.real(column) for column in columns[1:]]


def wrapped(degrees):
    """An angle or a difference of angles in [-180, 180)."""
    return (degrees + 180.0) % 360.0 - 180.0


def phase_at(frequency, phase_deg, at_hz):
    """Phase at at_hz, interpolated in log frequency."""
    frequency = _checked("frequency", frequency)
    phase_deg = _checked("phase", phase_deg)
    if len(frequency) != len(phase_deg):
        raise FitError("frequency and phase differ in length")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise FitError(f"{at_hz:g} Hz outside the sweep")
    return float(wrapped(np.interp(math.log(at_hz), np.log(frequency), phase_deg)))


def lag(frequency, phase_deg, at_hz):
    """Phase at at_hz of a response that is real and positive at DC.

    A response with its sign swapped starts near 180 degrees and fails. The
    start may lead by some degrees, where the quasi-floating gates' corner lies
    near the bottom of the sweep, so only the sign of its real part is judged.
    """
    start = phase_at(frequency, phase_deg, frequency[0])
    if abs(start) >= LOW_PHASE_DEG:
        raise FitError(f"phase {start:.1f} deg at {frequency[0]:g} Hz, not within 90 deg of 0: sign swapped?")
    return phase_at(frequency, phase_deg, at_hz)


def pole_from_lag(lag_deg, at_hz):
    """Frequency of the one pole whose phase at at_hz is lag_deg."""
    if not (math.isfinite(lag_deg) and -90.0 < lag_deg < 0.0):
        raise FitError(f"lag {lag_deg:.3g} deg at {at_hz:g} Hz is not that of one pole")
    return at_hz / math.tan(math.radians(-lag_deg))


def second_pole(lag_deg, pole_hz, at_hz):
    """Pole that adds the lag at at_hz beyond that of a first pole."""
    return pole_from_lag(lag_deg + math.degrees(math.atan(at_hz / pole_hz)), at_hz)


def worst_ratio_error(values, references):
    """Largest |value / reference - 1| over pairs."""
    values = _checked("values", values)
    references = _checked("references", references)
    if len(values) != len(references) or not len(values):
        raise FitError("values and references differ in length")
    if np.any(references <= 0):
        raise FitError("reference not positive")
    return float(np.max(np.abs(values / references - 1.0)))


def worst_phase_error(values, references):
    """Largest phase difference over pairs, in degrees."""
    values = _checked("values", values)
    references = _checked("references", references)
    if len(values) != len(references) or not len(values):
        raise FitError("values and references differ in length")
    return float(np.max(np.abs(wrapped(values - references))))


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def fit_offset(gains, offsets):
    """vos and voff of offset = gain vos + voff from two control points.

    The gains are the model's own, so that it meets both points.
    """
    gains = _checked("gains", gains)
    offsets = _checked("offsets", offsets)
    if len(gains) != 2 or len(offsets) != 2:
        raise FitError("offset fit takes two control points")
    if min(gains) <= 0 or max(gains) < OFFSET_GAIN_SPAN * min(gains):
        raise FitError("gains of the two control points too close to part the offsets")
    vos = (offsets[1] - offsets[0]) / (gains[1] - gains[0])
    return {"vos": float(vos), "voff": float(offsets[0] - gains[0] * vos)}


def offset_error_ratio(model, transistors, fraction=OFFSET_FRACTION, floor=OFFSET_FLOOR_V):
    """|model - transistors| against the larger of a fraction of the
    transistors' offset and a floor; at most 1 passes."""
    for name, value in (("model", model), ("transistors", transistors)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise FitError(f"{name} offset: not a finite number")
    return abs(model - transistors) / max(fraction * abs(transistors), floor)


def fit_shift(x, idiff, alpha_max, nut, ic0, x0, step=1e-4):
    """a and b of idiff = a alpha(x) + b dalpha/dx by least squares, with
    the model's own law for alpha. b is the steered current per volt of
    shift between the two pairs' laws."""
    x = _checked("x", x)
    idiff = _checked("idiff", idiff)
    if len(x) != len(idiff) or len(x) < MIN_POINTS:
        raise FitError(f"shift fit needs {MIN_POINTS} points or more")
    alpha = steering_share(x, alpha_max, nut, ic0, x0)
    slope = (steering_share(x + step, alpha_max, nut, ic0, x0)
             - steering_share(x - step, alpha_max, nut, ic0, x0)) / (2 * step)
    basis = np.column_stack([alpha, slope])
    if np.linalg.matrix_rank(basis) < 2:
        raise FitError("shift fit: alpha and its slope are not independent over the points")
    (a, b), *_ = np.linalg.lstsq(basis, idiff, rcond=None)
    return float(a), float(b)


RESISTORS = ("rhigh", "rppd", "rsil")
CAPACITORS = ("cap_cmim",)


# ----------------------------------------------------------------------------
# Netlists and logs
# ----------------------------------------------------------------------------

def cell_names(netlist):
    """Names of the subcircuits that a netlist defines."""
    names = re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)
    if not names:
        raise FitError("no subcircuit in the netlist")
    return set(names)


def subcircuit(netlist, name):
    """Lines of one .subckt in a flat netlist, continuations joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", joined, re.M | re.S | re.I)
    if not match:
        raise FitError(f"subcircuit {name} not in the netlist")
    return match.group(0).splitlines()[1:-1]


def device(lines, models, nodes):
    """Model and parameters of the one instance of any of models whose first
    two nodes are nodes, in either order."""
    found = []
    for line in lines:
        fields = line.split("$")[0].split()
        if len(fields) < 4 or fields[0].startswith("*"):
            continue
        for position, word in enumerate(fields[3:4] + fields[4:5], start=3):
            if word in models and set(fields[1:3]) == set(nodes):
                found.append(" ".join(fields[position:]))
                break
    if len(found) != 1:
        raise FitError(f"{len(found)} devices of {', '.join(models)} between {nodes[0]} and {nodes[1]}, expected one")
    return found[0]


def live_device(lines, model, supply="vss"):
    """Parameters of the one instance of model that is not a dummy tied to
    the supply."""
    found = []
    for line in lines:
        fields = line.split("$")[0].split()
        if len(fields) < 5 or fields[4] != model:
            continue
        if any(node != supply for node in fields[1:3]):
            found.append(" ".join(fields[4:]))
    if len(found) != 1:
        raise FitError(f"{len(found)} live {model} devices, expected one")
    return found[0]


SWEEP_COLUMNS = ["gm", "gout", "v(vctrl)", "v(vc)", "v(vgc)", "v(vsteer)", "ctrl_current"]


def read_sweep(path):
    """Columns of the tc bench's vctrl sweep, tc_alpha.dat."""
    try:
        return dict(zip(SWEEP_COLUMNS, read_wrdata(path, SWEEP_COLUMNS)))
    except MeasureError as error:
        raise FitError(str(error)) from None


def figures(log, names):
    """Values printed as 'name = number' in an ngspice log."""
    values = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not matches:
            raise FitError(f"{name} not in the log")
        try:
            value = float(matches[-1])
        except ValueError:
            raise FitError(f"{name}: not a number: {matches[-1]}") from None
        if not math.isfinite(value):
            raise FitError(f"{name}: not finite")
        values[name] = value
    return values
