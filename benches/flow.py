# ============================================================================
# flow.py                maira_ctrl hardening run and its figures
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
DESIGN = "ihp-sg13g2/maira_ctrl/base"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def report(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise FlowError(f"no report {path}")


def worst_slack(text, kind):
    """Worst of the 'worst slack max|min' lines of report_worst_slack, in ns."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    values = []
    for word in found:
        try:
            values.append(float(word))
        except ValueError:
            raise FlowError(f"slack {kind} reads {word!r}")
    if not values or not all(math.isfinite(value) for value in values):
        raise FlowError(f"no finite slack {kind} in the report")
    return min(values)


def leakage_nw(text):
    """Total leakage of report_power, which prints watts, in nW."""
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    found = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%\s*$",
                       text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} total rows in the power report, not one")
    leakage = float(found[0][2])
    if leakage <= 0:
        raise FlowError(f"leakage reads {leakage} W")
    return leakage * 1e9


def metric(text, key):
    """An integer count from one of the flow's stage metrics files."""
    try:
        value = json.loads(text)[key]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"no {key} in the metrics")
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} reads {value!r}")
    return value


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def make(work, *targets, log=None):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={os.environ.get('NUM_CORES', '2')}",
               *targets]
    result = subprocess.run(command, capture_output=True, text=True)
    if log:
        log.write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.stderr.write((result.stdout + result.stderr)[-3000:])
        raise FlowError(f"make {' '.join(targets) or 'all'} exited {result.returncode}")
    return result.stdout


def liberty(work, corner):
    """The Liberty files that the flow itself reads at a corner."""
    name = f"{corner.upper()}_LIB_FILES"
    text = make(work, "-s", f"print-{name}")
    found = re.findall(rf"^{name}: (.+)$", text, re.M)
    if not found or not found[0].split():
        raise FlowError(f"the flow gives no {name}")
    return found[0]


def timing(work, corner):
    """report_worst_slack and report_power on the final database, one corner."""
    results = work / "results" / DESIGN
    env = dict(os.environ,
               STA_LIBERTY=liberty(work, corner),
               STA_ODB=str(results / "6_final.odb"),
               STA_SPEF=str(results / "6_final.spef"),
               STA_SDC=str(SDC))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)],
                            capture_output=True, text=True, env=env, cwd=work)
    report = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(report)
    if result.returncode:
        sys.stderr.write(report[-3000:])
        raise FlowError(f"openroad at the {corner} corner exited {result.returncode}")
    return report


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Each run starts from the RTL, because the flow's make does not see a
    # changed config.mk.
    make(work, "clean_all", log=work / "clean.log")
    make(work, log=work / "flow.log")

    slow = timing(work, "slow")
    fast = timing(work, "fast")
    route = report(work / "logs" / DESIGN / "5_2_route.json")

    # Leakage is not taken from the flow's own report, because with both
    # corners in one session its fast figure mixes in the slow Liberty.
    figures = {
        "setup_slack_ns":     worst_slack(slow, "max"),
        "hold_slack_ns":      worst_slack(fast, "min"),
        "drc_violations":     metric(route, "detailedroute__route__drc_errors"),
        "antenna_violations": metric(route, "detailedroute__antenna__violating__nets"),
        "leakage_nw":         leakage_nw(fast),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
