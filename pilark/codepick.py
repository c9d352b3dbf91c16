"""The model picks the lane's codes from the block benches of its corner.

CTLE code, per-slice FIR tap, IIR amplitude and time constant, and the thresholds at two thirds of
the outer level, by the peak-distortion eye of the pulse-response model (pilark.model).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from pilark import measure, model
from pilark.bench import SLICES, Codes
from pilark.blocks import code_for, value_at

# ---------------------------------------------------------------------------------------------
# 3. The model picks the codes

@dataclass
class Picked:
    codes: Codes
    t_s: float            # sampling instant after a symbol's start at the transmitter
    t: np.ndarray         # pulse response (with the transmitter's pre-cursor tap)
    p: np.ndarray
    w1: dict              # realised first-tap weight per slice (V per unit of 2L-3)
    a_iir: float          # realised IIR amplitude (V at the summer output for a = 1)
    tau: float            # realised IIR time constant
    model_eye_mv: float   # peak-distortion estimate of the smallest eye at these codes
    h0: float


def main_cursor_phase(t, p, t_max=8e-9):
    sel = t < t_max
    i = int(np.argmax(p[sel]))
    return float(t[sel][i])


def pick_codes(fe, samp, iir, pre_tap) -> Picked:
    (tap_codes, w1_tab), (th_codes, vth_tab), _off = samp
    tau_tab, amp_tab, ocm_tab = iir
    taus = sorted({float(x) for x in tau_tab.ravel()})
    best = None
    for (rd, cd), (t, p1, _op) in fe.items():
        p = model.with_pre_tap(t, p1, pre_tap)
        t_s = main_cursor_phase(t, p)
        k, h = model.cursors(t, p, t_s)
        h0 = float(h[k == 0][0])
        if h0 <= 0:
            continue
        # FIR: the sampler subtracts w1 (2L-3) = 3 w1 a, so it cancels h1 with w1 = h1 / 3
        tap = code_for(float(h[k == 1][0]) / 3.0, tap_codes, w1_tab)
        w1 = value_at(tap, tap_codes, w1_tab)
        # IIR: best (A, tau) on h2.., then the nearest realisable tau and amplitude
        a_fit, tau_fit, _res = model.fit_iir(k, h, taus)
        r, cc = np.unravel_index(int(np.argmin(np.abs(tau_tab - tau_fit))), tau_tab.shape)
        ms = sorted(m for (rr, m) in amp_tab if rr == r)
        amps = [amp_tab[(r, m)] for m in ms]
        m = code_for(a_fit, ms, amps) if a_fit > 0 else 0
        a_iir = value_at(m, ms, amps)
        tau = float(tau_tab[r, cc])
        eye = model.peak_distortion_eye(k, h, w1, a_iir, tau)
        if best is None or eye > best[0]:
            best = (eye, rd, cd, t, p, t_s, tap, w1, int(r), int(cc), int(m), a_iir, tau, h0)
    if best is None:
        raise measure.SimulationError("no CTLE code gave a positive main cursor")
    eye, rd, cd, t, p, t_s, tap, w1, r, cc, m, a_iir, tau, h0 = best
    codes = Codes(rd=rd, cd=cd, iir_m=m, iir_r=r, iir_c=cc)
    th_top = code_for(2.0 / 3.0 * h0, th_codes, vth_tab)
    th_err = code_for(h0, th_codes, vth_tab)
    for s in SLICES:
        codes.tap[s] = tap
        codes.th[(s, "1")] = -th_top
        codes.th[(s, "2")] = 0
        codes.th[(s, "3")] = th_top
        codes.th[(s, "e")] = th_err
        codes.th[(s, "x")] = 0
    return Picked(codes=codes, t_s=t_s, t=t, p=p, w1={s: w1 for s in SLICES}, a_iir=a_iir,
                  tau=tau, model_eye_mv=eye * 1e3, h0=h0)


CTLE_SEARCH = [(rd, cd) for rd in (0, 3, 7) for cd in (0, 2, 4, 6, 7)]
BASE_IIR = dict(iir_m=16, iir_r=3, iir_c=3)
