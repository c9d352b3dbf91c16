"""The best-code search on the model (pilark.benches.best_codes): its eye against the statistical
eye's, a synthetic case with a known optimum, the picks in both orders, bad inputs, and the stated
residual offsets against the run that printed them."""
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfcinv

from pilark.benches import best_codes as bc
from pilark.model import pulse, stated, stateye

UI = pulse.UI
DT = 0.25e-12
T_S = 1000 * DT                 # 250 ps: the instant, on the grid
N_T = 40_000                    # 10 ns of pulse
H0 = 0.1                        # V, the main cursor
SIGMA = 1.5e-3                  # V rms noise


def tables():
    """Synthetic tables, every (A, tau) pair distinct: w1(t) = 0.5 mV t, A(r, m) = m (0.2 + 0.05 r)
    mV, tau(r, c) = 10 ps + 3 ps (8 r + c)."""
    w1 = 0.5e-3 * np.arange(64)
    amp = np.array([[m * (0.2 + 0.05 * r) * 1e-3 for m in range(64)] for r in range(8)])
    tau = np.array([[10e-12 + 3e-12 * (8 * r + c) for c in range(8)] for r in range(8)])
    return bc.Tables(w1=w1, amp=amp, tau=tau)


def cursor_pulse(h0, h1, a_iir, tau, extra=()):
    """A pulse that is 0 on the grid but at the cursors t_s + k UI: h_0, h_1, and from k = 2 the
    IIR tap's own kernel at (a_iir, tau) (so that tap and IIR can cancel it exactly), plus
    `extra` {k: added value}."""
    t = np.arange(N_T) * DT
    p = np.zeros(N_T)
    step = int(round(UI / DT))
    i0 = int(round(T_S / DT))
    p[i0] = h0
    p[i0 + step] = h1
    for k in range(2, 101):
        p[i0 + k * step] = float(pulse.iir_kernel(k, a_iir, tau))
    for k, v in dict(extra).items():
        p[i0 + k * step] += v
    return t, p


def known():
    """The known optimum: tap 9, IIR m 37, r 4, c 2 of tables()."""
    tb = tables()
    tap, m, r, c = 9, 37, 4, 2
    t, p = cursor_pulse(H0, 3.0 * tb.w1[tap], tb.amp[r, m], tb.tau[r, c])
    return tb, (tap, m, r, c), t, p


OFFS = {"off8": (8e-3,) * 3, "offm": (12e-3, 2.5e-3, 12e-3)}


def test_instant_eye_matches_the_statistical_eye():
    """With jitter and a compressing front end, the search's heights at phase 0 are stat_eye's
    within 0.02 mV (its one approximation: the first cursor's share of the Gaussian)."""
    rng = np.random.default_rng(3)
    t, p = cursor_pulse(H0, 0.03, 0.02, 60e-12, extra={-1: -0.004, 3: 0.003})
    # smooth it so that the jitter reads slopes, not steps
    kern = np.exp(-0.5 * (np.arange(-80, 81) * DT / 6e-12) ** 2)
    p = np.convolve(p, kern / kern.max(), mode="same")
    for w1, a, tau in ((0.011, 0.018, 55e-12), (0.004, 0.03, 90e-12)):
        e = stateye.stat_eye(t, p, T_S, w1, a, tau, noise_rms=SIGMA, jitter_rms=0.5e-12, offset=0.0,
                             v_sat=0.25, gain=1.0)
        ie = bc.InstantEye(t, p, T_S, noise_rms=SIGMA, jitter_rms=0.5e-12, v_sat=0.25, gain=1.0)
        h = ie.heights([w1, float(rng.uniform(0, 0.02))], a, tau)
        for ri, rate in enumerate(bc.RATES):
            assert np.allclose(h[ri, 0], e.heights_at(rate, 0.0), atol=2e-5), (rate, h[ri, 0],
                                                                                 e.heights_at(rate, 0.0))


