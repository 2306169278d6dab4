# ============================================================================
# model.py              MAIRA model fit and comparison with transistors
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import fit  # noqa: E402

OSDI = ROOT / "build" / "model" / "maira.osdi"
COMPARED = [0.25, 0.375, 0.5, 0.625, 0.75]
RESPONSE = [0.25, 0.5, 0.75]
CURVE = [round(0.2 + 0.025 * k, 3) for k in range(25)]
SUPPLIES = [1.08, 1.2, 1.32]
CODES = [0, 4, 8, 12, 15]
TONE_HZ = 10e3
PHASE_HZ = 100e3

# The transconductor's pole is taken at maximum gain, where it is within
# 0.3 degrees at 100 kHz of that at ctrl 0.25 and 0.5. The supply current
# moves by under 1% over the range and is taken at ctrl 0.5.
TC_CTRL = 0.75
SUPPLY_CTRL = 0.5

# offset fitted at the ends of the range, compared in the middle
OFFSET_FIT = (0.25, 0.75)
OFFSET_CHECK = 0.5

# The steering shift is fitted on the held sweep outside this distance from
# the compared point, and over the control range. The follower sources of
# the sweep's deck must agree with the compared deck's to CORE_MATCH_MV, or
# the two decks did not get the same mismatch draws.
SHIFT_RANGE = (0.25, 0.75)
SHIFT_GUARD = 0.05
CORE_MATCH_MV = 0.01

# K I0, the steered DC of each side, at its design value. The fitted b is
# K I0 times the shift, so the model's term follows b to first order and
# K I0 only scales the shift against the law's width.
KIO = 3.4e-6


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
    # The streams are kept apart, because a note on stderr can land in the
    # middle of a printed figure on stdout.
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{folder / name}.sp: ngspice exit {run.returncode}")
    # ngspice only warns about a model parameter that the compiled model
    # lacks, which a stale build/model/maira.osdi would give
    for line in (run.stdout + run.stderr).splitlines():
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
    values = fit.figures(log, ["r_ohm", "rf_ohm", "cf_farad", "zt_ohm", "pole_hz", "hold_p_v", "hold_n_v",
                              "vcm_v"])
    print(f"* Cf {values['cf_farad']:.4g} F, Rf Cf pole {1 / (2 * math.pi * values['rf_ohm'] * values['cf_farad']):.4g} Hz")
    # The TI pair lags more than its -3 dB point says, so a second pole takes
    # the rest of its phase at 100 kHz. The transconductor's pole is also
    # taken from its phase there. Poles at the -3 dB points left the model
    # up to 2.5 degrees short.
    frequency, phase = fit.read_response(folder / "ti_response.dat", ["zt_phase_deg"])
    ti_lag = fit.lag(frequency, phase, PHASE_HZ)
    print(f"* TI pair lag at {PHASE_HZ / 1e3:g} kHz {ti_lag:.3f} deg")
    return {
        "r": values["r_ohm"],
        "rf": values["rf_ohm"],
        "pole_hz": values["pole_hz"],
        "ti_pole2_hz": fit.second_pole(ti_lag, values["pole_hz"], PHASE_HZ),
        "ti_gain": fit.ti_gain(values["zt_ohm"], values["rf_ohm"], values["pole_hz"], TONE_HZ),
        "vcm": values["vcm_v"],
    }, (values["hold_p_v"], values["hold_n_v"])


def transconductor_pole(folder, header, netlist, vdd, hold):
    deck = (ROOT / "benches" / "model" / "tc_ac.sp").read_text()
    deck = deck.replace("@HEADER@", header).replace("@NETLIST@", netlist)
    simulate(folder, "tc_ac", finish(deck, vdd=vdd, ctrl=TC_CTRL, hold_p=hold[0], hold_n=hold[1]))
    frequency, phase = fit.read_response(folder / "tc_response.dat", ["gm_phase_deg"])
    tc_lag = fit.lag(frequency, phase, PHASE_HZ)
    print(f"* transconductor lag at {PHASE_HZ / 1e3:g} kHz {tc_lag:.3f} deg")
    return fit.pole_from_lag(tc_lag, PHASE_HZ)


