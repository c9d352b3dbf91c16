"""Tests of pilark.sizing: one real ngspice sweep (nmos_lvt at tt), the junction check on the
same device, and known-answer tests of the rule, the formulas and the data reader."""

import math
from pathlib import Path

import numpy as np
import pytest

from pilark import sizing
from pilark.sizing import SizingError

TT = sizing.CORNERS["tt"]
NAMES = [f"@n1[{n}]" for n in sizing.SAVED]


def near(expected, rel=1e-6):
    """pytest.approx without its 1e-12 absolute floor, which would hide errors in aF and uA."""
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("sizing-run")


@pytest.fixture(scope="module")
def nmos_tt(run_dir):
    return sizing.sweep("nmos_lvt", "tt", run_dir=run_dir)


@pytest.fixture(scope="module")
def nmos_junction(run_dir):
    return sizing.junction_check("nmos_lvt", "tt", run_dir=run_dir)


# --- real ngspice runs ---------------------------------------------------------------------
def test_nmos_lvt_tt_id_per_fin_at_vdd(nmos_tt):
    curve = nmos_tt.curve(0.7)
    assert curve["vgs"][-1] == near(0.7)
    assert curve["id"][-1] == near(43e-6, rel=0.10)


def test_sweep_covers_the_grid(nmos_tt):
    assert sorted(nmos_tt.curves) == sizing.vds_points(TT)
    for curve in nmos_tt.curves.values():
        assert np.allclose(curve["vgs"], np.arange(61) * 0.01 + 0.1)


def test_gm_over_id_falls_as_vgs_rises(nmos_tt):
    for vds in (0.1, 0.35, 0.7):
        g = nmos_tt.curve(vds)["gm_id"]
        assert np.all(np.diff(g) < 0), vds
    assert nmos_tt.curve(0.35)["gm_id"][0] > 30  # near-ideal subthreshold slope at 25 C


def test_gm_is_the_slope_of_id(nmos_tt):
    c = nmos_tt.curve(0.35)
    k = int(np.argmin(np.abs(c["vgs"] - 0.5)))
    slope = (c["id"][k + 1] - c["id"][k - 1]) / (c["vgs"][k + 1] - c["vgs"][k - 1])
    assert c["gm"][k] == near(slope, rel=0.03)


def test_gds_is_the_slope_of_id_over_vds(nmos_tt):
    lo, hi = nmos_tt.curve(0.35), nmos_tt.curve(0.5)
    k = int(np.argmin(np.abs(lo["vgs"] - 0.4)))  # saturated at both VDS: gds nearly constant
    slope = (hi["id"][k] - lo["id"][k]) / 0.15
    gds = 0.5 * (lo["gds"][k] + hi["gds"][k])
    assert gds == near(slope, rel=0.15)


def test_capacitances_agree_with_ac_currents(nmos_tt, nmos_junction):
    r = nmos_junction
    assert r["cgg_ac_bare"] == near(r["cgg_op_bare"], rel=0.01)
    sweep_point = sizing.at_vgs(nmos_tt.curve(0.35), 0.45)
    assert sweep_point["cgg"] * 2 == near(r["cgg_ac_junction"], rel=0.01)
    assert sweep_point["cdd"] * 2 == near(r["cdd_ac_junction"], rel=0.01)  # sweep has the areas


def test_junction_areas_add_drain_capacitance_only(nmos_junction):
    r = nmos_junction
    assert r["cjdt_bare"] == 0.0
    added = r["cdd_ac_junction"] - r["cdd_ac_bare"]
    assert added > 0.5 * r["cdd_ac_bare"]
    assert added == near(r["cjdt_junction"], rel=0.05)
    assert r["cdd_ac_junction"] == near(r["cdd_op_junction"], rel=0.01)
    assert r["cgg_ac_junction"] == near(r["cgg_ac_bare"], rel=0.001)


def test_csv_has_named_columns_and_rows(nmos_tt, tmp_path):
    path = tmp_path / "t.csv"
    nmos_tt.write_csv(path)
    lines = path.read_text().splitlines()
    header = [ln for ln in lines if not ln.startswith("#")][0].split(",")
    assert header == [name for _, name in sizing.COLUMNS]
    assert sum(1 for ln in lines if ln and ln[0].isdigit()) == 61 * len(sizing.vds_points(TT))


