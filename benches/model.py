# ============================================================================
# model.py              MAIRA model fit and comparison with transistors
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import fit  # noqa: E402

OSDI = ROOT / "build" / "model" / "maira.osdi"
COMPARED = [0.25, 0.375, 0.5, 0.625, 0.75]
CURVE = [round(0.2 + 0.025 * k, 3) for k in range(25)]
SUPPLIES = [1.08, 1.2, 1.32]
TONE_HZ = 10e3


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def localise(deck, header, netlist, cells):
    """A project deck with signoff's models and cells in place of its own."""
    lines = deck.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        word = line.split()[:2]
        if word and word[0].lower() == ".lib":
            continue
        if len(word) == 2 and word[0].lower() == ".include" and word[1].startswith("../spice/"):
            name = Path(word[1]).stem
            if name in cells:
                continue
            line = f".include {ROOT / 'spice' / Path(word[1]).name}"
        if line.strip().lower() == ".end":
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def finish(deck, **params):
    """Parameters after the deck's own, so that they win, then .end."""
    deck = deck.rstrip("\n")
    if deck.lower().endswith(".end"):
        deck = deck[:-4].rstrip("\n")
    assigned = " ".join(f"{name}={value}" for name, value in params.items())
    return f"{deck}\n.param {assigned}\n.end\n"


def simulate(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"{folder / name}.sp: ngspice exit {run.returncode}")
    # ngspice only warns about a model parameter that the compiled model
    # lacks, which a stale build/model/maira.osdi would give
    for line in run.stdout.splitlines():
        if line.lstrip().lower().startswith("error") or "unrecognized parameter" in line:
            raise BenchError(f"{folder / name}.log: {line.strip()}")
    return run.stdout


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parts(folder, header, netlist, vdd):
    text = Path(netlist).read_text()
    core = fit.subcircuit(text, "maira_tc")
    ti = fit.subcircuit(text, "maira_ti")
    deck = (ROOT / "benches" / "model" / "parts.sp").read_text()
    deck = (deck.replace("@HEADER@", header).replace("@NETLIST@", netlist)
            .replace("@R@", fit.live_device(core, "rppd"))
            .replace("@RF@", fit.device(ti, fit.RESISTORS, ("out", "fb")))
            .replace("@CF@", fit.device(ti, fit.CAPACITORS, ("out", "fb"))))
    log = simulate(folder, "parts", finish(deck, vdd=vdd))
    values = fit.figures(log, ["r_ohm", "rf_ohm", "cf_farad", "zt_ohm", "pole_hz"])
    print(f"* Cf {values['cf_farad']:.4g} F, Rf Cf pole {1 / (2 * math.pi * values['rf_ohm'] * values['cf_farad']):.4g} Hz")
    return {
        "r": values["r_ohm"],
        "rf": values["rf_ohm"],
        "pole_hz": values["pole_hz"],
        "ti_gain": fit.ti_gain(values["zt_ohm"], values["rf_ohm"], values["pole_hz"], TONE_HZ),
    }


def steering(folder, header, netlist, cells, vdd, r):
    deck = localise((ROOT / "benches" / "tc.sp").read_text(), header, netlist, cells)
    simulate(folder, "tc", finish(deck, vdd=vdd))
    sweep = fit.read_sweep(folder / "tc_alpha.dat")
    x = sweep["v(vgc)"] - sweep["v(vsteer)"]
    law = fit.fit_steering(x, sweep["gm"] * r / 2)
    share = fit.steering_share(x, 1.0, law["nut"], law["ic0"], law["x0"])
    law.update(fit.fit_conductance(share, sweep["gout"]))
    network = fit.fit_network(sweep["v(vctrl)"], sweep["v(vgc)"], sweep["v(vsteer)"],
                              sweep["ctrl_current"], vdd)
    return law, network


def transistor_gain(folder, header, netlist, cells, vdd, ctrl):
    deck = localise((ROOT / "benches" / "ac.sp").read_text(), header, netlist, cells)
    log = simulate(folder, f"ac_{ctrl}", finish(deck, vdd=vdd, ctrl=ctrl))
    return fit.figures(log, ["gain_db"])["gain_db"]


def model_gain(folder, card, vdd, ctrl):
    deck = (ROOT / "benches" / "model" / "vga.sp").read_text()
    deck = deck.replace("@PARAMETERS@", card).replace("@OSDI@", str(OSDI))
    log = simulate(folder, f"model_{ctrl}", finish(deck, vdd=vdd, ctrl=ctrl))
    values = fit.figures(log, ["gain_db", "bw_khz"])
    return values["gain_db"], values["bw_khz"]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment: {error}", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model: {OSDI} missing, run make model", file=sys.stderr)
        return 1
    cells = fit.cell_names(Path(netlist).read_text())

    try:
        values = parts(folder, header, netlist, vdd)
        law, network = steering(folder, header, netlist, cells, vdd, values["r"])
        fitted = {name: law[name] for name in ("alpha_max", "nut", "ic0", "x0", "g_mid", "g_on")}
        parameters = {**network, **fitted, **values}
        card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())

        rows = []
        for ctrl in COMPARED:
            transistors = transistor_gain(folder, header, netlist, cells, vdd, ctrl)
            model, bandwidth = model_gain(folder, card, vdd, ctrl)
            rows.append((ctrl, transistors, model, bandwidth))
        curve = [(supply, ctrl, *model_gain(folder / "curve", card, supply, ctrl))
                 for supply in sorted(set(SUPPLIES + [vdd])) for ctrl in CURVE]
    except (BenchError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (folder / "model_card.txt").write_text(f".model vga maira {card}\n")
    with open(folder / "model_gain.dat", "w") as out:
        out.write("ctrl transistor_db model_db model_bw_khz\n")
        for row in rows:
            out.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    with open(folder / "model_curve.dat", "w") as out:
        out.write("vdd ctrl model_db model_bw_khz\n")
        for row in curve:
            out.write(" ".join(f"{value:.6g}" for value in row) + "\n")

    for name, value in parameters.items():
        print(f"* {name} {value:.6g}")
    print(f"fit_rms_db = {law['rms_db']:.4f}")
    print(f"fit_worst_db = {law['worst_db']:.4f}")
    for ctrl, transistors, model, _ in rows:
        print(f"* ctrl {ctrl}: transistors {transistors:.3f} dB, model {model:.3f} dB")
    error = max(abs(model - transistors) for _, transistors, model, _ in rows)
    print(f"gain_error_db = {error:.4f}")
    print(f"gain_max_db = {rows[-1][2]:.4f}")
    print(f"gain_min_db = {rows[0][2]:.4f}")
    print(f"bw_khz = {min(row[3] for row in rows):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
