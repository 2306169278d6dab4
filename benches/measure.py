# ============================================================================
# measure.py                Figures from MAIRA bench waveforms
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

TONE_HZ = 10e3
THD_PERIODS = 5
HARMONICS = range(2, 10)
SAMPLES_PER_PERIOD = 1000
CM_BAND_V = 1e-3
WAKE_GAIN_DB = 1.0
WAKE_CM_V = 30e-3


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under one name and is returned complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")

    columns = {header[0]: data[:, 0]}
    k = 1
    while k < len(header):
        if k + 1 < len(header) and header[k + 1] == header[k]:
            columns[header[k]] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            columns[header[k]] = data[:, k]
            k += 1
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return [columns[name] for name in names]


def read_windows(path):
    """Named time windows, one "name start stop" line each, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    windows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            name, start, stop = fields[0], float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: expected name, start and stop") from None
        if len(fields) != 3 or not start < stop:
            raise MeasureError(f"{path}:{number}: expected name, start and stop")
        windows[name] = (start, stop)
    return windows


# ----------------------------------------------------------------------------
# Tones and windows
# ----------------------------------------------------------------------------

def uniform_step(t):
    step = np.diff(t)
    if len(t) < 2 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("time is not uniformly sampled")
    return step.mean()


def whole_periods(t, freq):
    """Samples and periods of a uniform record that holds whole periods.

    linearize can end the record on the sample that closes the last period,
    so that sample is dropped when the rest holds whole periods.
    """
    step = uniform_step(t)
    for count in (len(t), len(t) - 1):
        periods = count * step * freq
        if round(periods) >= 1 and abs(periods - round(periods)) < 0.1 * step * freq:
            return count, round(periods)
    raise MeasureError(f"record of {len(t) * step:.4g} s holds no whole number of periods")


def fourier(t, v, freq):
    return np.mean(v * np.exp(-2j * np.pi * freq * t))


def thd(t, vod, freq=TONE_HZ):
    """THD in dB over harmonics 2 to 9, and the fundamental in mVpp."""
    count, periods = whole_periods(t, freq)
    if periods != THD_PERIODS:
        raise MeasureError(f"record holds {periods} periods, expected {THD_PERIODS}")
    t, vod = t[:count], vod[:count]

    fundamental = abs(fourier(t, vod, freq))
    if fundamental == 0:
        raise MeasureError("no fundamental")
    power = sum(abs(fourier(t, vod, k * freq)) ** 2 for k in HARMONICS)
    return 10 * math.log10(power / fundamental ** 2), 4000 * fundamental


def segment(t, v, start, stop):
    """Samples from start to stop, with values interpolated at both ends."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s outside the record")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return grid, np.interp(grid, t, v)


def average(t, v, start, stop):
    grid, values = segment(t, v, start, stop)
    return np.trapezoid(values, grid) / (stop - start)


def tone(t, v, start, stop, freq):
    """Fourier coefficient over whole periods, resampled uniformly."""
    periods = (stop - start) * freq
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s holds no whole number of periods")
    segment(t, v, start, stop)
    grid = start + np.arange(round(periods) * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * freq)
    return fourier(grid, np.interp(grid, t, v), freq)


def startup(t, outp, outn, inp, inn, windows, freq=TONE_HZ):
    """Tone gain in dB, output common mode and its control-step excursion.

    The record keeps the simulator's own time steps, so that the sharp
    common-mode excursion after the step is not smoothed away.
    """
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    vocm = (outp + outn) / 2

    output = abs(tone(t, outp - outn, *windows["tone"], freq))
    source = abs(tone(t, inp - inn, *windows["tone"], freq))
    if output == 0 or source == 0:
        raise MeasureError("no tone in the window")
    gain_db = 20 * math.log10(output / source)

    before = average(t, vocm, *windows["settled"])
    _, after = segment(t, vocm, *windows["step"])
    excursion = max(after.max() - before, before - after.min())
    return gain_db, average(t, vocm, *windows["tone"]), 1000 * excursion


# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------