def test_ngspice_error_raises(run_dir):
    deck = "* bad\nvd d 0 0.35\nN1 d d 0 0 nokit_lvt nfin=2 l=21n\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SizingError):
        sizing.run_ngspice(deck, run_dir / "bad", run_dir)


# --- missing inputs ------------------------------------------------------------------------
def test_missing_model_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="7nm_TT.pm"):
        sizing.sweep("nmos_lvt", "tt", pdk_root=tmp_path / "nokit", run_dir=tmp_path / "run")


def test_missing_osdi_raises(tmp_path):
    models = tmp_path / "nokit" / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_TT.pm").write_text("* empty\n")
    with pytest.raises(FileNotFoundError, match="OSDI"):
        sizing.sweep("nmos_lvt", "tt", pdk_root=tmp_path / "nokit", run_dir=tmp_path / "run")


def test_unknown_device_and_corner_raise():
    with pytest.raises(ValueError):
        sizing.sweep("nmos_nokit", "tt")
    with pytest.raises(ValueError):
        sizing.sweep("nmos_lvt", "nokit")


# --- junction-area rule --------------------------------------------------------------------
def test_junction_of_two_fins():
    j = sizing.junction(2)
    assert j["asej"] == near(1.836e-15, rel=1e-12)
    assert j["adej"] == near(1.836e-15, rel=1e-12)
    assert j["psej"] == near(122e-9, rel=1e-12)
    assert j["pdej"] == near(122e-9, rel=1e-12)
    one = sizing.junction(1)
    assert one["asej"] == near(j["asej"] / 2, rel=1e-12)
    assert one["psej"] == near(95e-9, rel=1e-12)


def test_device_params_string():
    assert sizing.device_params(2) == \
        "nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9"
    assert sizing.device_params(1) == \
        "nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9"


@pytest.mark.parametrize("bad", [0, -1, 2.5, "2", True, None])
def test_junction_rejects_bad_fin_counts(bad):
    with pytest.raises(ValueError):
        sizing.junction(bad)


def test_engineering_form():
    assert sizing.eng(1.836e-15) == "1.836e-15"
    assert sizing.eng(9.18e-16) == "918e-18"
    assert sizing.eng(1.22e-7) == "122e-9"
    assert sizing.eng(-4.7e3) == "-4.7e3"
    assert sizing.eng(0.5) == "500e-3"
    assert sizing.eng(999.9999e-9) == "1e-6"
    with pytest.raises(ValueError):
        sizing.eng(float("nan"))