def supply_current(folder, header, netlist, cells, vdd):
    deck = localise((ROOT / "benches" / "supply.sp").read_text(), header, netlist, cells)
    log = simulate(folder, "supply", finish(deck, vdd=vdd, ctrl=SUPPLY_CTRL))
    return 1e-6 * fit.figures(log, ["idd_ua"])["idd_ua"]


def steering(folder, header, netlist, cells, vdd, r):
    deck = localise((ROOT / "benches" / "tc.sp").read_text(), header, netlist, cells)
    simulate(folder, "tc", finish(deck, vdd=vdd))
    sweep = fit.read_sweep(folder / "tc_alpha.dat")
    x = sweep["v(vgc)"] - sweep["v(vsteer)"]
    law = fit.fit_steering(x, sweep["gm"] * r / 2)
    share = fit.steering_share(x, 1.0, law["nut"], law["ic0"], law["x0"])
    law.update(fit.fit_conductance(share, sweep["gout"]))
    network = fit.fit_network(sweep["v(vctrl)"], sweep["v(vc)"], sweep["v(vgc)"], sweep["v(vsteer)"],
                              sweep["ctrl_current"], vdd)
    return law, network


def response(folder, name, ctrl):
    """Phase at PHASE_HZ of an ac run's response, whose file is kept under
    the control point's name."""
    kept = folder / f"{name}_response_{ctrl}.dat"
    (folder / f"{name}_response.dat").replace(kept)
    frequency, phase = fit.read_response(kept, ["vod_phase_deg"])
    return fit.phase_at(frequency, phase, PHASE_HZ)


def transistor_gain(folder, header, netlist, cells, vdd, ctrl, code=None):
    """Gain, bandwidth and phase of the ac bench, in pin mode at ctrl or in
    code mode at code."""
    deck = localise((ROOT / "benches" / "ac.sp").read_text(), header, netlist, cells)
    point = ctrl if code is None else f"code{code}"
    mode = {} if code is None else {"mode": 1, "code": code}
    log = simulate(folder, f"ac_{point}", finish(deck, vdd=vdd, ctrl=ctrl, **mode))
    values = fit.figures(log, ["gain_db", "bw_khz"])
    return values["gain_db"], values["bw_khz"], response(folder, "ac", point)


def model_gain(folder, card, vdd, ctrl, code=None):
    deck = (ROOT / "benches" / "model" / "vga.sp").read_text()
    deck = deck.replace("@PARAMETERS@", card).replace("@OSDI@", str(OSDI))
    point = ctrl if code is None else f"code{code}"
    mode = {} if code is None else {"mode": 1, "code": code}
    log = simulate(folder, f"model_{point}", finish(deck, vdd=vdd, ctrl=ctrl, **mode))
    values = fit.figures(log, ["gain_db", "bw_khz"])
    return values["gain_db"], values["bw_khz"], response(folder, "model", point)


def dac(folder, header, netlist, vdd):
    """Tap fractions, string resistance and tap gate resistance of maira_dac
    alone."""
    deck = (ROOT / "benches" / "model" / "dac.sp").read_text()
    deck = deck.replace("@HEADER@", header).replace("@NETLIST@", netlist)
    log = simulate(folder, "dac", finish(deck, vdd=vdd))
    names = [f"tap{k}" for k in range(16)] + ["r_string", "r_tap"]
    values = fit.figures(log, names)
    fractions = [values[f"tap{k}"] for k in range(16)]
    if not all(0 < low < high < 1 for low, high in zip(fractions, fractions[1:])):
        raise BenchError("dac: tap fractions not rising inside (0, 1)")
    if not values["r_string"] > 0 or values["r_tap"] < 0:
        raise BenchError("dac: string or tap resistance not positive")
    return values


