# ============================================================================
# test_gmid.py              Tests of the gm/ID table generator
# ============================================================================
"""Tests of sizing/gmid.py.

Hand-made ngspice wrdata files in tests/cases/gmid/ (columns v-sweep, ids,
gm, gds, vth, vdss, iterm; |VGS| 0 to 0.1 V in 10 mV steps, W = 5 um):

  exponential.txt   ids = 1 nA * exp(VGS / (n UT)), n = 1.5, T = 300.15 K,
                    gm = ids / (n UT), gds = ids / 10 V, iterm = ids
  gm_doubled.txt    as exponential.txt with gm twice too large
  sign_swapped.txt  as exponential.txt with ids negative
  garbled.txt       a non-numeric field in row 5
  short_row.txt     last row cut in the middle (wrong column count)
  truncated.txt     file ends after 6 of 11 rows
  empty.txt         zero bytes

The real-ngspice tests run one short sweep per device (tt, L = 1 um) and
need ngspice and the kit under PDK_ROOT (default /opt/pdk).
"""

import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402

SHORT_GRID = gmid.vgs_grid(0.1, 0.01)       # grid of the hand-made files
W_UM = 5.0


# ----------------------------------------------------------------------------
# Known answer from a hand-made exponential sweep
# ----------------------------------------------------------------------------

def test_known_answer_exponential():
    n, temp_k, i0, va = 1.5, 300.15, 1e-9, 10.0
    ut = 1.380649e-23 * temp_k / 1.602176634e-19
    expect_gm_id = 1 / (n * ut)                  # 25.77 1/V
    cols = gmid.derive(gmid.parse_wrdata(CASES / "exponential.txt", SHORT_GRID), W_UM)
    assert np.allclose(cols["gm_ID_per_V"], expect_gm_id, rtol=0.01)
    assert np.allclose(cols["gm_gds"], va * expect_gm_id, rtol=0.01)
    id_w = i0 / (W_UM * 1e-6) * np.exp(SHORT_GRID / (n * ut))     # A/m
    assert np.allclose(cols["ID_W_A_per_m"], id_w, rtol=0.01)
    assert cols["ID_W_A_per_m"][0] == pytest.approx(2e-4, rel=0.01)
    assert np.allclose(cols["VDSsat_V"], 0.1) and np.allclose(cols["Vth_V"], 0.35)
    assert np.array_equal(cols["VGS_V"], SHORT_GRID)


@pytest.mark.parametrize("case, message", [
    ("gm_doubled.txt", "disagree"),
    ("sign_swapped.txt", "sign swapped"),
])
def test_inconsistent_sweep_raises(case, message):
    raw = gmid.parse_wrdata(CASES / case, SHORT_GRID)
    with pytest.raises(gmid.GmidError, match=message):
        gmid.derive(raw, W_UM)


@pytest.mark.parametrize("case, message", [
    ("does_not_exist.txt", "missing"),
    ("empty.txt", "empty"),
    ("garbled.txt", "non-numeric"),
    ("short_row.txt", "fields, expected"),
    ("truncated.txt", "6 rows, the sweep asked for 11"),
])
def test_bad_output_file_raises(case, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.parse_wrdata(CASES / case, SHORT_GRID)


def test_grid_mismatch_raises():
    with pytest.raises(gmid.GmidError, match="rows, the sweep asked for 121"):
        gmid.parse_wrdata(CASES / "exponential.txt", gmid.vgs_grid())
    shifted = gmid.vgs_grid(0.2, 0.02)           # 11 rows, other values
    with pytest.raises(gmid.GmidError, match="do not match"):
        gmid.parse_wrdata(CASES / "exponential.txt", shifted)


def test_deck_names_and_threads():
    deck = gmid.make_deck("pmos", "ss", 0.0, 0.5, 5.0, (0.6, 0.3), "stem")
    assert "set num_threads=1" in deck
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 0" in deck
    assert "xm d g s s sg13_lv_pmos w=5u l=0.5u" in deck
    assert "@n.xm.nsg13_lv_pmos[gm]" in deck
    assert " as=" not in deck and " ad=" not in deck
    assert deck.count("wrdata ") == 2


# ----------------------------------------------------------------------------
# The command line fails on a missing or misbehaving ngspice
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path: Path, body: str) -> str:
    """A stand-in ngspice: a shell script run as `ngspice -b deck.cir`."""
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def copy_case(case: str) -> str:
    """Shell lines that copy a case file to every wrdata target of the deck."""
    return ("for f in $(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' \"$2\"); do "
            f"cp '{CASES / case}' \"$f\"; done")