def loop_gain(tv, ti):
    """Middlebrook double injection, Tv = -vy/vx and Ti = -iy/ix.

    x is the forward side of the break and y the return side, and both
    currents are taken in the direction of the loop.
    """
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency in Hz."""
    if not np.all(np.isfinite(gain)) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("loop gain not finite or frequency not ascending")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise MeasureError("no unity-gain crossing")

    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude[k - 1 : k + 1])
    fraction = level[0] / (level[0] - level[1])
    log_freq = np.log(freq[k - 1 : k + 1])
    crossing = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + phase_at, crossing


def loop_margin(voltage_path, current_path, side=""):
    freq, vx, vy = read_wrdata(voltage_path, ("frequency", "vx" + side, "vy" + side))
    freq_i, ix, iy = read_wrdata(current_path, ("frequency", "ix" + side, "iy" + side))
    if not np.array_equal(freq, freq_i):
        raise MeasureError(f"{voltage_path} and {current_path}: frequencies differ")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_gain(-vy / vx, -iy / ix)
    try:
        return phase_margin(freq, gain)
    except MeasureError as error:
        raise MeasureError(f"{voltage_path}: {error}") from None


def overshoot(t, stimulus, response):
    """Overshoot of a step response that settles by the end, in percent.

    It is rounded to 0.01 %, because the last samples of a settled response
    still wander by a few ppm of the step.
    """
    change = stimulus - stimulus[0]
    moved = np.flatnonzero(np.abs(change) > np.abs(change[-1]) / 2)
    if change[-1] == 0 or moved[0] == 0:
        raise MeasureError("no step in the stimulus")
    k = moved[0]
    initial = response[k - 1]

    tail = response[t >= t[-1] - (t[-1] - t[k]) / 10]
    final = response[-1]
    swing = final - initial
    if swing == 0 or np.ptp(tail) > 0.01 * abs(swing):
        raise MeasureError("step response not settled")
    peak = np.max((response[k:] - initial) / swing)
    return round(100 * max(peak - 1, 0), 2)


def common_mode_step(t, stimulus, vocm, band=CM_BAND_V):
    """Peak and overshoot in mV and settling time in us of a closed-loop step.

    The peak is the largest distance from the final value after the step,
    the overshoot the largest distance past the final value on the other
    side, after the peak. Settling ends where the response last leaves the
    band around the final value. The figures are rounded to 0.01 mV and
    0.01 us, because a settled output still wanders by a few microvolts.
    """
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not ascend")
    change = stimulus - stimulus[0]
    if change[-1] == 0:
        raise MeasureError("no step in the stimulus")
    moved = np.flatnonzero(np.abs(change) > np.abs(change[-1]) / 2)
    k = moved[0]
    if k == 0:
        raise MeasureError("no step in the stimulus")

    tail = vocm[t >= t[-1] - (t[-1] - t[k]) / 10]
    final = tail.mean()
    if np.ptp(tail) > band / 10:
        raise MeasureError("common-mode step not settled")
    deviation = vocm[k:] - final
    worst = np.argmax(np.abs(deviation))
    peak = deviation[worst]
    overshoot = max((-np.sign(peak) * deviation[worst:]).max(), 0.0)

    outside = np.flatnonzero(np.abs(deviation) > band)
    settle = t[k + outside[-1] + 1] - t[k] if outside.size else 0.0
    return round(1000 * abs(peak), 2), round(1000 * overshoot, 2), round(1e6 * settle, 2)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def measure_thd(run):
    t, vod = read_wrdata(run / "thd.txt", ("time", "vod"))
    thd_db, vout_mvpp = thd(t, vod)
    return [("thd_db", thd_db), ("vout_mvpp", vout_mvpp)]


def measure_startup(run):
    names = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)")
    columns = read_wrdata(run / "startup.txt", names)
    windows = read_windows(run / "windows.txt")
    missing = {"settled", "step", "tone"} - windows.keys()
    if missing:
        raise MeasureError(f"windows.txt: no window {', '.join(sorted(missing))}")
    gain_db, vocm_v, vocm_step_mv = startup(*columns, windows)
    return [("gain_db", gain_db), ("vocm_v", vocm_v), ("vocm_step_mv", vocm_step_mv)]


def measure_stability(run):
    figures = []
    for side in ("p", "n"):
        pm, fu = loop_margin(run / "ti_v.txt", run / "ti_i.txt", side)
        figures += [("pm_ti_deg", pm), ("fu_ti_khz", fu / 1e3)]
    pm, fu = loop_margin(run / "cm_v.txt", run / "cm_i.txt")
    figures += [("pm_cm_deg", pm), ("fu_cm_khz", fu / 1e3)]
    t, stimulus, xp = read_wrdata(run / "ssf.txt", ("time", "input", "xp"))
    figures.append(("ssf_overshoot_pct", overshoot(t, stimulus, xp)))
    t, stimulus, vocm = read_wrdata(run / "cm_step.txt", ("time", "input", "vocm"))
    peak, over, settle = common_mode_step(t, stimulus, vocm)
    figures += [("cm_step_peak_mv", peak), ("cm_step_overshoot_mv", over),
                ("cm_step_settle_us", settle)]
    t, stimulus, vocm = read_wrdata(run / "cm_loop.txt", ("time", "input", "vocm"))
    peak, over, settle = common_mode_step(t, stimulus, vocm)
    if peak == 0:
        raise MeasureError("cm_loop: the current step did not move the output common mode")
    figures += [("cm_loop_peak_mv", peak), ("cm_loop_overshoot_pct", round(100 * over / peak, 2)),
                ("cm_loop_settle_us", settle)]
    return figures


def measure_supplystep(run):
    names = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "idd")
    t, outp, outn, inp, inn, idd = read_wrdata(run / "supplystep.txt", names)
    windows = read_windows(run / "windows.txt")
    figures = []
    for level in ("high", "low"):
        if level not in windows:
            raise MeasureError(f"windows.txt: no window {level}")
        output = abs(tone(t, outp - outn, *windows[level], TONE_HZ))
        source = abs(tone(t, inp - inn, *windows[level], TONE_HZ))
        if output == 0 or source == 0:
            raise MeasureError("no tone in the window")
        figures.append(("step_gain_db", 20 * math.log10(output / source)))
        figures.append(("step_idd_ua", 1e6 * average(t, idd, *windows[level])))
    return figures


def tone_gain_db(t, outp, outn, inp, inn, window):
    output = abs(tone(t, outp - outn, *window, TONE_HZ))
    source = abs(tone(t, inp - inn, *window, TONE_HZ))
    if output == 0 or source == 0:
        raise MeasureError("no tone in the window")
    return 20 * math.log10(output / source)


def mixed(t, outp, outn, refp, refn, inp, inn, pin_current, ref_current, windows):
    """Gain of the amplifier under its logic and of the one without the DAC,
    in pin mode after reset, at code 15, and in pin mode again.

    Each pin-mode figure is the distance from the reference amplifier: the
    gain in dB and the vctrl pin current in percent of the reference's.
    """
    missing = {"pin", "code", "return"} - windows.keys()
    if missing:
        raise MeasureError(f"windows.txt: no window {', '.join(sorted(missing))}")
    figures = []
    for name in ("pin", "return"):
        window = windows[name]
        gain = tone_gain_db(t, outp, outn, inp, inn, window)
        reference = tone_gain_db(t, refp, refn, inp, inn, window)
        current = average(t, pin_current, *window)
        wanted = average(t, ref_current, *window)
        if wanted == 0:
            raise MeasureError("no current into the reference's vctrl pin")
        figures += [(f"{name}_gain_db", gain), (f"{name}_gain_error_db", abs(gain - reference)),
                    (f"{name}_current_error_pct", 100 * abs(current / wanted - 1))]
    figures.append(("code15_gain_db", tone_gain_db(t, outp, outn, inp, inn, windows["code"])))
    return figures


def wake(t, outp, outn, inp, inn, windows, freq=TONE_HZ, step=5e-6,
         gain_band_db=WAKE_GAIN_DB, cm_band_v=WAKE_CM_V):
    """Times from the fall of pd until the gain of each period and the output
    common mode stay within their bands around the final values.

    The gain and common mode are taken over one period of the tone, ending
    at each step; a settled output therefore reads one period.
    """
    missing = {"wake", "final"} - windows.keys()
    if missing:
        raise MeasureError(f"windows.txt: no window {', '.join(sorted(missing))}")
    start, stop = windows["wake"]
    period = 1 / freq
    vod, vid, vocm = outp - outn, inp - inn, (outp + outn) / 2

    final_gain = tone_gain_db(t, outp, outn, inp, inn, windows["final"])
    final_cm = average(t, vocm, *windows["final"])

    ends = np.arange(start + period, stop + step / 2, step)
    gains, levels = [], []
    for end in ends:
        output = abs(tone(t, vod, end - period, end, freq))
        source = abs(tone(t, vid, end - period, end, freq))
        if source == 0:
            raise MeasureError("no tone at the input")
        gains.append(20 * math.log10(output / source) if output > 0 else -math.inf)
        levels.append(average(t, vocm, end - period, end))
    gains, levels = np.array(gains), np.array(levels)

    def settled(outside):
        if outside[-1]:
            raise MeasureError("not settled at the end of the record")
        late = np.flatnonzero(outside)
        end = ends[late[-1] + 1] if late.size else ends[0]
        return 1e6 * (end - start)

    return ([("wake_gain_us", settled(np.abs(gains - final_gain) > gain_band_db)),
             ("wake_cm_us", settled(np.abs(levels - final_cm) > cm_band_v)),
             ("final_gain_db", final_gain), ("final_cm_v", final_cm)],
            (ends - start, gains - final_gain, levels - final_cm))


def measure_wake(run):
    names = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)")
    columns = read_wrdata(run / "wake.txt", names)
    figures, _ = wake(*columns, read_windows(run / "windows.txt"))
    return figures


def measure_mixed(run):
    names = ("time", "v(outp)", "v(outn)", "v(refp)", "v(refn)", "v(inp)", "v(inn)",
             "pin_current", "ref_current")
    columns = read_wrdata(run / "mixed.txt", names)
    return mixed(*columns, read_windows(run / "windows.txt"))


MEASUREMENTS = {
    "mixed":      measure_mixed,
    "thd":        measure_thd,
    "startup":    measure_startup,
    "stability":  measure_stability,
    "supplystep": measure_supplystep,
    "wake":       measure_wake,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MEASUREMENTS:
        print(f"usage: measure.py {'|'.join(MEASUREMENTS)}", file=sys.stderr)
        return 2
    if "SIGNOFF_DIR" not in os.environ:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = MEASUREMENTS[argv[1]](Path(os.environ["SIGNOFF_DIR"]))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