def transistor_offsets(folder, header, netlist, cells, vdd, points):
    """Output offsets in volts with shorted inputs, in the circuit of
    benches/offset.sp, one operating point per control point, and at the
    last point the TI input voltages and the follower sources in mV."""
    deck = localise((ROOT / "benches" / "offset.sp").read_text(), header, netlist, cells)
    if "\n.control" not in deck:
        raise BenchError("benches/offset.sp: no .control block")
    # One deck holds every point, so that all of them see the same mismatch
    # sample. The step for the gain is left out, since the fit takes the
    # model's own gain.
    control = [".control", "set num_threads=1", "optran 1 1 1 1u 2m 0"]
    for number, ctrl in enumerate(points):
        control += [f"alter vcontrol = {ctrl * vdd:.6g}", "op",
                    f"let vod_{number} = v(outp) - v(outn)", f"print vod_{number}"]
    control += ["let hold_p = v(xdut.ap)", "let hold_n = v(xdut.an)",
                "let core_mv = 1000 * (v(xdut.xtc.xp) - v(xdut.xtc.xn))",
                "print hold_p hold_n core_mv", ".endc"]
    deck = deck[:deck.index("\n.control") + 1] + "\n".join(control) + "\n"
    log = simulate(folder, "offset", finish(deck, vdd=vdd))
    names = [f"vod_{number}" for number in range(len(points))]
    values = fit.figures(log, names + ["hold_p", "hold_n", "core_mv"])
    return [values[name] for name in names], values


def model_offset(folder, card, vdd, ctrl):
    """Output offset in volts and DC gain of the model."""
    deck = (ROOT / "benches" / "model" / "dc.sp").read_text()
    deck = deck.replace("@PARAMETERS@", card).replace("@OSDI@", str(OSDI))
    log = simulate(folder, f"model_dc_{ctrl}", finish(deck, vdd=vdd, ctrl=ctrl))
    values = fit.figures(log, ["vod_mv", "gain"])
    return 1e-3 * values["vod_mv"], values["gain"]


def steering_shift(folder, header, netlist, vdd, law, point):
    """Shift between the steering laws of the two pairs, from the steered DC
    difference with ap and an held where the compared deck has them at
    ctrl 0.5."""
    deck = (ROOT / "benches" / "model" / "shift.sp").read_text()
    deck = deck.replace("@HEADER@", header).replace("@NETLIST@", netlist)
    log = simulate(folder, "shift", finish(deck, vdd=vdd, ctrl=OFFSET_CHECK,
                                           hold_p=f"{point['hold_p']:.9g}",
                                           hold_n=f"{point['hold_n']:.9g}"))
    values = fit.figures(log, ["core_mv"])
    apart = abs(values["core_mv"] - point["core_mv"])
    print(f"* follower sources at ctrl {OFFSET_CHECK}: offset deck {point['core_mv']:.5g} mV, "
          f"shift deck {values['core_mv']:.5g} mV")
    if apart > CORE_MATCH_MV:
        raise BenchError(f"shift: follower sources {apart:.3g} mV from the offset deck's, "
                         "so the decks got different mismatch draws")
    try:
        ctrl, vgc, vsteer, idiff = fit.read_wrdata(folder / "shift.dat",
                                                   ["ctrl_sweep", "v(vgc)", "v(vsteer)", "idiff"])
    except fit.MeasureError as error:
        raise BenchError(f"shift: {error}") from None
    x = vgc - vsteer
    kept = ((ctrl >= SHIFT_RANGE[0] - 1e-9) & (ctrl <= SHIFT_RANGE[1] + 1e-9)
            & (np.abs(ctrl - OFFSET_CHECK) >= SHIFT_GUARD - 1e-9))
    shape = {name: law[name] for name in ("alpha_max", "nut", "ic0", "x0")}
    a, b = fit.fit_shift(x[kept], idiff[kept], **shape)
    print(f"* steered DC difference: {1e9 * a:.4g} nA alpha + {1e9 * b:.4g} nA/V dalpha/dvgc")
    return {"shift": b / KIO, "kio": KIO}


def offsets(folder, header, netlist, cells, vdd, card, law):
    """The steering shift, then vos and voff fitted to the transistors at
    the ends of the range, and the model and transistor output offsets in
    the middle."""
    (*ends, middle), point = transistor_offsets(folder, header, netlist, cells, vdd,
                                                [*OFFSET_FIT, OFFSET_CHECK])
    shifted = steering_shift(folder / "shift", header, netlist, vdd, law, point)
    card = f"{card} {format_card(shifted)}"
    fit_runs = [model_offset(folder / "offset_fit", card, vdd, ctrl) for ctrl in OFFSET_FIT]
    gains = [gain for _, gain in fit_runs]
    rest = [offset - model for offset, (model, _) in zip(ends, fit_runs)]
    fitted = fit.fit_offset(gains, rest)
    for ctrl, offset, (model, gain) in zip(OFFSET_FIT, ends, fit_runs):
        print(f"* ctrl {ctrl}: output offset transistors {1e3 * offset:.4g} mV, "
              f"model shift term {1e3 * model:.4g} mV, model gain {gain:.4g}")
    model, _ = model_offset(folder, f"{card} {format_card(fitted)}", vdd, OFFSET_CHECK)
    return {**shifted, **fitted}, model, middle