def run_main(tmp_path: Path, ngspice: str, capsys) -> tuple[int, str, Path]:
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    stale = out / "sg13_lv_nmos_tt.csv"
    stale.write_text(gmid.HEADER_TAG + " (stale)\n")
    code = gmid.main(["--out", str(out), "--devices", "nmos", "--corners", "tt",
                      "--lengths", "1", "--vds", "0.6", "--jobs", "1",
                      "--ngspice", ngspice])
    return code, capsys.readouterr().err, out


@pytest.mark.parametrize("body, message", [
    (None, "ngspice not found"),
    ("echo 'Error: unknown subckt' >&2; exit 1", "exited with status 1"),
    ("echo 'Error: unknown subckt'; exit 0", "ngspice reported: Error"),
    ("exit 0", "output file is missing"),
    (copy_case("empty.txt"), "empty"),
    (copy_case("garbled.txt"), "non-numeric"),
    (copy_case("exponential.txt"), "11 rows, the sweep asked for 121"),
])
def test_main_fails_and_writes_nothing(tmp_path, capsys, body, message):
    ngspice = str(tmp_path / "no_such_ngspice") if body is None else fake_ngspice(tmp_path, body)
    code, err, out = run_main(tmp_path, ngspice, capsys)
    assert code != 0
    assert message in err
    assert not list(out.glob("*.csv")) and not list(out.glob("*.tmp"))


def short_settings(tmp_path: Path, ngspice: str, lengths) -> gmid.Settings:
    """A build over the 11-point grid of the hand-made files."""
    return gmid.Settings(out=tmp_path / "out", devices=("nmos",), corners=("tt",),
                         lengths=lengths, vds=(0.6,), stop=0.1, step=0.01, jobs=2,
                         ngspice=ngspice)


def test_build_known_answer_end_to_end(tmp_path):
    """Deck -> fake run -> parse -> CSV -> load_table keeps the known answer."""
    ngspice = fake_ngspice(tmp_path, copy_case("exponential.txt"))
    written = gmid.build_tables(short_settings(tmp_path, ngspice, (1.0, 2.0)),
                                log=lambda _: None)
    assert [p.name for p in written] == ["sg13_lv_nmos_tt.csv"]
    t = gmid.load_table(written[0])
    assert len(t) == 2 * 11
    assert np.allclose(t.cols["gm_ID_per_V"], 25.775, rtol=0.01)
    assert np.allclose(t.cols["gm_gds"], 257.75, rtol=0.01)
    assert t.cols["ID_W_A_per_m"][0] == pytest.approx(2e-4, rel=0.01)