def test_clean_eye_height_is_the_level_spacing_less_the_noise():
    """No ISI, no jitter, linear: the middle eye is 2 h0 / 3 - 2 sigma Q^-1(2 eps) (the level
    next to it alone; a factor of 2 in the spacing or the noise fails)."""
    t, p = cursor_pulse(H0, 0.0, 0.0, 50e-12)
    ie = bc.InstantEye(t, p, T_S, noise_rms=SIGMA, jitter_rms=0.0)
    h = ie.heights([0.0], 0.0, 50e-12)
    for ri, rate in enumerate(bc.RATES):
        q_inv = math.sqrt(2.0) * float(erfcinv(2.0 * 2.0 * rate))
        want = 2.0 * H0 / 3.0 - 2.0 * SIGMA * q_inv
        assert h[ri, 0, 1] == pytest.approx(want, abs=5e-5)
        # the outer eyes: the same spacing, the outer level's tail one-sided too
        assert h[ri, 0, 0] == pytest.approx(h[ri, 0, 2], abs=1e-9)
        assert h[ri, 0, 0] == pytest.approx(want, abs=5e-5)


def test_search_finds_the_known_optimum():
    """The pulse that tap 9 and IIR (37, 4, 2) cancel exactly: the search picks them at both
    rates and offsets (3 w1 taken as w1 or 6 w1, or the IIR added, would pick other codes)."""
    tb, (tap, m, r, c), t, p = known()
    eyes = {(7, 7): bc.InstantEye(t, p, T_S, noise_rms=SIGMA, jitter_rms=0.0)}
    res = bc.search(eyes, tb, OFFS)
    t0, p0 = cursor_pulse(H0, 0.0, 0.0, 50e-12)        # what a cancelled pulse leaves
    clean = bc.InstantEye(t0, p0, T_S, noise_rms=SIGMA, jitter_rms=0.0).heights([0.0], 0.0, 50e-12)
    for (rate, name), b in res.best.items():
        assert (b.rd, b.cd, b.tap, b.m, b.r, b.c) == (7, 7, tap, m, r, c), (rate, name, b)
        ri = bc.RATES.index(rate)
        assert b.height == pytest.approx(float(bc.worst_eye(clean[ri, 0], OFFS[name])), abs=1e-6)
        assert res.edge_best[(rate, name)] == 0
        assert res.tap_local_maxima[(rate, name)] == 1
    assert res.points > res.coarse_points


@pytest.mark.parametrize("order", [0, 1])
def test_search_picks_the_better_ctle_code_in_either_order(order):
    """Two CTLE codes, one with an extra pre-cursor that no code cancels: the clean one wins
    whichever comes first."""
    tb, (tap, m, r, c), t, p = known()
    _t, p_bad = cursor_pulse(H0, 3.0 * tb.w1[tap], tb.amp[r, m], tb.tau[r, c], extra={-1: 0.01})
    good = bc.InstantEye(t, p, T_S, noise_rms=SIGMA, jitter_rms=0.0)
    bad = bc.InstantEye(t, p_bad, T_S, noise_rms=SIGMA, jitter_rms=0.0)
    eyes = {(3, 7): bad, (7, 7): good} if order == 0 else {(7, 7): good, (3, 7): bad}
    res = bc.search(eyes, tb, {"off8": OFFS["off8"]}, rates=(1e-6,))
    b = res.best[(1e-6, "off8")]
    assert (b.rd, b.cd, b.tap, b.m, b.r, b.c) == (7, 7, tap, m, r, c)


def test_worst_eye_takes_each_eyes_own_offset():
    h = np.array([0.030, 0.020, 0.030])
    assert bc.worst_eye(h, (0.008, 0.008, 0.008)) == pytest.approx(0.004)
    # the middle eye's small offset leaves the outer eyes worst, and the other way round
    assert bc.worst_eye(h, (0.012, 0.0025, 0.012)) == pytest.approx(0.006)
    assert bc.worst_eye(h, (0.0025, 0.012, 0.0025)) == pytest.approx(-0.004)


def test_local_maxima_in_both_orders():
    assert bc._axis_maxima([1.0, 3.0, 2.0, 0.0]) == 1
    assert bc._axis_maxima([0.0, 2.0, 3.0, 1.0]) == 1
    assert bc._axis_maxima([3.0, 1.0, 2.0, 0.0]) == 2
    assert bc._axis_maxima([0.0, 2.0, 1.0, 3.0]) == 2
    line = lambda k: [k - 1, k + 1]
    assert bc.local_maxima({0: 1.0, 1: 3.0, 2: 2.0}, line) == [1]
    assert bc.local_maxima({0: 2.0, 1: 3.0, 2: 1.0}, line) == [1]
    assert bc.local_maxima({0: 3.0, 1: 1.0, 2: 2.0}, line) == [0, 2]
    assert bc.local_maxima({0: 2.0, 1: 1.0, 2: 3.0}, line) == [2, 0]