def format_card(parameters):
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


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
        values, hold = parts(folder, header, netlist, vdd)
        law, network = steering(folder, header, netlist, cells, vdd, values["r"])
        fitted = {name: law[name] for name in ("alpha_max", "nut", "ic0", "x0", "g_mid", "g_on")}
        values["tc_pole_hz"] = transconductor_pole(folder, header, netlist, vdd, hold)
        values["idd"] = supply_current(folder, header, netlist, cells, vdd)
        values.update(dac(folder, header, netlist, vdd))
        parameters = {**network, **fitted, **values}
        offset, model_middle, transistor_middle = offsets(folder, header, netlist, cells, vdd,
                                                          format_card(parameters), law)
        parameters.update(offset)
        card = format_card(parameters)

        rows = []
        for ctrl in COMPARED:
            transistors = transistor_gain(folder, header, netlist, cells, vdd, ctrl)
            model = model_gain(folder, card, vdd, ctrl)
            rows.append((ctrl, *transistors, *model))
        # A mismatch sample is judged on its offset alone, so it leaves out
        # the code comparison, five transistor runs that no row reads there.
        codes = []
        for code in [] if os.environ.get("SIGNOFF_SEED") else CODES:
            transistors = transistor_gain(folder / "code", header, netlist, cells, vdd, OFFSET_CHECK, code)
            model = model_gain(folder / "code", card, vdd, OFFSET_CHECK, code)
            codes.append((code, transistors[0], model[0]))
        curve = [(supply, ctrl, *model_gain(folder / "curve", card, supply, ctrl)[:2])
                 for supply in sorted(set(SUPPLIES + [vdd])) for ctrl in CURVE]

        compared = [row for row in rows if row[0] in RESPONSE]
        bandwidth_error = fit.worst_ratio_error([row[5] for row in compared], [row[2] for row in compared])
        phase_error = fit.worst_phase_error([row[6] for row in compared], [row[3] for row in compared])
        offset_ratio = fit.offset_error_ratio(model_middle, transistor_middle)
    except (BenchError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(folder / "model_code.dat", "w") as out:
        out.write("code transistor_db model_db\n")
        for row in codes:
            out.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    (folder / "model_card.txt").write_text(f".model vga maira {card}\n")
    with open(folder / "model_gain.dat", "w") as out:
        out.write("ctrl transistor_db transistor_bw_khz transistor_phase_deg model_db model_bw_khz model_phase_deg\n")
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
    for ctrl, gain, bandwidth, phase, model, model_bandwidth, model_phase in rows:
        print(f"* ctrl {ctrl}: transistors {gain:.3f} dB {bandwidth:.1f} kHz {phase:.2f} deg, "
              f"model {model:.3f} dB {model_bandwidth:.1f} kHz {model_phase:.2f} deg")
    error = max(abs(row[4] - row[1]) for row in rows)
    print(f"gain_error_db = {error:.4f}")
    for code, transistor, model in codes:
        print(f"* code {code}: transistors {transistor:.3f} dB, model {model:.3f} dB")
    if codes:
        print(f"code_gain_error_db = {max(abs(model - transistor) for _, transistor, model in codes):.4f}")
    print(f"gain_max_db = {rows[-1][4]:.4f}")
    print(f"gain_min_db = {rows[0][4]:.4f}")
    print(f"bw_khz = {min(row[5] for row in rows):.2f}")
    print(f"bw_error_pct = {100 * bandwidth_error:.3f}")
    print(f"phase_error_deg = {phase_error:.3f}")
    print(f"idd_ua = {1e6 * parameters['idd']:.3f}")
    print(f"* ctrl {OFFSET_CHECK}: output offset transistors {1e3 * transistor_middle:.4g} mV, "
          f"model {1e3 * model_middle:.4g} mV")
    print(f"offset_error_ratio = {offset_ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
