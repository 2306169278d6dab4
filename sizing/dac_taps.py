# ============================================================================
# dac_taps.py               tap positions of the maira_dac string
# ============================================================================

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import fit  # noqa: E402

GENERATOR = "sizing/dac_taps.py"
CONFIG = ROOT / "signoff" / "maira.toml"
SPICE = ROOT / "spice" / "maira_dac.spice"
TABLE = ROOT / "sizing" / "dac_taps.txt"

UNITS = 192
CODES = 16
STEP_DB = 3.0
TOP_DB = 40.5
VDD = 1.2
CONTROLS = [round(0.30 + 0.0125 * k, 4) for k in range(33)]

BEGIN = "* ---- string: written by sizing/dac_taps.py ----"
END = "* ---- end of string ----"
UNIT = "rhigh w=0.5u l=4u"


class TapError(Exception):
    pass


# ----------------------------------------------------------------------------
# signoff runs at tt
# ----------------------------------------------------------------------------

def figures_by_point(text, bench):
    """Figures of each run that signoff sim prints, keyed by its point.

    A line reads 'BENCH CORNER [k=v ...]: name=value, name=value'.
    """
    points = {}
    pattern = re.compile(rf"^{re.escape(bench)} (\S+)((?: \S+=\S+)*): (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise TapError(f"{bench}: unreadable figure '{item}'") from None
        points[match.group(2).strip()] = values
    if not points:
        raise TapError(f"{bench}: no figures in the output of signoff sim")
    return points


def signoff_sim(config, bench, out, *extra):
    run = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt",
                          "--samples", "0", "--out", str(out), *extra],
                         cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out.parent / f"{bench}.log").write_text(run.stdout)
    # missed rows at points outside their own exit 1, which is expected here
    if run.returncode > 1:
        raise TapError(f"signoff sim {bench} exited {run.returncode}, see {out.parent / bench}.log")
    return run.stdout


# ----------------------------------------------------------------------------
# Tap positions
# ----------------------------------------------------------------------------

def gain_law(points, ctrl, vc):
    """vc and gain at 10 kHz in pin mode, rising in both. The ac bench's
    points are keyed by ctrl, and the tc bench's sweep of the same network
    gives vc at each ctrl."""
    rows = []
    for key, values in points.items():
        match = re.fullmatch(r"ctrl=(\S+)", key)
        if not match or "gain_db" not in values:
            raise TapError(f"gain law: point '{key}' has no ctrl or no gain")
        rows.append((float(np.interp(float(match.group(1)), ctrl, vc)), values["gain_db"]))
    if len(rows) < 5:
        raise TapError("gain law: fewer than five points")
    vc_points, gain = np.array(sorted(rows)).T
    if np.any(np.diff(vc_points) <= 0) or np.any(np.diff(gain) <= 0):
        raise TapError("gain law: gain does not rise with vc")
    return vc_points, gain


def targets(top_db=TOP_DB, step_db=STEP_DB, codes=CODES):
    return top_db - step_db * np.arange(codes)[::-1]


def loaded_tap(k, units, r_unit, r_tap, load_r, load_v, vdd):
    """vc with tap k of the string switched onto the network's load."""
    fraction = k / units
    source = r_unit * units * fraction * (1 - fraction) + r_tap
    return (fraction * vdd * load_r + load_v * source) / (load_r + source)


def choose_taps(vc, gain, goals, units, r_unit, r_tap, load_r, load_v, vdd):
    """The tap nearest to each goal's vc, as units above the string's bottom."""
    if goals[0] < gain[0] or goals[-1] > gain[-1]:
        raise TapError(f"gain law spans {gain[0]:.2f} to {gain[-1]:.2f} dB, "
                       f"goals {goals[0]:.2f} to {goals[-1]:.2f} dB")
    wanted = np.interp(goals, gain, vc)
    levels = np.array([loaded_tap(k, units, r_unit, r_tap, load_r, load_v, vdd)
                       for k in range(1, units)])
    taps = [1 + int(np.argmin(abs(levels - level))) for level in wanted]
    if any(high <= low for low, high in zip(taps, taps[1:])):
        raise TapError(f"two codes share a tap: {taps}")
    return taps, wanted