def test_build_one_failed_run_writes_nothing(tmp_path):
    body = 'case "$2" in *L2*) exit 1;; esac\n' + copy_case("exponential.txt")
    ngspice = fake_ngspice(tmp_path, body)
    with pytest.raises(gmid.GmidError, match="exited with status 1"):
        gmid.build_tables(short_settings(tmp_path, ngspice, (1.0, 2.0, 4.0)),
                          log=lambda _: None)
    out = tmp_path / "out"
    assert not list(out.glob("*.csv")) and not list(out.glob("*.tmp"))


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def synthetic_table(reverse: bool) -> gmid.Table:
    """Two devices, two lengths, unequal values; rows in either order."""
    rows = []
    curves = {
        ("sg13_lv_nmos", 1.0): ([0.2, 0.3, 0.4, 0.5], [25, 20, 15, 10], [1, 4, 9, 16]),
        ("sg13_lv_nmos", 2.0): ([0.2, 0.3, 0.4, 0.5], [24, 18, 12, 6], [0.5, 2, 5, 10]),
        # The PMOS curve rises before its peak, as weak inversion can.
        ("sg13_lv_pmos", 1.0): ([0.1, 0.2, 0.3, 0.4, 0.5], [22, 25, 20, 15, 10],
                                [0.1, 0.3, 1, 3, 6]),
    }
    for (device, l_um), (vgs, gm_id, id_w) in curves.items():
        for k in range(len(vgs)):
            rows.append((device, "tt", 27.0, l_um, 0.6, vgs[k], id_w[k], gm_id[k],
                         0.1 + vgs[k] / 10, 100 * l_um + gm_id[k], 0.3 + l_um / 100))
    if reverse:
        rows.reverse()
    cols = {}
    for k, name in enumerate(gmid.CSV_COLUMNS):
        values = [r[k] for r in rows]
        cols[name] = np.array(values, dtype=str if k < 2 else float)
    return gmid.Table(cols)


@pytest.mark.parametrize("reverse", [False, True])
def test_lookup_picks_and_interpolates(reverse):
    t = synthetic_table(reverse)
    # Exact rows, one per length: each length gives its own values.
    a = gmid.lookup(t, "nmos", "tt", 1.0, 20.0)
    b = gmid.lookup(t, "nmos", "tt", 2.0, 18.0)
    assert a["vgs"] == pytest.approx(0.3) and a["id_w"] == pytest.approx(4.0)
    assert a["gm_gds"] == pytest.approx(120.0) and a["vth"] == pytest.approx(0.31)
    assert b["vgs"] == pytest.approx(0.3) and b["id_w"] == pytest.approx(2.0)
    assert b["gm_gds"] == pytest.approx(218.0) and b["vth"] == pytest.approx(0.32)
    # Between two rows: VGS linear, ID/W on a log scale.
    c = gmid.lookup(t, "nmos", "tt", 1.0, 17.5)
    assert c["vgs"] == pytest.approx(0.35)
    assert c["id_w"] == pytest.approx(6.0)           # sqrt(4 * 9)
    assert c["vdsat"] == pytest.approx(0.135)
    # Between two lengths: linear in L.
    d = gmid.lookup(t, "sg13_lv_nmos", "tt", 1.5, 15.0)
    assert d["vgs"] == pytest.approx((0.4 + 0.35) / 2)
    # The device is not mixed up: the PMOS uses its falling branch only.
    p = gmid.lookup(t, "pmos", "tt", 1.0, 22.5)
    assert p["vgs"] == pytest.approx(0.25)
    assert gmid.lookup(t, "pmos", "tt", 1.0, 15.0)["vgs"] == pytest.approx(0.4)


def test_lookup_out_of_range():
    t = synthetic_table(False)
    with pytest.raises(gmid.GmidError, match="outside the table range"):
        gmid.lookup(t, "nmos", "tt", 1.0, 30.0)
    with pytest.raises(gmid.GmidError, match="outside the table lengths"):
        gmid.lookup(t, "nmos", "tt", 4.0, 15.0)
    with pytest.raises(gmid.GmidError, match="no rows"):
        gmid.lookup(t, "nmos", "ss", 1.0, 15.0)
    with pytest.raises(gmid.GmidError, match="no rows"):
        gmid.lookup(t, "nmos", "tt", 1.0, 15.0, vds=0.3)


# ----------------------------------------------------------------------------
# Real ngspice run: one short sweep per device at tt, L = 1 um
# ----------------------------------------------------------------------------

VDS_TRIO = (0.59, 0.6, 0.61)          # the outer two check gds numerically


