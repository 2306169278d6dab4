# ============================================================================
# test_measure.py           Tests of the bench post-processing script
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

TONE_HZ = 10e3
WINDOWS = "settled 380e-6 400e-6\nstep 400e-6 600e-6\ntone 700e-6 1000e-6\n"


def write_wrdata(path, scale_name, scale, columns):
    """Columns laid out as by wrdata with wr_singlescale and wr_vecnames."""
    names, fields = [scale_name], [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    header = " " + " ".join(f"{name:<17}" for name in names)
    np.savetxt(path, np.column_stack(fields), fmt="% .10e", header=header, comments="")


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def tone_record(closed, periods=5, harmonics=((2, 2e-4), (3, 1e-4))):
    """0.2 V peak at 10 kHz plus the given harmonics, an offset and a 10th."""
    count = periods * 1000 + (1 if closed else 0)
    t = 300e-6 + np.arange(count) * 1e-7
    phase = 2 * np.pi * TONE_HZ * t
    v = 0.05 + 0.2 * np.sin(phase + 0.4) + 1e-3 * np.sin(10 * phase)
    for k, amplitude in harmonics:
        v += amplitude * np.sin(k * phase + 0.3 * k)
    return t, v


@pytest.mark.parametrize("closed", [True, False])
def test_thd_known_answer(closed):
    thd_db, vout_mvpp = measure.thd(*tone_record(closed))
    assert thd_db == pytest.approx(10 * math.log10((2e-4 ** 2 + 1e-4 ** 2) / 0.2 ** 2), abs=0.01)
    assert vout_mvpp == pytest.approx(400, abs=0.01)


def test_thd_ninth_counts():
    thd_db, _ = measure.thd(*tone_record(True, harmonics=((9, 2e-3),)))
    assert thd_db == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize("periods", [4, 6])
def test_thd_wrong_period_count(periods):
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.thd(*tone_record(True, periods))


def test_thd_part_period_and_uneven_samples():
    t, v = tone_record(False)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.thd(t[:-250], v[:-250])
    t[100] += 3e-8
    with pytest.raises(measure.MeasureError, match="uniformly"):
        measure.thd(t, v)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_record(first, second):
    """Common mode 0.6 V with two excursions after the step, 0.61 V in the tone.

    The tone is 1 mV peak in, 100 mV peak out (40 dB) with a phase shift, on
    a jittered time grid that holds the corners of the common mode.
    """
    rng = np.random.default_rng(7)
    corners_t = [0, 390e-6, 400e-6, 402e-6, 406e-6, 420e-6, 650e-6, 1e-3]
    corners_v = [0.6, 0.6, 0.6, 0.6 + first, 0.6 + second, 0.6, 0.61, 0.61]
    grid = np.arange(3333) * 0.3e-6 + rng.uniform(0, 0.2e-6, 3333)
    t = np.unique(np.concatenate([grid[grid < 1e-3], corners_t]))
    vocm = np.interp(t, corners_t, corners_v)

    on = t >= 600e-6
    phase = 2 * np.pi * TONE_HZ * (t - 600e-6)
    vid = 1e-3 * np.sin(phase) * on
    vod = 0.1 * np.sin(phase - 0.7) * on
    return t, vocm + vod / 2, vocm - vod / 2, 0.35 + vid / 2, 0.35 - vid / 2


def windows(tmp_path, text=WINDOWS):
    path = tmp_path / "windows.txt"
    path.write_text(text)
    return measure.read_windows(path)


@pytest.mark.parametrize("first, second", [
    (0.05, -0.03), (-0.03, 0.05), (-0.05, 0.03), (0.03, -0.05),
])
def test_startup_known_answer(tmp_path, first, second):
    record = startup_record(first, second)
    gain_db, vocm_v, vocm_step_mv = measure.startup(*record, windows(tmp_path))
    assert gain_db == pytest.approx(40, abs=0.01)
    assert vocm_v == pytest.approx(0.61, abs=1e-6)
    assert vocm_step_mv == pytest.approx(50, abs=1e-6)


def test_startup_tone_window_not_whole(tmp_path):
    short = windows(tmp_path, WINDOWS.replace("1000e-6", "950e-6"))
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.startup(*startup_record(0.05, -0.03), short)


def test_startup_window_outside_record(tmp_path):
    late = windows(tmp_path, WINDOWS.replace("700e-6", "800e-6").replace("1000e-6", "1100e-6"))
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.startup(*startup_record(0.05, -0.03), late)


# ----------------------------------------------------------------------------
# Mixed bench
# ----------------------------------------------------------------------------

MIXED_WINDOWS = "pin 400e-6 600e-6\ncode 700e-6 900e-6\nreturn 1000e-6 1200e-6\n"


def mixed_record(pin_db, reference_db, code_db, return_db, pin_na, reference_na):
    """Tones of 1 mV peak with the gains of each window, on a jittered grid."""
    rng = np.random.default_rng(11)
    t = np.unique(np.arange(12100) * 0.1e-6 + rng.uniform(0, 0.05e-6, 12100))
    phase = 2 * np.pi * TONE_HZ * t
    vid = 1e-3 * np.sin(phase)
    gain = np.select([t < 650e-6, t < 950e-6], [pin_db, code_db], return_db)
    vod = vid * 10 ** (gain / 20)
    vref = vid * 10 ** (reference_db / 20)
    current = np.where((t < 650e-6) | (t > 950e-6), pin_na * 1e-9, 0.0)
    return (t, 0.6 + vod / 2, 0.6 - vod / 2, 0.6 - vref / 2, 0.6 + vref / 2,
            0.35 + vid / 2, 0.35 - vid / 2, current, np.full_like(t, reference_na * 1e-9))


@pytest.mark.parametrize("pin_db, reference_db", [(10.3, 10.0), (10.0, 10.3)])
def test_mixed_known_answer(tmp_path, pin_db, reference_db):
    record = mixed_record(pin_db, reference_db, 40.0, 10.1, -95.0, -100.0)
    figures = dict(measure.mixed(*record, windows(tmp_path, MIXED_WINDOWS)))
    assert figures["pin_gain_db"] == pytest.approx(pin_db, abs=0.01)
    assert figures["pin_gain_error_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["return_gain_error_db"] == pytest.approx(abs(10.1 - reference_db), abs=0.01)
    assert figures["code15_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["pin_current_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["return_current_error_pct"] == pytest.approx(5.0, abs=0.01)


def test_mixed_missing_window(tmp_path):
    record = mixed_record(10.0, 10.0, 40.0, 10.0, -100.0, -100.0)
    with pytest.raises(measure.MeasureError, match="no window return"):
        measure.mixed(*record, windows(tmp_path, MIXED_WINDOWS.replace("return", "back")))


def test_mixed_without_reference_current(tmp_path):
    record = list(mixed_record(10.0, 10.0, 40.0, 10.0, -100.0, 0.0))
    with pytest.raises(measure.MeasureError, match="reference"):
        measure.mixed(*record, windows(tmp_path, MIXED_WINDOWS))


def test_windows_reversed(tmp_path):
    with pytest.raises(measure.MeasureError, match="name, start and stop"):
        windows(tmp_path, "settled 400e-6 380e-6\n")


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------
WAKE_WINDOWS = "wake 150e-6 1100e-6\nfinal 900e-6 1100e-6\n"


def wake_record(gain_until, cm_until, low_db=-6.0, cm_step=0.1, drop_after=math.inf):
    """Outputs held at 1.2 V until 150 us, then a gain low_db under 40 dB
    until gain_until, and again after drop_after, and a common mode cm_step
    high until cm_until."""
    t = np.arange(0, 1150e-6, 0.2e-6)
    vid = 1e-3 * np.sin(2 * np.pi * TONE_HZ * t)
    low = (t < gain_until) | (t >= drop_after)
    gain = np.where(t < 150e-6, -np.inf, np.where(low, 40.0 + low_db, 40.0))
    vod = vid * 10 ** (gain / 20)
    vocm = np.select([t < 150e-6, t < cm_until], [1.2, 0.6 + cm_step], 0.6)
    return t, vocm + vod / 2, vocm - vod / 2, 0.35 + vid / 2, 0.35 - vid / 2


def first_settled_end(until, share):
    """End of the first one-period window, on the 5 us grid from 250 us,
    that holds less than share of a period before until."""
    end = until + 100e-6 * (1 - share)
    return 250e-6 + math.ceil(round((end - 250e-6) / 5e-6, 6)) * 5e-6


@pytest.mark.parametrize("gain_until, cm_until", [(401e-6, 302e-6), (612e-6, 155e-6)])
def test_wake_known_answer(tmp_path, gain_until, cm_until):
    figures, _ = measure.wake(*wake_record(gain_until, cm_until), windows(tmp_path, WAKE_WINDOWS))
    figures = dict(figures)
    assert figures["final_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["final_cm_v"] == pytest.approx(0.6, abs=1e-6)

    # Half the gain is inside 1 dB while under about 21.8% of the window is
    # low (the share is not exact for part of a period), and the common mode
    # inside 30 mV while under 30% is high.
    share = (10 ** (-1 / 20) - 1) / (0.5 - 1)
    gain_end = max(first_settled_end(gain_until, share), 250e-6)
    cm_end = max(first_settled_end(cm_until, 0.3), 250e-6)
    assert figures["wake_gain_us"] == pytest.approx(1e6 * (gain_end - 150e-6), abs=20)
    assert figures["wake_cm_us"] == pytest.approx(1e6 * (cm_end - 150e-6), abs=0.01)


def test_wake_small_errors_settle_at_once(tmp_path):
    record = wake_record(600e-6, 600e-6, low_db=-0.5, cm_step=0.02)
    figures, _ = measure.wake(*record, windows(tmp_path, WAKE_WINDOWS))
    assert dict(figures)["wake_gain_us"] == pytest.approx(100)
    assert dict(figures)["wake_cm_us"] == pytest.approx(100)


def test_wake_unsettled(tmp_path):
    record = wake_record(300e-6, 300e-6, drop_after=1030e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.wake(*record, windows(tmp_path, WAKE_WINDOWS.replace("final 900e-6 1100e-6", "final 800e-6 1000e-6")))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

FREQ = np.logspace(3, 8, 201)


def two_pole(gain, f1, f2):
    """T(f), phase margin and unity-gain frequency of A / ((1 + s/p1)(1 + s/p2))."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))
    return gain / ((1 + 1j * FREQ / f1) * (1 + 1j * FREQ / f2)), margin, fu


def injections(target):
    """Injection responses vx, vy, ix and iy of a loop with the given gain.

    The break sits between a 5 kohm driver and a 10 kohm load with a 3 MHz
    pole, and each response is solved from its own injection circuit.
    """
    zy = 5e3
    zx = 10e3 / (1 + 1j * FREQ / 3e6)
    drive = target * (zx + zy) / zx           # driver EMF is -drive * vx
    vx = 1 / (1 + drive + zy / zx)            # series source, vx - vy = 1
    node = 1 / (1 / zx + (1 + drive) / zy)    # shunt source of 1 A
    ix = node / zx
    return vx, vx - 1, ix, ix - 1


def write_loop(directory, stem, target, side=""):
    vx, vy, ix, iy = injections(target)
    write_wrdata(directory / f"{stem}_v.txt", "frequency", FREQ, {"vx" + side: vx, "vy" + side: vy})
    write_wrdata(directory / f"{stem}_i.txt", "frequency", FREQ, {"ix" + side: ix, "iy" + side: iy})


@pytest.mark.parametrize("gain, f1, f2", [(1000, 1e3, 1e6), (300, 3e3, 5e6), (50, 20e3, 2e6)])
def test_loop_known_margin(tmp_path, gain, f1, f2):
    target, margin, fu = two_pole(gain, f1, f2)
    write_loop(tmp_path, "loop", target)
    pm, crossing = measure.loop_margin(tmp_path / "loop_v.txt", tmp_path / "loop_i.txt")
    assert pm == pytest.approx(margin, abs=0.5)
    assert crossing == pytest.approx(fu, rel=0.01)

    # the loading must matter, or the test could not tell Tv from T
    vx, vy, _, _ = injections(target)
    assert abs(measure.phase_margin(FREQ, -vy / vx)[0] - margin) > 2


def test_loop_without_crossing():
    with pytest.raises(measure.MeasureError, match="no unity-gain crossing"):
        measure.phase_margin(FREQ, 10 / (1 + 1j * FREQ / 1e3) + 2)
    with pytest.raises(measure.MeasureError, match="below one"):
        measure.phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))


def test_loop_margin_in_ngspice(tmp_path):
    r1, c1, r2, c2 = 100e3, 1.5915494e-9, 10e3, 106.1033e-12
    load = 10e3
    r2_loaded = r2 * load / (r2 + load)
    gain = 1e-3 * r1 * 1e-3 * r2_loaded * 0.5
    _, margin, fu = two_pole(gain, 1 / (2 * np.pi * r1 * c1), 1 / (2 * np.pi * r2_loaded * c2))

    (tmp_path / "toy.sp").write_text(f"""* two VCCS stages closed through a 2:1 divider
g1    a  0  x  0  1m
r1    a  0  {r1}
c1    a  0  {c1}
g2    0  y  a  0  1m
r2    y  0  {r2}
c2    y  0  {c2}
vret  y  j  0
vinj  j  f  dc 0 ac 0
iinj  0  j  dc 0 ac 0
rf    f  x  5k
rx    x  0  5k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vinj[acmag] = 1
ac dec 40 1k 100meg
let vx = v(f)
let vy = v(y)
wrdata toy_v.txt vx vy
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100meg
let ix = i(vinj)
let iy = i(vret)
wrdata toy_i.txt ix iy
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, check=True, capture_output=True)
    pm, crossing = measure.loop_margin(tmp_path / "toy_v.txt", tmp_path / "toy_i.txt")
    assert pm == pytest.approx(margin, abs=1)
    assert crossing == pytest.approx(fu, rel=0.02)


# ----------------------------------------------------------------------------
# Follower step
# ----------------------------------------------------------------------------

def step_record(damping, size=1e-3, stop=2e-6):
    """Second-order response of xp at 0.77 V to a step at 20 ns, 20 MHz natural."""
    t = np.arange(0, stop, 0.1e-9)
    wn = 2 * np.pi * 20e6
    s = np.roots([1, 2 * damping * wn, wn ** 2])
    tau = np.clip(t - 20e-9, 0, None)
    unit = 1 + (s[1] * np.exp(s[0] * tau) - s[0] * np.exp(s[1] * tau)) / (s[0] - s[1])
    stimulus = 0.35 + size * (t >= 20e-9)
    return t, stimulus, 0.77 + size * unit.real


@pytest.mark.parametrize("size", [1e-3, -1e-3])
@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_overshoot_known_answer(damping, size):
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert measure.overshoot(*step_record(damping, size)) == pytest.approx(expected, abs=0.1)


def test_overshoot_overdamped_is_zero():
    assert measure.overshoot(*step_record(1.5)) == pytest.approx(0, abs=1e-9)


def test_overshoot_unsettled_and_no_step():
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.overshoot(*step_record(0.05, stop=0.3e-6))
    t, stimulus, response = step_record(0.6)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.overshoot(t, np.full_like(t, 0.35), response)


# ----------------------------------------------------------------------------
# Common-mode step
# ----------------------------------------------------------------------------

def cm_record(deviation, stop=60e-6, size=50e-3):
    """Output common mode at 0.6 V after a 50 mV input step at 10 us."""
    t = np.arange(0, stop, 10e-9)
    after = np.clip(t - 10e-6, 0, None)
    stimulus = size * (t >= 10e-6)
    return t, stimulus, 0.6 + np.where(t >= 10e-6, deviation(after), 0.0)


@pytest.mark.parametrize("amplitude", [8e-3, -8e-3, 16e-3])
@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_cm_step_first_order(amplitude, tau):
    record = cm_record(lambda x: amplitude * np.exp(-x / tau))
    peak, overshoot, settle = measure.common_mode_step(*record)
    assert peak == pytest.approx(1000 * abs(amplitude), abs=0.006)
    assert overshoot == 0
    assert settle == pytest.approx(1e6 * tau * math.log(abs(amplitude) / 1e-3), abs=0.011)


@pytest.mark.parametrize("amplitude", [10e-3, -10e-3])
def test_cm_step_ringing(amplitude):
    decay, omega = 1 / 2e-6, 2 * np.pi * 0.5e6
    record = cm_record(lambda x: amplitude * np.exp(-decay * x) * np.cos(omega * x))
    peak, overshoot, _ = measure.common_mode_step(*record)
    turn = (np.pi - math.atan(decay / omega)) / omega
    expected = -1000 * abs(amplitude) * math.exp(-decay * turn) * math.cos(omega * turn)
    assert peak == pytest.approx(1000 * abs(amplitude), abs=0.006)
    assert overshoot == pytest.approx(expected, abs=0.006)


@pytest.mark.parametrize("first, second", [(-8e-3, 5e-3), (5e-3, -8e-3)])
def test_cm_step_worst_in_either_order(first, second):
    def pulses(x):
        return (first * np.exp(-((x - 1e-6) / 0.2e-6) ** 2)
                + second * np.exp(-((x - 3e-6) / 0.2e-6) ** 2))
    peak, overshoot, settle = measure.common_mode_step(*cm_record(pulses))
    assert peak == pytest.approx(8, abs=0.006)
    assert overshoot == pytest.approx(5 if first == -8e-3 else 0, abs=0.006)
    assert 3 < settle < 4


def test_cm_step_unsettled_and_no_step():
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.common_mode_step(*cm_record(lambda x: 8e-3 * np.exp(-x / 20e-6)))
    t, _, vocm = cm_record(lambda x: 8e-3 * np.exp(-x / 1e-6))
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.common_mode_step(t, np.zeros_like(t), vocm)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("does_not_exist.txt", "missing"),
    ("empty.txt", "empty"),
    ("garbled.txt", "non-numeric"),
    ("short_row.txt", "1 fields, expected 2"),
])
def test_bad_wrdata(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / case, ("time", "vod"))


def test_wrong_column(tmp_path):
    write_wrdata(tmp_path / "thd.txt", "time", np.arange(3.0), {"vout": np.ones(3)})
    with pytest.raises(measure.MeasureError, match="no column vod"):
        measure.read_wrdata(tmp_path / "thd.txt", ("time", "vod"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

LOOPS = {"ti_p": (1000, 1e3, 1e6), "ti_n": (300, 3e3, 5e6), "cm": (50, 20e3, 2e6)}


def loop_deviation(x):
    """Ringing common mode after the current step: omega tau = 2."""
    return -30e-3 * np.exp(-x / 1e-6) * np.cos(2e6 * x)


# The first extremum past zero lies where tan(omega t) = -1 / (omega tau).
LOOP_OVERSHOOT_PCT = 100 * math.exp(-(math.pi - math.atan(0.5)) / 2) * 2 / math.sqrt(5)
LOOP_GRID = np.arange(0, 20e-6, 1e-9)
LOOP_SETTLE_US = 1e6 * LOOP_GRID[np.flatnonzero(np.abs(loop_deviation(LOOP_GRID)) > 1e-3)[-1]]


def write_run(directory, kind):
    """Valid input for one bench, returned with the names of its files."""
    if kind == "thd":
        t, vod = tone_record(True)
        write_wrdata(directory / "thd.txt", "time", t, {"vod": vod})
    elif kind == "startup":
        t, *signals = startup_record(0.05, -0.03)
        names = ("v(outp)", "v(outn)", "v(inp)", "v(inn)")
        write_wrdata(directory / "startup.txt", "time", t, dict(zip(names, signals)))
        (directory / "windows.txt").write_text(WINDOWS)
    else:
        voltages, currents = {}, {}
        for side in ("p", "n"):
            vx, vy, ix, iy = injections(two_pole(*LOOPS["ti_" + side])[0])
            voltages.update({"vx" + side: vx, "vy" + side: vy})
            currents.update({"ix" + side: ix, "iy" + side: iy})
        write_wrdata(directory / "ti_v.txt", "frequency", FREQ, voltages)
        write_wrdata(directory / "ti_i.txt", "frequency", FREQ, currents)
        write_loop(directory, "cm", two_pole(*LOOPS["cm"])[0])
        t, stimulus, xp = step_record(0.6)
        write_wrdata(directory / "ssf.txt", "time", t, {"input": stimulus, "xp": xp})
        t, stimulus, vocm = cm_record(lambda x: -8e-3 * np.exp(-x / 1e-6))
        write_wrdata(directory / "cm_step.txt", "time", t, {"input": stimulus, "vocm": vocm})
        t, stimulus, vocm = cm_record(loop_deviation, size=200e-9)
        write_wrdata(directory / "cm_loop.txt", "time", t, {"input": stimulus, "vocm": vocm})
    return sorted(path.name for path in directory.iterdir())


def run_cli(directory, kind):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT), kind], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines()]
    return [(name, float(value)) for name, value in pairs]


def test_cli_figures(tmp_path):
    loops = []
    for loop, kind in (("ti_p", "ti"), ("ti_n", "ti"), ("cm", "cm")):
        _, margin, fu = two_pole(*LOOPS[loop])
        loops += [(f"pm_{kind}_deg", margin), (f"fu_{kind}_khz", fu / 1e3)]
    expected = {
        "thd": [("thd_db", -59.03), ("vout_mvpp", 400)],
        "startup": [("gain_db", 40), ("vocm_v", 0.61), ("vocm_step_mv", 50)],
        "stability": loops + [("ssf_overshoot_pct", 100 * math.exp(-math.pi * 0.6 / 0.8)),
                              ("cm_step_peak_mv", 8), ("cm_step_overshoot_mv", 0),
                              ("cm_step_settle_us", math.log(8)),
                              ("cm_loop_peak_mv", 30), ("cm_loop_overshoot_pct", LOOP_OVERSHOOT_PCT),
                              ("cm_loop_settle_us", LOOP_SETTLE_US)],
    }
    for kind, pairs in expected.items():
        directory = tmp_path / kind
        directory.mkdir()
        write_run(directory, kind)
        result = run_cli(directory, kind)
        assert result.returncode == 0, result.stderr
        printed = figures(result.stdout)
        assert [name for name, _ in printed] == [name for name, _ in pairs]
        for (_, value), (_, want) in zip(printed, pairs):
            assert value == pytest.approx(want, rel=0.01)


@pytest.mark.parametrize("kind", ["thd", "startup", "stability"])
def test_cli_fails_on_bad_input(tmp_path, kind):
    names = write_run(tmp_path, kind)
    for name in names:
        saved = (tmp_path / name).read_bytes()
        for case in ("missing", "garbled.txt", "windows_garbled.txt"):
            if case == "missing":
                (tmp_path / name).unlink()
            else:
                shutil.copy(CASES / case, tmp_path / name)
            result = run_cli(tmp_path, kind)
            assert result.returncode != 0, (name, case)
            assert result.stdout == "" and "measure.py:" in result.stderr
            (tmp_path / name).write_bytes(saved)


def test_cli_usage_and_unset_directory():
    assert run_cli(ROOT, "noise").returncode == 2
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "thd"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