def test_jitter_rows_are_stat_eyes():
    ph, w = bc.jitter_rows(0.5e-12)
    assert w.sum() == pytest.approx(1.0)
    assert len(ph) % 2 == 1 and ph[len(ph) // 2] == 0.0
    assert ph[-1] >= stateye.JITTER_SIGMAS * 0.5e-12 - 1e-18
    assert np.allclose(ph, -ph[::-1])
    assert bc.jitter_rows(0.0)[0].tolist() == [0.0]


def test_bad_inputs_raise():
    tb, _codes, t, p = known()
    with pytest.raises(ValueError):
        bc.InstantEye(t, np.where(t > 1e-9, np.nan, p), T_S, noise_rms=SIGMA, jitter_rms=0.0)
    with pytest.raises(ValueError):
        bc.InstantEye(t, p, t[-1], noise_rms=SIGMA, jitter_rms=0.0)
    with pytest.raises(ValueError):
        bc.InstantEye(t, p, T_S, noise_rms=0.0, jitter_rms=0.0)
    with pytest.raises(ValueError):
        bc.InstantEye(t[:-1], p, T_S, noise_rms=SIGMA, jitter_rms=0.0)
    with pytest.raises(ValueError):
        bc.InstantEye(t, -p, T_S, noise_rms=SIGMA, jitter_rms=0.0)     # no positive main cursor
    ie = bc.InstantEye(t, p, T_S, noise_rms=SIGMA, jitter_rms=0.0)
    with pytest.raises(ValueError):
        ie.heights([], 0.01, 50e-12)
    with pytest.raises(ValueError):
        ie.heights([float("nan")], 0.01, 50e-12)
    with pytest.raises(ValueError):
        ie.heights([0.0], -0.01, 50e-12)
    with pytest.raises(ValueError):
        ie.heights([0.0], 0.01, 0.0)
    with pytest.raises(ValueError):
        ie.heights([0.0], 0.01, 50e-12, rates=(0.5,))
    with pytest.raises(ValueError):
        bc.search({}, tb, OFFS)
    with pytest.raises(ValueError):
        bc.search({(7, 7): "not an eye"}, tb, OFFS)
    with pytest.raises(ValueError):
        bc.search({(7, 7): ie}, tb, {"off8": (8e-3, 8e-3)})
    with pytest.raises(ValueError):
        bc.search({(7, 7): ie}, tb, {"off8": (8e-3, float("nan"), 8e-3)})
    with pytest.raises(ValueError):
        bc.search({(7, 7): ie}, tb, {})


def sampler_and_iir():
    samp = ((np.array([0, 4, 8, 16, 24, 32, 48, 63]),
             np.array([0.0, 7.7, 13.0, 19.6, 23.4, 25.9, 29.0, 30.7]) * 1e-3),
            (np.arange(11), np.arange(11) * 1e-3), 0.0)
    tau = np.array([[20e-12 + 10e-12 * (r + c) for c in range(8)] for r in range(8)])
    amp = {(r, m): m * (0.5 + 0.1 * r) * 1e-3 for r in range(8) for m in (0, 8, 16, 32, 48, 63)}
    return samp, (tau, amp, {})


def test_tables_from_the_benches_interpolate_as_realise_does():
    samp, iir = sampler_and_iir()
    tb = bc.Tables.from_benches(samp, iir)
    assert tb.w1[4] == pytest.approx(7.7e-3) and tb.w1[6] == pytest.approx(0.5 * (7.7e-3 + 13.0e-3))
    assert tb.amp[3, 40] == pytest.approx(40 * 0.8e-3)
    assert tb.tau[2, 5] == pytest.approx(90e-12)


def test_tables_from_garbled_benches_raise():
    samp, (tau, amp, ocm) = sampler_and_iir()
    with pytest.raises(ValueError):
        bc.Tables.from_benches(samp, (tau[:7], amp, ocm))
    with pytest.raises(ValueError):
        bc.Tables.from_benches(samp, (-tau, amp, ocm))
    with pytest.raises(ValueError):
        bc.Tables.from_benches(samp, (tau, {k: v for k, v in amp.items() if k[0] != 5}, ocm))
    with pytest.raises(ValueError):
        bc.Tables.from_benches(((np.array([0]), np.array([0.0])), samp[1], 0.0), (tau, amp, ocm))
    with pytest.raises(ValueError):
        bc.Tables.from_benches(None, (tau, amp, ocm))


CASES = Path(__file__).parent / "cases"


def printed_residuals(path):
    """{corner: (residual_offset_mv, residual_outer_mv)} from the copied lines of a mismatch
    bench's log ([corner] headers, `name = value` lines). Raises ValueError when a corner lacks a
    figure or a line is garbled."""
    out, corner = {}, None
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"\[(\w+)\]", line.strip())
        if m:
            corner = m.group(1)
            out[corner] = {}
            continue
        m = re.fullmatch(r"(residual_offset_mv|residual_outer_mv) = ([-+0-9.eE]+)", line.strip())
        if not m or corner is None:
            raise ValueError("garbled line %r" % line)
        out[corner][m.group(1)] = float(m.group(2))
    res = {}
    for c, v in out.items():
        if set(v) != {"residual_offset_mv", "residual_outer_mv"}:
            raise ValueError("corner %s lacks a figure: %s" % (c, sorted(v)))
        res[c] = (v["residual_offset_mv"], v["residual_outer_mv"])
    return res


