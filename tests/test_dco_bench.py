"""Tests of the dco bench's measurement (pilark.dco_bench): period, phase spacing, duty, current,
fine steps, the coarse pick, supply sensitivity, the bank cells read from the netlist and the whole
analysis of a waveform file, on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from pilark import dco_bench as d
from pilark.measure import MeasurementError, WaveformError

PS = 1e-12
T = 250 * PS
VDD = 0.7
ROOT = Path(__file__).resolve().parent.parent


def _phase(t, delay, period=T, high=0.5, edge=10 * PS):
    """A trapezoid 0 / VDD clock: rises through VDD/2 at delay (mod period), high for high x period."""
    x = np.mod(t - delay + edge / 2, period)
    up = np.clip(x / edge, 0, 1)
    down = np.clip((x - high * period) / edge, 0, 1)
    return VDD * (up - down)


def _phases(t, errors=None, period=T):
    errors = errors or {}
    return [_phase(t, k * period / 8 + errors.get(k, 0.0), period) for k in range(8)]


T_AX = np.arange(0, 3.2e-9, 0.25 * PS)


# --- period, window, drift ----------------------------------------------------------------

def test_period_of_a_known_clock_and_window_counts():
    r = d.rising_edges(T_AX, _phase(T_AX, 30 * PS), VDD / 2)
    w = d.window(r, 2, 6)
    assert w.size == 7
    assert w[0] == pytest.approx(30 * PS + 2 * T, abs=0.01 * PS)
    assert d.mean_period(w) == pytest.approx(T, rel=1e-6)        # not T/2 (falls) nor 2T
    f = d.falling_edges(T_AX, _phase(T_AX, 30 * PS), VDD / 2)
    assert f[0] == pytest.approx(30 * PS + T / 2, abs=0.01 * PS)  # falls half a period after rises


def test_window_too_few_edges_or_garbled_raises():
    r = d.rising_edges(T_AX, _phase(T_AX, 0.0), VDD / 2)
    with pytest.raises(MeasurementError, match="edges"):
        d.window(r, 4, r.size)
    with pytest.raises(MeasurementError):
        d.window(r[::-1], 0, 3)
    with pytest.raises(MeasurementError):
        d.window(r, 0, 0)
    with pytest.raises(MeasurementError):
        d.rising_edges(T_AX, np.zeros_like(T_AX), VDD / 2)


def test_drift_sign_and_size():
    w = np.cumsum([0, 100, 100, 100, 101, 101, 101]) * PS    # second half 1 % longer
    assert d.drift_ppm(w) == pytest.approx(1e6 * 1 / 100.5, rel=1e-9)
    assert d.drift_ppm(w[::-1] * -1) == pytest.approx(-1e6 * 1 / 100.5, rel=1e-9)
    with pytest.raises(MeasurementError):
        d.drift_ppm([0.0, 1.0])


# --- spacing and duty ----------------------------------------------------------------------

def _spacing(errors):
    ph = _phases(T_AX, errors)
    rises = [d.rising_edges(T_AX, v, VDD / 2) for v in ph]
    w0 = d.window(rises[0], 2, 6)
    return d.phase_spacing(rises, w0), d.mean_period(w0)


def test_spacing_of_eight_even_phases_and_one_late():
    sp, per = _spacing({})
    assert np.allclose(sp, T / 8, atol=0.01 * PS)
    assert sp.sum() == pytest.approx(per, rel=1e-9)
    sp, per = _spacing({3: 0.6 * PS})                # phase 3 late: pair 2-3 longer, 3-4 shorter
    assert sp[2] - T / 8 == pytest.approx(0.6 * PS, abs=0.01 * PS)
    assert sp[3] - T / 8 == pytest.approx(-0.6 * PS, abs=0.01 * PS)
    assert d.spacing_error(sp, per) == pytest.approx(0.6 * PS, abs=0.01 * PS)


def test_spacing_error_picks_the_worst_in_both_orders():
    base = np.full(8, T / 8)
    a = base.copy()
    a[1] += 0.3 * PS
    a[5] -= 0.7 * PS
    assert d.spacing_error(a, T) == pytest.approx(0.7 * PS, rel=1e-9)
    assert d.spacing_error(a[::-1], T) == pytest.approx(0.7 * PS, rel=1e-9)
    with pytest.raises(MeasurementError):
        d.spacing_error(a[:7], T)
    with pytest.raises(MeasurementError):
        d.spacing_error(a, 0.0)


def test_spacing_phases_out_of_order_raise():
    ph = _phases(T_AX)
    swapped = [ph[0], ph[2], ph[1]] + ph[3:]         # phases 1 and 2 swapped
    rises = [d.rising_edges(T_AX, v, VDD / 2) for v in swapped]
    with pytest.raises(MeasurementError, match="order"):
        d.phase_spacing(rises, d.window(rises[0], 2, 6))
    backwards = [ph[0]] + ph[1:][::-1]               # the ring running the other way
    rises = [d.rising_edges(T_AX, v, VDD / 2) for v in backwards]
    with pytest.raises(MeasurementError):
        d.phase_spacing(rises, d.window(rises[0], 2, 6))
    with pytest.raises(MeasurementError):
        d.phase_spacing(rises[:7], d.window(rises[0], 2, 6))


def test_duty_known_and_garbled():
    v = _phase(T_AX, 20 * PS, high=0.42)
    r, f = d.rising_edges(T_AX, v, VDD / 2), d.falling_edges(T_AX, v, VDD / 2)
    assert d.duty(r, f, d.window(r, 1, 5)) == pytest.approx(0.42, abs=1e-4)
    v2 = 0.7 - v                                     # the complement: 58 %
    r2, f2 = d.rising_edges(T_AX, v2, VDD / 2), d.falling_edges(T_AX, v2, VDD / 2)
    assert d.duty(r2, f2, d.window(r2, 1, 5)) == pytest.approx(0.58, abs=1e-4)
    with pytest.raises(MeasurementError, match="falling"):
        d.duty(r, np.array([]), d.window(r, 1, 5))


def test_mean_current_window():
    t = np.linspace(0, 2e-9, 2001)
    i = -100e-6 + 50e-6 * np.sin(2 * np.pi * t / T)
    assert d.mean_current(t, i, 0.5e-9, 1.5e-9) == pytest.approx(-100e-6, rel=1e-4)   # 4 whole periods
    with pytest.raises(MeasurementError):
        d.mean_current(t, i, 1.5e-9, 2.5e-9)


# --- steps, pick, sensitivity ----------------------------------------------------------------

def test_steps_and_largest_in_both_orders():
    f0 = 4e9
    s = d.steps_ppm({127: f0, 128: f0 * (1 - 180e-6), 129: f0 * (1 - 180e-6) * (1 - 50e-6)})
    assert s[127] == pytest.approx(-180, rel=1e-6)
    assert s[128] == pytest.approx(-50, rel=1e-6)
    assert d.largest_step(s) == pytest.approx(180, rel=1e-6)
    s2 = d.steps_ppm({127: f0, 128: f0 * (1 - 50e-6), 129: f0 * (1 - 50e-6) * (1 + 180e-6)})
    assert d.largest_step(s2) == pytest.approx(180, rel=1e-6)   # the worst last, and positive
    with pytest.raises(MeasurementError):
        d.steps_ppm({127: f0, 129: f0})
    with pytest.raises(MeasurementError):
        d.steps_ppm({127: f0, 128: -f0})


def test_pick_coarse_on_a_linear_period():
    # 1/f = 150 ps + 3 ps x code; 250 ps at code 33.3
    sweep = {c: (1 / ((150 + 3 * c) * PS - 1 * PS), 1 / ((150 + 3 * c) * PS + 1 * PS)) for c in (0, 32, 63)}
    assert d.pick_coarse(sweep) == 33
    assert d.pick_coarse(sweep, f_target=1 / (200 * PS)) == 17
    with pytest.raises(MeasurementError, match="outside"):
        d.pick_coarse(sweep, f_target=1e9)
    bad = dict(sweep)
    bad[63] = sweep[0]
    with pytest.raises(MeasurementError):
        d.pick_coarse(bad)
    with pytest.raises(MeasurementError):
        d.pick_coarse({0: sweep[0]})


def test_supply_sensitivity_sign_and_scale():
    f0 = 4e9
    assert d.sensitivity_ppm_per_mv(f0 * (1 - 1e-3), f0 * (1 + 1e-3), f0, 0.010) == pytest.approx(100, rel=1e-9)
    assert d.sensitivity_ppm_per_mv(f0 * (1 + 1e-3), f0 * (1 - 1e-3), f0, 0.010) == pytest.approx(-100, rel=1e-9)
    with pytest.raises(MeasurementError):
        d.sensitivity_ppm_per_mv(f0, f0, f0, 0.0)


# --- netlist, header and initial state -------------------------------------------------------

NET = """.subckt dco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 vdd vss
NR0p ph5 ph0 vdd vdd pmos_lvt nfin=8 l=21n
CC0P0 ph0 xc0p0 {0.342e-15*cscale}
NC0P0 xc0p0 c0 vss vss nmos_lvt nfin=1 l=21n
CwC0P0 xc0p0 vss {cwire}
CF7P3 ph3 xf7p3 {0.1727e-15*cscale}
NF7P3 xf7p3 f7 vss vss nmos_lvt nfin=2 l=21n
.ends dco
"""


def test_bank_cells_from_a_netlist_and_the_real_one():
    cells = d.bank_cells(NET)
    assert {(c.node, c.ring, c.bit, c.nfin) for c in cells} == {("xc0p0", "ph0", "c0", 1), ("xf7p3", "ph3", "f7", 2)}
    assert [c.c for c in cells if c.bit == "c0"][0] == pytest.approx(0.342e-15)
    real = d.bank_cells((ROOT / "circuits" / "dco.sp").read_text())
    assert len(real) == 8 * 6 + 3 + 31                 # 6 coarse bits a node; fine: 3 cells and 31 U
    assert sum(1 for c in real if c.bit == "f7") == 16
    with pytest.raises(MeasurementError):
        d.bank_cells(NET.replace(".subckt dco", ".subckt other"))
    with pytest.raises(MeasurementError):
        d.bank_cells(NET.replace("nmos_lvt nfin=1", "pmos_lvt nfin=1").replace("f7 vss", "vss vss"))


def test_initial_state_sets_only_off_cells():
    cells = d.bank_cells(NET)
    ic = d.initial_state(cells, 1, 0, VDD, 1.0, 1.5e-16)      # c0 on, f7 off
    assert "xdco.xc0p0" not in ic and "v(xdco.xf7p3)=" in ic
    assert "v(ph0)=0.7" in ic and "v(ph4)=0 " in ic
    ic2 = d.initial_state(cells, 0, 128, VDD, 1.0, 1.5e-16)   # c0 off (ph0 high), f7 on
    assert "v(xdco.xc0p0)=" in ic2 and "xf7p3" not in ic2
    with pytest.raises(ValueError):
        d.bit_levels(64, 0)


def test_header_param():
    h = "* tt\n.param vdd=0.7\n.param cscale=1.1\n.param cwire=1.5e-16\n"
    assert d.header_param(h, "cscale") == pytest.approx(1.1)
    assert d.header_param(h, "cwire") == pytest.approx(1.5e-16)
    with pytest.raises(MeasurementError):
        d.header_param(h, "rscale")
    with pytest.raises(MeasurementError):
        d.header_param(h + ".param cscale=1.2\n", "cscale")
    with pytest.raises(MeasurementError):
        d.header_param(h.replace("1.1", "{x}"), "cscale")


# --- the whole analysis of a waveform file ---------------------------------------------------

def _write(path, t, ph, i, names=None):
    names = names or ["time"] + ["v(ph%d)" % k for k in range(8)] + ["i(vdco)"]
    cols = np.column_stack([t] + ph + [i])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in cols:
            fh.write(" ".join("%.12e" % x for x in row) + "\n")


def test_analyse_known_waveforms(tmp_path):
    t = np.arange(0, 3.2e-9, 0.5 * PS)
    ph = _phases(t, {5: -0.4 * PS})                 # phase 5 early by 0.4 ps
    p = tmp_path / "w.txt"
    _write(p, t, ph, np.full(t.size, -120e-6))
    r = d.analyse(p, VDD, t[-1], 10, 128, 0.0, 1.0)
    assert r.f == pytest.approx(4e9, rel=1e-6)
    assert r.spacing_err == pytest.approx(0.4 * PS, abs=0.02 * PS)
    assert r.duty_min == pytest.approx(0.5, abs=1e-3) and r.duty_max == pytest.approx(0.5, abs=1e-3)
    assert r.idd == pytest.approx(120e-6, rel=1e-9)                 # drawn from the supply: positive
    assert abs(r.drift_ppm) < 1


def test_analyse_missing_or_short_raises(tmp_path):
    t = np.arange(0, 3.2e-9, 0.5 * PS)
    ph = _phases(t)
    p = tmp_path / "w.txt"
    _write(p, t, ph, np.full(t.size, -1e-4),
           names=["time"] + ["v(ph%d)" % k for k in range(7)] + ["v(phx)", "i(vdco)"])
    with pytest.raises(WaveformError):
        d.analyse(p, VDD, t[-1], 0, 0, 0.0, 1.0)
    _write(p, t, ph, np.full(t.size, -1e-4))
    with pytest.raises(WaveformError):
        d.analyse(p, VDD, 2 * t[-1], 0, 0, 0.0, 1.0)             # the run stopped short
    short = t < 1.5e-9
    _write(p, t[short], [v[short] for v in ph], np.full(short.sum(), -1e-4))
    with pytest.raises(MeasurementError, match="edges"):
        d.analyse(p, VDD, t[short][-1], 0, 0, 0.0, 1.0)          # too few periods


# --- jitter functions ------------------------------------------------------------------------

def test_period_jitter_known_and_too_short():
    rng = np.random.default_rng(7)
    p = T + 0.2 * PS * rng.standard_normal(4000)      # independent periods: sigma 0.2 ps
    w = np.concatenate([[0.0], np.cumsum(p)])
    pj, cc = d.period_jitter(w)
    assert pj == pytest.approx(0.2 * PS, rel=0.05)
    assert cc == pytest.approx(np.sqrt(2) * 0.2 * PS, rel=0.05)   # differences of independent periods
    with pytest.raises(MeasurementError):
        d.period_jitter(w[:3])


def test_held_sigma_scale():
    # S = 2 sigma^2 t: 1e-23 A^2/Hz held 1 ps -> sigma = sqrt(5e-12) A
    assert d.held_sigma(1e-23, 1e-12) == pytest.approx(np.sqrt(5e-12), rel=1e-12)
    assert d.held_sigma(4e-23, 1e-12) == pytest.approx(2 * np.sqrt(5e-12), rel=1e-12)  # not 4x
    with pytest.raises(MeasurementError):
        d.held_sigma(0.0, 1e-12)


def test_node_drivers_of_the_real_ring():
    net = (ROOT / "circuits" / "dco.sp").read_text()
    drv = d.node_drivers(net, "ph5")                   # ring inverter from ph0, cross pair from ph1
    assert sorted(l.split()[2] for l in drv) == ["ph0", "ph0", "ph1", "ph1"]
    for k in range(8):
        assert len(d.node_drivers(net, "ph%d" % k)) == 4
    with pytest.raises(MeasurementError):
        d.node_drivers(net, "ph9")


def _power_corner(tmp_path):
    from pilark.spice import Corner
    hdr = tmp_path / "header.spice"
    hdr.write_text(".param vdd=0.7\n.param cscale=1.0\n.param cwire=1.5e-16\n")
    net = Path(__file__).resolve().parent.parent / "circuits" / "dco.sp"
    return Corner(name="tt", vdd=0.7, temp=25.0, header=hdr, netlist=net, workdir=tmp_path / "dco")


def test_power_run_takes_the_reset_code_and_refuses_a_run_without_current(tmp_path, monkeypatch):
    seen = []

    def fake(self, coarse, fine, f_guess, dv=0.0, high=None):
        seen.append((coarse, fine))
        return d.RunResult(coarse, fine, dv, fake.f, 0.05e-12, 0.5, 0.5, fake.idd, 1.0, 1.0)

    monkeypatch.setattr(d.Bench, "simulate", fake)
    c = _power_corner(tmp_path)
    fake.f, fake.idd = 4.01e9, 392e-6
    r = d.power_run(c)
    assert seen == [d.RESET_CODE] == [(20, 128)] and r.idd == 392e-6 and c.workdir.is_dir()
    d.power_run(c, (31, 7))
    assert seen[-1] == (31, 7)
    for f, idd in ((4e9, float("nan")), (4e9, 0.0), (4e9, -1e-4), (float("nan"), 392e-6), (0.0, 392e-6)):
        fake.f, fake.idd = f, idd
        with pytest.raises(MeasurementError):
            d.power_run(c)