def string_lines(taps, units=UNITS):
    names = {k: f"t{code}" for code, k in enumerate(taps)}

    def node(k):
        return names.get(k, f"u{k}")

    return [f"{'xu%d' % k:<6}{node(k):<6}{node(k + 1):<6}vss  {UNIT}" for k in range(units)]


def rewrite(text, lines):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TapError(f"{SPICE.name}: string markers missing or out of order")
    head, rest = text.split(BEGIN + "\n", 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "dac-taps"))
    parser.add_argument("--top-db", type=float, default=TOP_DB)
    parser.add_argument("--jobs", default="3")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # the planted faults are left out, so that nothing but the benches runs
    config = out / "maira.toml"
    kept, fault = [], False
    for line in CONFIG.read_text().splitlines():
        if line.startswith("["):
            fault = line.strip() == "[[fault]]"
        if not fault:
            kept.append(line)
    config.write_text("\n".join(kept) + "\n")

    try:
        signoff_sim(config, "tc", out / "tc")
        sweeps = sorted((out / "tc").glob("spec/tc/*/tc_alpha.dat"))
        if len(sweeps) != 1:
            raise TapError(f"tc: expected one tc_alpha.dat, found {len(sweeps)}")
        sweep = fit.read_sweep(sweeps[0])
        ctrl = fit.read_wrdata(sweeps[0], ["ctrl_sweep"])[0]
        network = fit.fit_network(sweep["v(vctrl)"], sweep["v(vc)"], sweep["v(vgc)"],
                                  sweep["v(vsteer)"], sweep["ctrl_current"], VDD)

        law = figures_by_point(signoff_sim(config, "ac", out / "ac", "-j", args.jobs,
                                           "--at", "ctrl=" + ",".join(map(str, CONTROLS))), "ac")
        vc, gain = gain_law(law, ctrl, sweep["v(vc)"])

        block = figures_by_point(signoff_sim(config, "dac", out / "dac"), "dac")
        if len(block) != 1:
            raise TapError("dac: expected one run")
        (values,) = block.values()
        r_unit = VDD / (values["string_ua"] * 1e-6) / UNITS
        r_tap = values["tap_kohm"] * 1e3

        goals = targets(args.top_db)
        taps, wanted = choose_taps(vc, gain, goals, UNITS, r_unit, r_tap, network["rctrl"],
                                   network["ctrl_level"] * VDD, VDD)
    except (TapError, fit.FitError, fit.MeasureError) as error:
        print(f"dac_taps: {error}", file=sys.stderr)
        return 1

    SPICE.write_text(rewrite(SPICE.read_text(), string_lines(taps)))
    with open(TABLE, "w") as table:
        table.write(f"# Generated by {GENERATOR} from signoff sim runs at tt, 1.2 V, 27 C;"
                    " do not edit\n")
        table.write(f"# {UNITS} units of {r_unit / 1e3:.2f} kohm, tap gate {r_tap / 1e3:.2f} kohm, "
                    f"network load {network['rctrl'] / 1e6:.3f} Mohm to "
                    f"{network['ctrl_level']:.4f} vdd\n")
        table.write(f"{'code':<6}{'units':<7}{'fraction':<10}{'vc_v':<9}{'goal_db':<9}{'law_db':<9}\n")
        for code, (k, level, goal) in enumerate(zip(taps, wanted, goals)):
            reached = loaded_tap(k, UNITS, r_unit, r_tap, network["rctrl"],
                                 network["ctrl_level"] * VDD, VDD)
            table.write(f"{code:<6}{k:<7}{k / UNITS:<10.4f}{reached:<9.4f}{goal:<9.2f}"
                        f"{float(np.interp(reached, vc, gain)):<9.2f}\n")
    print(TABLE.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