def test_stated_residual_offsets_hold_what_the_run_printed():
    printed = printed_residuals(CASES / "mismatch_62ad49d.txt")
    assert sorted(printed) == ["ff", "ss", "tt"]
    assert printed == {c: tuple(v) for c, v in stated.RESIDUAL_OFFSETS_MV.items()}
    mid, outer = stated.residual_offsets("ss")
    assert (mid, outer) == pytest.approx((3.2265e-3, 20.8583e-3))
    offs = bc.offset_cases("ss")
    assert offs["offm"] == pytest.approx((20.8583e-3, 3.2265e-3, 20.8583e-3))
    assert offs["off8"] == (stateye.OFFSET_TRIMMED,) * 3


def test_garbled_residual_lines_and_unknown_corners_raise(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("[tt]\nresidual_offset_mv = 2.48\n")
    with pytest.raises(ValueError):
        printed_residuals(bad)
    bad.write_text("[tt]\nresidual_offset_mv = two\nresidual_outer_mv = 11\n")
    with pytest.raises(ValueError):
        printed_residuals(bad)
    with pytest.raises(ValueError):
        stated.residual_offsets("sf")
    with pytest.raises(ValueError):
        bc.offset_cases("xx")


def test_worst_of_takes_the_worst_slice_in_either_order():
    a = {1e-6: np.array([0.030, 0.020, 0.030])}
    b = {1e-6: np.array([0.025, 0.026, 0.025])}
    off = (0.012, 0.0025, 0.012)
    assert bc.worst_of({"a": a, "b": b}, 1e-6, off) == pytest.approx(0.001)
    assert bc.worst_of({"a": b, "b": a}, 1e-6, off) == pytest.approx(0.001)
    assert bc.worst_of({"a": a, "b": b}, 1e-6, (0.008,) * 3) == pytest.approx(0.004)
    with pytest.raises(ValueError):
        bc.worst_of({}, 1e-6, off)


def test_best_code_set_has_one_tap_for_every_slice():
    cc = bc.best_code_set(bc.Best(rd=3, cd=7, tap=4, m=37, r=4, c=7, height=0.01))
    assert (cc.rd, cc.cd, cc.iir_m, cc.iir_r, cc.iir_c) == (3, 7, 37, 4, 7)
    assert set(cc.tap.values()) == {4} and sorted(cc.tap) == list("abcd")


def test_full_grid_holds_every_iir_code_and_the_known_optimum():
    """pilark.benches.best_codes_full.full_grid on the known case: 4033 IIR points (m = 0 once),
    and its best is the cancelling codes, as the search's is."""
    from pilark.benches import best_codes_full
    tb, (tap, m, r, c), t, p = known()
    eye = bc.InstantEye(t, p, T_S, noise_rms=SIGMA, jitter_rms=0.0)
    grid = best_codes_full.full_grid(eye, tb, rates=(1e-6,))
    assert len(grid) == 1 + 8 * 8 * 63
    o = OFFS["off8"]
    key = max(grid, key=lambda k: float(bc.worst_eye(grid[k][0], o).max()))
    assert key == (r, c, m)
    assert int(np.argmax(bc.worst_eye(grid[key][0], o))) == tap