def test_cli_junction(capsys):
    assert sizing.main(["--junction", "1", "4"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [sizing.device_params(1), sizing.device_params(4)]
    assert sizing.main(["--junction", "0"]) != 0


# --- formulas and the data reader on signals with known answers ----------------------------
def test_derived_figures_known_answer():
    one = np.array([1.0])
    d = sizing.derive(0.35, 0.5 * one, 4e-5 * one, 2e-4 * one, 1e-5 * one, 1e-16 * one,
                      5e-17 * one, 0.25 * one, 0.2 * one, nfin=2)
    assert d["id"][0] == near(2e-5)
    assert d["gm"][0] == near(1e-4)
    assert d["gm_id"][0] == near(5.0)
    assert d["gain"][0] == near(20.0)
    assert d["ft"][0] == near(2e-4 / (2 * math.pi * 1e-16))
    assert d["tau"][0] == near(0.5e-12)
    assert d["t_fo4"][0] == near(math.log(2) * (2 / 2e-4) * (4e-16 + 5e-17))


def _fake_sweep(pol, rows=None):
    """Raw columns as ngspice writes them for one VDS at tt: exponential ID, polarity pol."""
    vgs = sizing.vgs_grid(TT)
    ids = 1e-7 * np.exp(vgs / 0.05)
    gm = ids / 0.05
    cols = [pol * vgs, pol * ids, gm, 0.05 * gm, np.full_like(vgs, 5e-17),
            np.full_like(vgs, 3e-17), pol * np.full_like(vgs, 0.25), np.full_like(vgs, 0.1),
            np.full_like(vgs, 25.0)]
    data = np.column_stack(cols)
    return data if rows is None else data[:rows]


def _write_wrdata(path, data, names=NAMES):
    with open(path, "w") as fh:
        fh.write(" v-sweep " + " ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{v: .8e}" for v in row) + "\n")


def test_pmos_table_has_positive_magnitudes(tmp_path):
    path = tmp_path / "p.txt"
    _write_wrdata(path, _fake_sweep(-1))
    curve = sizing.curve_from_data("pmos_lvt", TT, 0.35, sizing.read_wrdata(path, NAMES), 2)
    for key in ("vgs", "id", "gm", "gds", "gm_id", "gain", "cgg", "cdd", "ft", "vth"):
        assert np.all(curve[key] > 0), key
    assert curve["vgs"][0] == near(0.1) and curve["vgs"][-1] == near(0.7)
    assert curve["gm_id"] == near(np.full(61, 20.0))


def test_swapped_current_sign_raises():
    with pytest.raises(SizingError, match="sign"):
        sizing.curve_from_data("pmos_lvt", TT, 0.35, _fake_sweep(+1) * [-1, 1, 1, 1, 1, 1, 1,
                                                                          1, 1], 2)
    with pytest.raises(SizingError, match="sign"):
        sizing.curve_from_data("nmos_lvt", TT, 0.35, _fake_sweep(-1) * [-1, 1, 1, 1, 1, 1, 1,
                                                                          1, 1], 2)


def test_short_sweep_raises():
    with pytest.raises(SizingError, match="stopped short"):
        sizing.curve_from_data("nmos_lvt", TT, 0.35, _fake_sweep(+1, rows=60), 2)


def test_wrong_temperature_raises():
    data = _fake_sweep(+1)
    data[:, -1] = 27.0
    with pytest.raises(SizingError, match="temperature"):
        sizing.curve_from_data("nmos_lvt", TT, 0.35, data, 2)


def test_garbled_data_file_raises(tmp_path):
    good = tmp_path / "good.txt"
    _write_wrdata(good, _fake_sweep(+1))
    assert sizing.read_wrdata(good, NAMES).shape == (61, 9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(SizingError, match="not numbers"):
        sizing.read_wrdata(garbled, NAMES)
    with pytest.raises(SizingError, match="columns"):
        sizing.read_wrdata(good, NAMES[::-1])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SizingError, match="empty"):
        sizing.read_wrdata(empty, NAMES)
    with pytest.raises(SizingError, match="no data file"):
        sizing.read_wrdata(tmp_path / "absent.txt", NAMES)


def test_at_gm_over_id_known_answer():
    vgs = np.round(np.arange(61) * 0.01 + 0.1, 6)
    falling = {"vgs": vgs, "gm_id": 30 - 40 * (vgs - 0.1), "id": vgs * 1e-5}
    p = sizing.at_gm_over_id(falling, 14.0)
    assert p["vgs"] == near(0.5)
    assert p["id"] == near(5e-6)
    assert sizing.at_gm_over_id(falling, 31.0) is None  # above the peak
    assert sizing.at_gm_over_id(falling, 2.0) is None  # needs VGS beyond the sweep
    # peak inside the sweep: the strong-inversion crossing, not the rising one
    humped = {"vgs": vgs, "gm_id": 30 - 400 * (vgs - 0.2) ** 2}
    assert sizing.at_gm_over_id(humped, 26.0)["vgs"] == near(0.3)
    with pytest.raises(SizingError):
        sizing.at_gm_over_id({"vgs": vgs[::-1], "gm_id": falling["gm_id"][::-1]}, 14.0)


def test_vgs_grid_ends_at_vdd_of_each_corner():
    for name, points in (("tt", 61), ("ss", 58), ("ff", 65)):
        corner = sizing.CORNERS[name]
        grid = sizing.vgs_grid(corner)
        assert len(grid) == points and grid[0] == near(0.1) and grid[-1] == near(corner.vdd)
        assert np.all(np.diff(grid) > 0)
    deck = sizing.sweep_deck("pmos_lvt", sizing.CORNERS["ss"], Path("m.pm"), [0.35], 2)
    assert "dc vg -0.1 -0.66 -0.01" in deck and "dc vg -0.665 -0.665 -0.01" in deck
    assert ".temp 85" in deck and "alter vd dc = -0.35" in deck
