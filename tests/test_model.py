"""Tests of the pulse-response model: signals with known answers, and garbled inputs."""
import numpy as np
import pytest

from pilark import model

UI = model.UI


def grid(df=50e6, fmax=64e9):
    return np.arange(0, fmax + df / 2, df)


def test_flat_response_gives_the_trapezoid():
    f = grid()
    t, p = model.pulse_from_ac(f, np.ones_like(f, dtype=complex), amplitude=0.6)
    # unit trapezoid: 0.6 V peak, area 0.6 V * 62.5 ps, half-height points at 7.5 ps and 70 ps
    assert np.max(p) == pytest.approx(0.6, rel=0.02)
    assert np.trapezoid(p, t) == pytest.approx(0.6 * UI, rel=0.01)
    half = t[p > 0.3]
    assert half[0] == pytest.approx(7.5e-12, abs=1.5e-12)
    assert half[-1] == pytest.approx(70e-12, abs=1.5e-12)


def test_a_delay_shifts_the_pulse_later():
    f = grid()
    td = 200e-12
    t, p = model.pulse_from_ac(f, np.exp(-2j * np.pi * f * td), amplitude=1.0)
    t0, p0 = model.pulse_from_ac(f, np.ones_like(f, dtype=complex), amplitude=1.0)
    assert t[np.argmax(p)] - t0[np.argmax(p0)] == pytest.approx(td, abs=1e-12)


def test_an_inverting_response_gives_a_negative_pulse():
    f = grid()
    t, p = model.pulse_from_ac(f, -np.ones_like(f, dtype=complex), amplitude=1.0)
    assert np.min(p) == pytest.approx(-1.0, rel=0.02)


def test_garbled_frequency_grids_fail():
    f = grid()
    with pytest.raises(ValueError):
        model.pulse_from_ac(f[1:], np.ones(len(f) - 1), 1.0)          # not from 0 Hz
    bad = f.copy()
    bad[10] += 1e6
    with pytest.raises(ValueError):
        model.pulse_from_ac(bad, np.ones_like(f), 1.0)                # not uniform
    h = np.ones_like(f, dtype=complex)
    h[5] = np.nan
    with pytest.raises(ValueError):
        model.pulse_from_ac(f, h, 1.0)                                # not finite


def test_pre_tap_subtracts_the_next_symbol():
    t = np.arange(0, 2e-9, 0.25e-12)
    p1 = np.exp(-((t - 500e-12) / 40e-12) ** 2)
    p = model.with_pre_tap(t, p1, -0.1)
    # at the main cursor: 0.9 * 1 - 0.1 * p1(t + UI)
    i = np.argmin(abs(t - 500e-12))
    assert p[i] == pytest.approx(0.9 - 0.1 * np.exp(-(UI / 40e-12) ** 2), rel=1e-3)
    # one UI earlier the pre-cursor is reduced by 0.1 of the main cursor
    j = np.argmin(abs(t - (500e-12 - UI)))
    assert p[j] == pytest.approx(0.9 * p1[j] - 0.1, rel=1e-3)
    with pytest.raises(ValueError):
        model.with_pre_tap(t, p1, +0.1)


def test_iir_fit_recovers_a_known_tail():
    k = np.arange(-2, 60)
    h = np.where(k == 0, 0.1, 0.0) + np.where(k == 1, 0.03, 0.0) + model.iir_kernel(k, 0.02, 120e-12)
    a, tau, res = model.fit_iir(k, h, taus=[40e-12, 80e-12, 120e-12, 200e-12, 300e-12])
    assert tau == pytest.approx(120e-12)
    assert a == pytest.approx(0.02, rel=1e-6)
    assert res < 1e-9


def test_iir_kernel_starts_at_the_second_post_cursor():
    g = model.iir_kernel(np.arange(0, 6), 1.0, UI)
    assert g[0] == 0 and g[1] == 0
    assert g[2] == pytest.approx(1 - np.exp(-1))
    assert g[3] == pytest.approx((1 - np.exp(-1)) * np.exp(-1))


def test_iir_response_matches_its_kernel_at_the_decisions():
    t_s = 30e-12
    k = np.arange(2, 8)
    q = model.iir_response(t_s + k * UI, 0.05, 90e-12, t_s)
    assert np.allclose(q, model.iir_kernel(k, 0.05, 90e-12))
    assert model.iir_response(np.array([t_s + 0.5 * UI]), 0.05, 90e-12, t_s)[0] == 0.0


def test_peak_distortion_eye():
    k = np.arange(-1, 4)
    h = np.array([0.01, 0.3, 0.06, 0.0, 0.0])
    # FIR cancels h1 exactly (w1 = 0.02 per unit of 2L-3): only the pre-cursor remains
    assert model.peak_distortion_eye(k, h, 0.02, 0.0, 100e-12) == pytest.approx(0.2 - 0.02)
    # without the FIR tap the eye loses 2 * 0.06 more
    assert model.peak_distortion_eye(k, h, 0.0, 0.0, 100e-12) == pytest.approx(0.2 - 0.02 - 0.12)
    # a FIR tap of the wrong sign makes it worse than none
    assert model.peak_distortion_eye(k, h, -0.02, 0.0, 100e-12) < 0.2 - 0.14


def test_decisions_use_the_previous_symbol():
    y = np.array([0.05, 0.05])
    prev = np.array([3, 0])        # 2L-3 = +3 and -3
    u1, u2, u3 = model.decisions(y, prev, 0.02, (-0.1, 0.0, 0.1))
    # after a level-3 symbol: 0.05 - 0.06 = -0.01 -> level 1; after level 0: 0.11 -> level 3
    assert list(u1) == [1, 1] and list(u2) == [0, 1] and list(u3) == [0, 1]
