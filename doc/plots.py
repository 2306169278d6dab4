# ============================================================================
# plots.py              datasheet curves from sign-off run folders
# ============================================================================
# Reads the run folders of `signoff run signoff/maira.toml` (default
# build/signoff/maira) and doc/runs/, and writes the PNG curves of
# doc/datasheet.md. Every curve is redrawn by `make plots`.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot_low"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "fs_hot_low": "tab:green"}
CONTROLS = ["0.25", "0.5", "0.75"]
SIZE = (6.4, 4.0)


def table(path, skip_comments=True):
    """Whitespace columns under a header line, by name."""
    if not path.is_file():
        sys.exit(f"plots.py: {path} is missing")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not (skip_comments and line.lstrip().startswith("#"))]
    header = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    if not rows or any(len(row) != len(header) for row in rows):
        sys.exit(f"plots.py: {path} has no rows or ragged rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(header)}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100,
                   metadata={"Description": "Made by make plots (doc/plots.py)"})
    plt.close(figure)
    print(f"wrote doc/{name}")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def gain_law(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        curve = table(folder / "model_curve.dat")
        points = table(folder / "model_gain.dat")
        vdd = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32, "fs_hot_low": 1.08}[corner]
        own = np.isclose(curve["vdd"], vdd)
        axes.plot(curve["ctrl"][own], curve["model_db"][own], color=COLOURS[corner], label=f"{corner} model")
        axes.plot(points["ctrl"], points["transistor_db"], "o", color=COLOURS[corner], mfc="none",
                  label=f"{corner} transistors")
    axes.set_xlabel("ctrl = vctrl / vdd")
    axes.set_ylabel("gain at 10 kHz (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "gain_vs_ctrl.png")


def gain_supply(run):
    figure, axes = plt.subplots(figsize=SIZE)
    measured = table(ROOT / "doc" / "runs" / "gain_law_vdd.txt")
    curve = table(run / "spec" / "model" / "tt" / "model_curve.dat")
    for vdd, colour in ((1.08, "tab:blue"), (1.2, "black"), (1.32, "tab:red")):
        mine = np.isclose(measured["vdd"], vdd)
        axes.plot(measured["ctrl"][mine], measured["gain_db"][mine], "o", color=colour, mfc="none",
                  label=f"{vdd} V transistors")
        mine = np.isclose(curve["vdd"], vdd)
        axes.plot(curve["ctrl"][mine], curve["model_db"][mine], color=colour, label=f"{vdd} V model (tt fit)")
    axes.set_xlabel("ctrl = vctrl / vdd")
    axes.set_ylabel("gain at 10 kHz (dB)")
    axes.set_title("tt process, 27 C", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "gain_vs_supply.png")


def response(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for control, style in zip(CONTROLS, [":", "--", "-"]):
        for corner in CORNERS:
            data = table(run / "spec" / "ac" / f"{corner}_ctrl_{control}" / "ac_response.dat")
            axes.semilogx(data["frequency"], data["vod_db"], style, color=COLOURS[corner],
                          label=f"{corner}" if control == "0.75" else None)
    axes.set_xlim(100, 10e6)
    axes.set_ylim(-40, 50)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("ctrl 0.75 solid, 0.5 dashed, 0.25 dotted", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "frequency_response.png")


def noise(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run / "spec" / "noise" / f"{corner}_ctrl_0.75" / "noise_spectrum.dat")
        axes.loglog(data["frequency"], data["vn_spectrum_nv"], color=COLOURS[corner], label=corner)
    axes.axhline(80, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("ctrl 0.75", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "noise_spectrum.png")


def distortion():
    figure, axes = plt.subplots(figsize=SIZE)
    data = table(ROOT / "doc" / "runs" / "thd_level_tt.txt")
    axes.plot(data["vout_mvpp"], data["thd_db"], "o-", color="black")
    axes.axhline(-40, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("differential output (mVpp)")
    axes.set_ylabel("THD at 10 kHz (dB)")
    axes.set_title("tt, ctrl 0.75", fontsize=9)
    axes.grid(True, alpha=0.3)
    save(figure, "thd_vs_level.png")


def input_distortion():
    """THD against input level at tt, one curve for each control point, from
    the first table of doc/runs/thd_input.txt."""
    path = ROOT / "doc" / "runs" / "thd_input.txt"
    if not path.is_file():
        sys.exit(f"plots.py: {path} is missing")
    curves = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("#") or len(fields) != 5 or fields[0] != "tt":
            continue
        try:
            ctrl, level, _, thd = (float(field) for field in fields[1:])
        except ValueError:
            continue
        curves.setdefault(ctrl, []).append((level, thd))
    if sorted(curves) != [float(ctrl) for ctrl in CONTROLS]:
        sys.exit(f"plots.py: {path} does not hold ctrl {', '.join(CONTROLS)} at tt")
    figure, axes = plt.subplots(figsize=SIZE)
    for ctrl, colour in zip(sorted(curves), ("tab:blue", "tab:green", "black")):
        level, thd = np.array(curves[ctrl]).T
        axes.semilogx(level, thd, "o-", color=colour, ms=3, label=f"ctrl {ctrl:g}")
    axes.axhline(-40, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("differential input (mVpp)")
    axes.set_ylabel("THD at 10 kHz (dB)")
    axes.set_title("tt", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "thd_vs_input.png")


def code_gains(log):
    """Gain at each code from the echo lines of the code bench's log."""
    if not log.is_file():
        sys.exit(f"plots.py: {log} is missing")
    gains = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("code_db_"):
            gains[int(name[len("code_db_"):])] = float(value)
    if sorted(gains) != list(range(16)):
        sys.exit(f"plots.py: {log} does not hold codes 0 to 15")
    return [gains[code] for code in range(16)]


def gain_code(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        gains = code_gains(run / "spec" / "code" / corner / "run.log")
        axes.plot(range(16), gains, "o-", color=COLOURS[corner], label=f"{corner} transistors")
        model = table(run / "spec" / "model" / corner / "model_code.dat")
        axes.plot(model["code"], model["model_db"], "x", color=COLOURS[corner], ms=8,
                  label=f"{corner} model")
    axes.set_xlabel("gain code")
    axes.set_ylabel("gain at 10 kHz (dB)")
    axes.set_xticks(range(16))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "gain_vs_code.png")


def wake_up(run):
    sys.path.insert(0, str(ROOT / "benches"))
    import measure

    figure, (gain_axes, cm_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        folders = sorted((run / "spec" / "wake").glob(f"{corner}_mode_0*"))
        if len(folders) != 1:
            sys.exit(f"plots.py: no single pin-mode wake run at {corner} in {run}")
        names = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)")
        columns = measure.read_wrdata(folders[0] / "wake.txt", names)
        _, (since, gain, level) = measure.wake(*columns, measure.read_windows(folders[0] / "windows.txt"))
        gain_axes.plot(1e6 * since, gain, color=COLOURS[corner], label=corner)
        cm_axes.plot(1e6 * since, 1e3 * level, color=COLOURS[corner], label=corner)
    for axes, band in ((gain_axes, measure.WAKE_GAIN_DB), (cm_axes, 1e3 * measure.WAKE_CM_V)):
        axes.axhspan(-band, band, color="0.9")
        axes.axvline(400, color="0.5", linestyle="--")
        axes.grid(True, alpha=0.3)
    gain_axes.set_ylabel("gain against final (dB)")
    cm_axes.set_ylabel("common mode against final (mV)")
    cm_axes.set_xlabel("end of the one-period window after pd falls (us)")
    gain_axes.legend(fontsize=7)
    save(figure, "wake_up.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "maira"))
    run = Path(parser.parse_args().run)
    gain_law(run)
    gain_supply(run)
    gain_code(run)
    wake_up(run)
    response(run)
    noise(run)
    distortion()
    input_distortion()


if __name__ == "__main__":
    main()