@pytest.fixture(scope="module")
def real_table(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    cfg = gmid.Settings(out=out, devices=("nmos", "pmos"), corners=("tt",),
                        lengths=(1.0,), vds=VDS_TRIO, jobs=2,
                        pdk_root=Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    written = gmid.build_tables(cfg, log=lambda _: None)
    assert sorted(p.name for p in written) == ["sg13_lv_nmos_tt.csv", "sg13_lv_pmos_tt.csv"]
    for path in written:
        assert path.read_text().startswith("# Generated by sizing/gmid.py")
    return gmid.load_table(out)


def curve(t, device, vds=0.6):
    c = t.cols
    m = (c["device"] == device) & np.isclose(c["VDS_V"], vds)
    order = np.argsort(c["VGS_V"][m])
    return {k: v[m][order] for k, v in c.items()}


def test_real_sweep_rows(real_table):
    assert len(real_table) == 2 * len(VDS_TRIO) * 121
    n = curve(real_table, "sg13_lv_nmos")
    assert np.allclose(n["VGS_V"], gmid.vgs_grid())
    assert set(n["temp_C"]) == {27.0} and set(n["L_um"]) == {1.0}


def test_real_sweep_physics(real_table):
    n = curve(real_table, "sg13_lv_nmos")
    p = curve(real_table, "sg13_lv_pmos")
    low = (n["VGS_V"] >= 0.02) & (n["VGS_V"] <= 0.1)
    assert np.all((n["gm_ID_per_V"][low] > 20) & (n["gm_ID_per_V"][low] < 40))
    for dev in (n, p):
        vth = dev["Vth_V"][60]                        # at |VGS| = 0.6 V
        assert 0.1 < vth < 0.7
        above = dev["VGS_V"] > vth
        assert np.all(np.diff(dev["gm_ID_per_V"][above]) < 0)
        assert np.all(dev["VDSsat_V"] > 0) and np.all(dev["gm_gds"] > 1)
    for vov in (0.1, 0.2, 0.3, 0.4):
        id_n = np.interp(vov, n["VGS_V"] - n["Vth_V"], n["ID_W_A_per_m"])
        id_p = np.interp(vov, p["VGS_V"] - p["Vth_V"], p["ID_W_A_per_m"])
        assert id_p < id_n


def test_real_sweep_gm_and_gds_match_numeric(real_table):
    """The model gm and gds read through the @-names match finite differences."""
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        lo, mid, hi = (curve(real_table, device, v) for v in VDS_TRIO)
        id_w, vgs = mid["ID_W_A_per_m"], mid["VGS_V"]
        on = (vgs >= 0.1)[1:-1]
        log_id = np.log(id_w)
        numeric_gm_id = (log_id[2:] - log_id[:-2]) / (vgs[2:] - vgs[:-2])
        assert np.allclose(numeric_gm_id[on], mid["gm_ID_per_V"][1:-1][on], rtol=0.03)
        strong = id_w > 0.1
        gds_w = (hi["ID_W_A_per_m"] - lo["ID_W_A_per_m"]) / (VDS_TRIO[2] - VDS_TRIO[0])
        model_gds_w = id_w * mid["gm_ID_per_V"] / mid["gm_gds"]
        assert np.allclose(gds_w[strong], model_gds_w[strong], rtol=0.03)


def test_real_lookup_round_trip(real_table):
    n = curve(real_table, "sg13_lv_nmos")
    row = gmid.lookup(real_table, "nmos", "tt", 1.0, 15.0)
    k = int(np.argmin(np.abs(n["gm_ID_per_V"][30:] - 15.0))) + 30
    assert row["vgs"] == pytest.approx(n["VGS_V"][k], abs=0.01)
    assert row["id_w"] == pytest.approx(n["ID_W_A_per_m"][k], rel=0.1)
    assert math.isclose(row["vdsat"], n["VDSsat_V"][k], rel_tol=0.1)
