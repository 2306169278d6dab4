#!/usr/bin/env python3
# ============================================================================
# thd_input.py          distortion against input level and input range
# ============================================================================
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "thd-input"
RECORD = ROOT / "doc" / "runs" / "thd_input.txt"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot_low"]
# Levels at each control point, from well inside the range to past its end
LEVELS_MVPP = {0.25: [40, 60, 80, 100, 120, 140, 160, 200],
               0.5:  [5, 10, 14, 20, 30, 40, 60],
               0.75: [2, 3, 5, 7, 10, 14, 20]}
LIMIT_DB = -40.0
CORES = "6"


def configuration():
    """signoff/maira.toml without its planted faults."""
    chunks = re.split(r"(?m)^(?=\[)", (ROOT / "signoff" / "maira.toml").read_text())
    kept = [chunk for chunk in chunks if not chunk.startswith("[[fault]]")]
    path = OUT / "maira.toml"
    path.write_text("".join(kept).rstrip("\n") + "\n")
    return path


def run(config, ctrl):
    levels = ",".join(f"{level / 1000:g}" for level in LEVELS_MVPP[ctrl])
    out = OUT / f"ctrl_{ctrl:g}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "thdin", "-j", CORES,
               "--at", f"ctrl={ctrl:g}", "--at", f"vin_pp={levels}", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (OUT / f"ctrl_{ctrl:g}.log").write_text(result.stdout)
    # Row input_range is judged at ctrl 0.25 and 120 mVpp only, so larger
    # levels miss and signoff exits 1; a status above 1 means that it could
    # not run.
    if result.returncode > 1:
        raise SystemExit(f"thd_input: signoff sim at ctrl {ctrl:g} exited {result.returncode}, "
                         f"see {out}.log")
    return result.stdout


def points(text):
    """THD and output level of each (corner, ctrl, level) that the run printed."""
    found = {}
    pattern = re.compile(r"^thdin (\S+) ctrl=(\S+) vin_pp=(\S+): (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        items = match.group(4).split(", ")
        # a run without figures is listed as such later
        if not all("=" in item for item in items):
            continue
        try:
            values = dict(item.split("=", 1) for item in items)
            key = (match.group(1), float(match.group(2)), round(1000 * float(match.group(3)), 3))
            found[key] = (float(values["thd_db"]), float(values["vout_mvpp"]))
        except (KeyError, ValueError):
            raise SystemExit(f"thd_input: unreadable line: {line}") from None
    return found


def input_range(levels, thd):
    """Largest input below the first crossing of LIMIT_DB, interpolated in
    dB against the logarithm of the level; None if the first level fails."""
    if thd[0] > LIMIT_DB:
        return None
    for k in range(1, len(levels)):
        if thd[k] > LIMIT_DB:
            share = (LIMIT_DB - thd[k - 1]) / (thd[k] - thd[k - 1])
            return float(np.exp(np.log(levels[k - 1]) + share * np.log(levels[k] / levels[k - 1])))
    return float(levels[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true",
                        help="read the logs of the last run in build/thd-input instead of running")
    reuse = parser.parse_args().reuse
    OUT.mkdir(parents=True, exist_ok=True)
    found = {}
    if reuse:
        for ctrl in LEVELS_MVPP:
            log = OUT / f"ctrl_{ctrl:g}.log"
            if not log.is_file():
                raise SystemExit(f"thd_input: {log} is missing")
            found.update(points(log.read_text()))
    else:
        config = configuration()
        for ctrl in LEVELS_MVPP:
            found.update(points(run(config, ctrl)))
    lines = ["# Made by make thd-input (tools/thd_input.py): thdin bench, 10 kHz, pin mode",
             f"# runs in {OUT.relative_to(ROOT)}/ctrl_CTRL/spec/thdin",
             f"{'corner':<11}{'ctrl':>6}{'vin_mvpp':>10}{'vout_mvpp':>11}{'thd_db':>10}"]
    ranges, missing = [], 0
    for corner in CORNERS:
        for ctrl, grid in sorted(LEVELS_MVPP.items()):
            levels, thd = [], []
            for level in grid:
                if (corner, ctrl, level) not in found:
                    lines.append(f"{corner:<11}{ctrl:>6g}{level:>10g}  no figures")
                    missing += 1
                    continue
                distortion, swing = found[(corner, ctrl, level)]
                lines.append(f"{corner:<11}{ctrl:>6g}{level:>10g}{swing:>11.4g}{distortion:>10.2f}")
                levels.append(level)
                thd.append(distortion)
            ranges.append((corner, ctrl, input_range(levels, thd) if len(levels) == len(grid) else None))
    lines.append(f"# input range: largest differential input with THD at most {LIMIT_DB:g} dB,")
    lines.append("# interpolated in dB against the logarithm of the level")
    lines.append("# '>' marks a range that reaches past the highest level run")
    lines.append(f"{'corner':<11}{'ctrl':>6}{'range_mvpp':>12}")
    for corner, ctrl, level in ranges:
        top = LEVELS_MVPP[ctrl][-1]
        shown = "none" if level is None else (f">{top:g}" if level >= top else f"{level:.1f}")
        lines.append(f"{corner:<11}{ctrl:>6g}{shown:>12}")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text(), end="")
    if missing:
        print(f"thd_input: {missing} points without figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
