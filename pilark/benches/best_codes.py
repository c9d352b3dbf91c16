"""The best codes the blocks allow, by a search of the model's statistical eye at one instant.

The model bench prints the statistical eye (pilark.model.stateye) at the codes the logic trained
to. This module searches the codes that give the widest worst eye at a given sampling instant, so
that the trained eye can be read against the best the blocks allow on the same model. Everything
here is the model's estimate, with stateye's noise, jitter and offset.

The objective. For a CTLE code (rd, cd) with pulse response p (the transmitter's pre-tap applied)
and its sampling instant t_s, a FIR tap code t (first-tap weight w1(t), the sampler bench's table
interpolated, pilark.benches.blocks.value_at) and IIR codes (m, r, c) (amplitude A(r, m), the IIR
bench's table interpolated in m; time constant tau(r, c), the IIR bench's 8 x 8 table), the
height of eye j (j = 0, 1, 2: bottom, middle, top) at error rate eps is stateye's, at phase 0
(the instant itself, the clock's random jitter averaged over the phase):

    H_j(eps) = v_hi,j - v_lo,j - 2 o_j,     S_j(v_lo,j) = eps / 2,   F_j(v_hi,j) = eps / 2

with S_j, F_j the jitter-averaged tails of stateye's equations (its docstring) and o_j the
residual offset of eye j's comparator taken as a worst-case shift. The threshold is not a code
of the search: a threshold anywhere in [v_lo + o, v_hi - o] keeps the rate below eps, as the
statistical eye places it. The figure of a code set is the worst eye, min_j H_j; the four slices
share one pulse and differ only by their tap, so the best code set has one tap for all four and
its worst over slices is its one eye. The heights are computed at o = 0 and the offsets taken
off afterwards (H_j is linear in o_j), so one search serves every offset assumption.

How it is computed (`InstantEye`). stateye's equations at one phase, arranged for many codes:

- the rows: the jitter average's phases phi_m = m D, m = -M .. M (D and M as stat_eye sets them),
  and the levels L = 0 and 1. Levels 3 and 2 are their mirrors: F is odd and F' even, the
  symbols are symmetric, and the IIR's waveform at the main cursor is 0 (it starts a UI after the
  decision), so y_{3-L} has the distribution of -y_L on the grid (the point splits mirror too).
  Hence P(y_3 > v) = P(y_0 < -v), P(y_2 > v) = P(y_1 < -v), the top eye's height is the bottom
  eye's, and the middle eye is symmetric about 0 (its v_hi = -v_lo).
- per row and IIR code: the residuals r_{L,k} = F'(h_0 a_L) h_k - q_k for k != 0, 1 (q: the IIR
  tap's waveform, pilark.model.pulse.iir_response), the distribution of their sum on the grid
  (stateye.isi_pmf for |r| >= dv, the rest as Gaussian variance), the level's mean split onto the
  grid, the Gaussian noise (stateye.gaussian_bins), and the tails with each point's own mass
  halved (stateye's _tails);
- the first cursor, r_{L,1} = F'(h_0 a_L) h_1 - q_1 - 3 w1(t), is the only one the tap moves: its
  four points r_{L,1} a, each split between its two grid points as isi_pmf splits them, shift
  the tails above (a mixture of shifted tails is the tail of the mixture), for every tap at once;
- the crossings by bisection on the voltage grid and the same interpolation in log10 as
  stateye (_crossing_up / _crossing_down).

One approximation against stat_eye: the Gaussian's variance leaves out the first cursor's own
part (the variance its grid split adds, at most dv^2 / 4, taken off the kernel by stat_eye, and,
where |r_{L,1}| < dv, its share (5/9) r_{L,1}^2 of at most 5/9 dv^2), so that one kernel serves
every tap: with dv = sigma_n / 16 the noise's rms differs from stat_eye's by at most 0.11 %. The
tests hold the heights to stat_eye's within 0.02 mV on a synthetic pulse with jitter and
compression; at the bests found on the model bench's folder (below) the search's own height was
within 0.01 mV of stat_eye's. The figures the bench prints at the best codes are stat_eye's own (pilark.benches.codepick.realise,
pilark.model.stateye.slice_eyes), not this evaluation's.

The search (`search`) is in two stages, every FIR tap code 0..63 at every IIR point of both (the
tap moves one cursor only, so the 64 taps of a point share its distributions):

1. every CTLE code given (the codes whose pulse the front-end bench computed: the model bench's
   coarse-then-fine CTLE search, 8 of the 64 codes on the nominal channel, its 3 on the 14 dB
   one) at a coarse IIR grid: r and c in COARSE_R, COARSE_C (step 2) and m in COARSE_M (step 8;
   m = 0, no tap, is one point whatever r and c);
2. boxes of every IIR code about a seed, at the seed's CTLE code, drawn in what the codes set:
   every (m, r, c) whose time constant tau(r, c) and amplitude A(r, m) lie strictly inside the
   span of those of the seed and its coarse neighbours (one coarse step in r, c or m; m = 0:
   every pair at m below the first coarse m). A box so holds every code between its seed and
   the seed's coarse neighbours in (tau, A), whichever {r, c} gives it: a higher R raises both
   the amplitude and the time constant, so neighbours in tau are not neighbours in r and c (a
   box of r and c within 1 of the seed's missed the optimum of the synthetic case of
   tests/test_best_codes.py, and of the 14 dB channel at tt). The seeds, per objective (rate,
   offset assumption): the
   coarse local maxima (a point at least as good as each coarse neighbour one step away in r, c
   or m at the same CTLE code, each at its best tap), from the best down, while a local maximum
   is within max(2 g, GAIN_MIN) of the best found so far, g the largest rise a box has given over
   its own seed. edge: 1 where the best holds its box's largest or smallest time constant or
   amplitude on a side that is not the grid's end.

What is measured, and what it shows (printed by the bench per objective: coarse_maxima, boxes,
edge; the log adds the tap axis's local maxima and the rise g). The worst eye is not unimodal on
the coarse grid: in the model bench's runs of 2026-12-22 (signoff sim at tt, ss and ff, 21:22 to
21:36 UTC) the nominal channel's grid had 26 to 37 local maxima over its 8 CTLE codes and the
14 dB channel's 8 to 15 over 3. They lie along a ridge where the IIR's first post-cursor
A (1 - exp(-UI / tau)) stays about the same. The rise of a box over its seed was 0.07 to 0.73 mV,
so the local maxima more than 0.5 to 1.5 mV under the best were not searched: the search is
exhaustive over the coarse grid and the boxes it searched, not over every code. Along the tap
axis the worst eye had one maximum at every best found; at ss the 14 dB channel's best held its
box's inner edge (edge 1). pilark.benches.best_codes_full (make best-codes-full) evaluates the
whole grid (every IIR code at every tap and CTLE code) of a run folder, to measure what the two
stages leave out: on the tt and ss run folders of those runs its best was the search's at every
objective ("Pilark training and statistical eye", section "The best codes on the model").
Not searched at all: the CTLE codes the front-end bench did not run.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

import numpy as np

from pilark.model import pulse, stated, stateye, tx
from pilark.model.stateye import K_POST, K_PRE, LEVELS, TAIL_FLOOR
from pilark.benches import codepick, margins
from pilark.benches.blocks import value_at
from pilark.benches.fixtures import Codes, log, SLICES

UI = pulse.UI
RATES = (1e-6, 1e-12)
TAPS = tuple(range(64))          # every FIR tap code
M_CODES = tuple(range(64))       # every IIR amplitude code
COARSE_R = (1, 3, 5, 7)          # coarse stage: R codes (step 2) ...
COARSE_C = (1, 3, 5, 7)          # ... C codes (step 2) ...
COARSE_M = (0, 8, 16, 24, 32, 40, 48, 56, 63)   # ... and amplitude codes (step 8; m = 0 is no
                                                # tap, one point whatever r and c)
GAIN_MIN = 0.5e-3                # V: the least margin below the best at which a seed is searched


def _finite(x, name):
    v = float(x)
    if not math.isfinite(v):
        raise ValueError("%s must be a finite number, got %r" % (name, x))
    return v


def jitter_rows(jitter_rms, ui=UI):
    """The phases (s) and normalised weights of stat_eye's jitter average about one phase: the
    step D = min(sigma_j, UI / 64) fitted to stat_eye's phase grid, out to 8 sigma_j
    (stateye.JITTER_SIGMAS). No jitter: the phase itself, weight 1."""
    sigma_j = _finite(jitter_rms, "jitter_rms")
    if sigma_j < 0:
        raise ValueError("jitter_rms must be >= 0")
    if sigma_j == 0:
        return np.array([0.0]), np.array([1.0])
    step = min(sigma_j * stateye.JITTER_STEP, ui / 64.0)
    n_half = int(math.ceil(0.5 * ui / step))
    grid = np.linspace(-0.5 * ui, 0.5 * ui, 2 * n_half + 1)
    step = grid[1] - grid[0]
    m_j = int(math.ceil(stateye.JITTER_SIGMAS * sigma_j / step))
    mm = np.arange(-m_j, m_j + 1) * step
    w = np.exp(-0.5 * (mm / sigma_j) ** 2)
    return mm, w / w.sum()


class InstantEye:
    """One CTLE code's statistical eye at one sampling instant, for many FIR and IIR codes (the
    module's equations). t, p: the pulse response (pre-tap applied); t_s: the instant; v_sat,
    gain: the large-signal term; noise_rms (V, > 0), jitter_rms (s)."""

    def __init__(self, t, p, t_s, *, noise_rms, jitter_rms, v_sat=math.inf, gain=1.0, ui=UI):
        t = np.asarray(t, float)
        p = np.asarray(p, float)
        if t.ndim != 1 or t.shape != p.shape or len(t) < 16 or np.any(np.diff(t) <= 0):
            raise ValueError("pulse response: t must rise, with p of its length (16 points or more)")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
            raise ValueError("pulse response holds a value that is not finite")
        self.t_s = _finite(t_s, "t_s")
        if not (t[0] <= self.t_s - ui and self.t_s + ui <= t[-1]):
            raise ValueError("the sampling instant %g s is not inside the pulse response" % t_s)
        self.sigma_n = _finite(noise_rms, "noise_rms")
        if not self.sigma_n > 0:
            raise ValueError("noise_rms must be > 0")
        v_sat = float(v_sat)
        if not v_sat > 0 or math.isnan(v_sat):
            raise ValueError("v_sat must be > 0")
        self.ui = ui
        self.phases, self.weights = jitter_rows(jitter_rms, ui)
        self.dv = self.sigma_n / stateye.DV_PER_SIGMA
        self.k = np.arange(-K_PRE, K_POST + 1)
        self.tk = self.t_s + self.phases[:, None] + self.k[None, :] * ui       # (n_ph, n_k)
        self.h = np.interp(self.tk, t, p, left=0.0, right=0.0)
        main = self.k == 0
        h0 = self.h[:, main][:, 0]
        if not np.all(h0 > 0):
            raise ValueError("the main cursor is not positive at the instant")
        xbar = h0[:, None] * LEVELS[None, :2]                                 # levels 0 and 1
        self.slope = pulse.large_signal_slope(xbar, v_sat, gain)              # (n_ph, 2)
        var_isi = (5.0 / 9.0) * (self.h[:, ~main] ** 2).sum(axis=1)
        self.mu = (pulse.large_signal(xbar, v_sat, gain)
                   + 0.5 * stateye._curvature(xbar, v_sat, gain) * var_isi[:, None])
        self.rest = (self.k != 0) & (self.k != 1)
        self.i1 = int(np.nonzero(self.k == 1)[0][0])

    def _rows(self, a_iir, tau):
        """Per row (phase, level 0/1): the tails of everything but the first cursor, and r_{L,1}
        without the tap. Returns (j0, below list, above list, r1 (n_ph, 2))."""
        q = pulse.iir_response(self.tk, a_iir, tau, self.t_s, self.ui)        # (n_ph, n_k)
        dv = self.dv
        j0s, belows, aboves = [], [], []
        r1 = np.empty((len(self.phases), 2))
        for i in range(len(self.phases)):
            for L in range(2):
                r = self.slope[i, L] * self.h[i] - q[i]
                r1[i, L] = r[self.i1]
                rr = r[self.rest]
                big = np.abs(rr) >= dv
                small_var = (5.0 / 9.0) * float((rr[~big] ** 2).sum())
                j0, pmf, added = stateye.isi_pmf(rr[big], dv)
                s = self.mu[i, L] / dv
                nm = int(math.floor(s))
                fm = s - nm
                pmf = np.concatenate([pmf * (1.0 - fm), [0.0]]) + np.concatenate([[0.0], pmf * fm])
                added += fm * (1.0 - fm) * dv * dv
                j0 += nm
                var = self.sigma_n ** 2 + small_var - added
                if var <= 0:
                    raise ValueError("the grid is too coarse for the noise")
                g = stateye.gaussian_bins(math.sqrt(var), dv)
                pmf = np.convolve(pmf, g)
                j0 -= (len(g) - 1) // 2
                below, above = stateye._tails(pmf)
                j0s.append(j0)
                belows.append(np.concatenate([below, [below[-1] + 0.5 * pmf[-1]]]))
                aboves.append(np.concatenate([[above[0] + 0.5 * pmf[0]], above]))
        return j0s, belows, aboves, r1

    def heights(self, w1s, a_iir, tau, rates=RATES):
        """The three eyes' heights (V, no offset) at phase 0 for each first-tap weight of w1s at
        one IIR amplitude and time constant: array (len(rates), len(w1s), 3)."""
        w1s = np.asarray(w1s, float)
        if w1s.ndim != 1 or w1s.size == 0 or not np.all(np.isfinite(w1s)):
            raise ValueError("w1s must be a non-empty 1-D array of finite weights")
        a_iir = _finite(a_iir, "a_iir")
        tau = _finite(tau, "tau")
        if a_iir < 0 or not tau > 0:
            raise ValueError("IIR amplitude must be >= 0 and tau > 0, got %r, %r" % (a_iir, tau))
        rates = tuple(float(r) for r in rates)
        if not rates or any(not (0 < r < 0.25) for r in rates):
            raise ValueError("rates must be in (0, 0.25), got %r" % (rates,))
        dv = self.dv
        n_ph, n_t = len(self.phases), len(w1s)
        j0s, belows, aboves, r1 = self._rows(a_iir, tau)
        # the first cursor's points per row and tap: shift (grid steps) and weight, 8 each
        r1t = r1[:, :, None] - 3.0 * w1s[None, None, :]                        # (n_ph, 2, n_t)
        s = r1t[..., None] * LEVELS[None, None, None, :] / dv                 # (..., 4)
        n = np.floor(s)
        f = s - n
        big = np.abs(r1t) >= dv
        shift = np.concatenate([n, n + 1], axis=-1)                           # (n_ph, 2, n_t, 8)
        wt = np.concatenate([0.25 * (1.0 - f), 0.25 * f], axis=-1)
        shift = np.where(big[..., None], shift, 0.0)
        wt = np.where(big[..., None], wt, np.concatenate([np.ones(1), np.zeros(7)])[None, None, None, :])
        shift = shift.astype(np.int64)
        # one padded grid, symmetric about 0 (the mirrored levels read it at -j)
        reach = int(np.abs(shift).max()) + 2
        lim = max(max(abs(j0), abs(j0 + len(b))) for j0, b in zip(j0s, belows)) + reach
        J = lim + reach
        nv = 2 * J + 1
        A = np.empty((2, n_ph, nv))          # P(y_L > v_j) per level and phase row
        B = np.empty((2, n_ph, nv))          # P(y_L < v_j)
        for idx, (j0, below, above) in enumerate(zip(j0s, belows, aboves)):
            i, L = divmod(idx, 2)
            a0 = j0 + J
            A[L, i, :a0] = above[0]
            A[L, i, a0:a0 + len(above) - 1] = above[1:]
            A[L, i, a0 + len(above) - 1:] = 0.0
            B[L, i, :a0] = 0.0
            B[L, i, a0:a0 + len(below) - 1] = below[:-1]
            B[L, i, a0 + len(below) - 1:] = below[-1]
        A = A.reshape(2, -1)
        B = B.reshape(2, -1)
        # flat indices of each row's shifted points at j = 0, and their weights with the jitter's
        base = (np.arange(n_ph)[:, None, None, None] * nv + J) - shift      # (n_ph, 2, n_t, 8)
        ww = self.weights[:, None, None, None] * wt
        base = [np.ascontiguousarray(base[:, L]) for L in range(2)]
        ww = [np.ascontiguousarray(ww[:, L]) for L in range(2)]

        def tail(T, L, j):
            """sum_m w_m sum_p wt_p T_{m,L}(j - shift_p): the jitter-averaged tail of level L at
            grid index j (an array over the taps; the grid holds every index asked for)."""
            vals = np.take(T[L], base[L] + j[None, :, None])                 # (n_ph, n_t, 8)
            return (vals * ww[L]).sum(axis=(0, 2))

        def S0(j):
            return 0.25 * tail(A, 0, j)

        def F0(j):
            return 0.25 * (tail(B, 1, j) + tail(A, 1, -j) + tail(A, 0, -j))

        def S1(j):
            return 0.25 * (tail(A, 0, j) + tail(A, 1, j))


        def up(fn, target):
            """stateye._crossing_up on the grid: smallest j where the rising fn reaches target."""
            lo = np.full(n_t, -lim)
            hi = np.full(n_t, lim)
            if np.any(fn(lo) >= target) or np.any(fn(hi) < target):
                raise ValueError("an error-rate crossing falls outside the voltage grid")
            while np.any(hi - lo > 1):
                mid = (lo + hi) // 2
                ok = fn(mid) >= target
                hi = np.where(ok, mid, hi)
                lo = np.where(ok, lo, mid)
            y0 = np.log10(np.maximum(fn(hi - 1), TAIL_FLOOR))
            y1 = np.log10(np.maximum(fn(hi), TAIL_FLOOR))
            lt = math.log10(target)
            frac = (lt - y0) / np.where(y1 > y0, y1 - y0, 1.0)
            return (hi - 1 + np.clip(frac, 0.0, 1.0)) * dv

        def down(fn, target):
            """stateye._crossing_down: the largest v where the falling fn is still at target."""
            return -up(lambda j: fn(-j), target)

        out = np.empty((len(rates), n_t, 3))
        for ri, rate in enumerate(rates):
            tg = rate / 2.0
            h0 = up(F0, tg) - down(S0, tg)
            h1 = -2.0 * down(S1, tg)
            out[ri, :, 0] = h0
            out[ri, :, 1] = h1
            out[ri, :, 2] = h0
        return out


# ---------------------------------------------------------------------------------------------
# The code tables and the search

@dataclass
class Tables:
    """The blocks' tables the codes map through (as pilark.benches.codepick.realise maps them):
    w1(t) for every tap code (V per unit of 2L - 3), A(r, m) (V) and tau(r, c) (s)."""
    w1: np.ndarray          # (64,)
    amp: np.ndarray         # (8, 64): [r, m]
    tau: np.ndarray         # (8, 8): [r, c]

    @classmethod
    def from_benches(cls, samp, iir):
        """From pilark.benches.blocks.sampler_dc's and iir_bench's results. Raises ValueError for a
        table that is missing, of another shape or not finite."""
        try:
            (tap_codes, w1_tab), _th, _off = samp
            tau_tab, amp_tab, _ocm = iir
        except (TypeError, ValueError):
            raise ValueError("the sampler or IIR bench's result is not of its form") from None
        tau = np.asarray(tau_tab, float)
        if tau.shape != (8, 8) or not np.all(np.isfinite(tau)) or np.any(tau <= 0):
            raise ValueError("the IIR time constants must be an 8 x 8 table of positive values")
        if len(tap_codes) < 2 or len(tap_codes) != len(w1_tab):
            raise ValueError("the first-tap table is garbled")
        w1 = np.array([value_at(t, tap_codes, w1_tab) for t in TAPS])
        amp = np.zeros((8, 64))
        for r in range(8):
            ms = sorted(m for (rr, m) in amp_tab if rr == r)
            if len(ms) < 2:
                raise ValueError("the IIR amplitude table has no row for r = %d" % r)
            amp[r] = [value_at(m, ms, [amp_tab[(r, mm)] for mm in ms]) for m in M_CODES]
        if not (np.all(np.isfinite(w1)) and np.all(np.isfinite(amp))):
            raise ValueError("a first-tap or IIR amplitude value is not finite")
        return cls(w1=w1, amp=amp, tau=tau)


@dataclass
class Best:
    """The best code set of one objective: CTLE (rd, cd), one tap for every slice, IIR (m, r, c),
    and the search's own worst-eye height there (V, offsets taken off)."""
    rd: int
    cd: int
    tap: int
    m: int
    r: int
    c: int
    height: float


@dataclass
class SearchResult:
    """best[(rate, offset name)]: Best; points: IIR points evaluated (each at every tap);
    coarse_local_maxima[(rate, offset name)]: the coarse grid's local maxima; tap_local_maxima:
    the local maxima along the tap axis at each best; edge_best: 1 where a best lies on its
    box's inner edge; seeds: the boxes searched; gain: the largest rise of a box over its seed
    (V); cpu_s: the search's CPU seconds."""
    best: dict
    points: int
    coarse_points: int
    coarse_local_maxima: dict
    tap_local_maxima: dict
    edge_best: dict
    seeds: dict
    gain: dict
    cpu_s: float
    heights: dict = field(default=None, repr=False)    # {(ctle, r, c, m): (n_rates, 64, 3)}


def _offsets(offsets):
    out = {}
    for name, o in dict(offsets).items():
        v = np.asarray(o, float)
        if v.shape != (3,) or not np.all(np.isfinite(v)) or np.any(v < 0):
            raise ValueError("offsets %r: three finite values >= 0 (V) per eye, got %r" % (name, o))
        out[name] = v
    if not out:
        raise ValueError("no offset assumption given")
    return out


def worst_eye(h, offset):
    """The worst of the three eyes, each less twice its offset: h (..., 3) at offset 0."""
    return (np.asarray(h) - 2.0 * np.asarray(offset)[..., :]).min(axis=-1)


def local_maxima(values: dict, neighbours) -> list:
    """The keys of `values` at least as good as every neighbour that `values` holds
    (neighbours(key) -> keys), the best first (ties in the order of `values`)."""
    out = [key for key, v in values.items()
           if all(v >= values[nb] for nb in neighbours(key) if nb in values)]
    return sorted(out, key=lambda k: -values[k])


def _axis_maxima(v) -> int:
    v = np.asarray(v, float)
    left = np.concatenate([[-np.inf], v[:-1]])
    right = np.concatenate([v[1:], [-np.inf]])
    return int(np.sum((v >= left) & (v >= right) & ((v > left) | (v > right))))


def search(eyes: dict, tables: Tables, offsets: dict, rates=RATES) -> SearchResult:
    """The two-stage search of the module's docstring. eyes: {(rd, cd): InstantEye} (each CTLE
    code's pulse at its instant); offsets: {name: (o_0, o_1, o_2)} per eye (V); rates: the
    error rates. Returns a SearchResult."""
    t0 = time.process_time()
    if not eyes:
        raise ValueError("no CTLE code to search")
    for key, e in eyes.items():
        if not isinstance(e, InstantEye):
            raise ValueError("eyes[%r] is not an InstantEye" % (key,))
    offs = _offsets(offsets)
    rates = tuple(float(r) for r in rates)
    objectives = [(rate, name) for rate in rates for name in offs]
    heights = {}        # (ctle, r, c, m) -> (n_rates, 64, 3)
    by_value = {}       # (ctle, A, tau) -> the same array (m = 0 is one point whatever r, c)

    def key_of(ctle, r, c, m):
        return (ctle, None, None, 0) if m == 0 else (ctle, r, c, m)

    def evaluate(ctle, r, c, m):
        key = key_of(ctle, r, c, m)
        if key in heights:
            return heights[key]
        a = float(tables.amp[r, m]) if m else 0.0
        tau = float(tables.tau[r, c])
        vk = (ctle, a, tau if a > 0 else 0.0)
        if vk not in by_value:
            by_value[vk] = eyes[ctle].heights(tables.w1, a, tau, rates)
        heights[key] = by_value[vk]
        return heights[key]

    # 1. the coarse grid at every CTLE code
    coarse = []
    for ctle in eyes:
        for m in COARSE_M:
            for r in (COARSE_R if m else (COARSE_R[0],)):
                for c in (COARSE_C if m else (COARSE_C[0],)):
                    evaluate(ctle, r, c, m)
                    coarse.append(key_of(ctle, r, c, m))
    n_coarse = len(by_value)

    def value(key, rate, name):
        ri = rates.index(rate)
        return float(worst_eye(heights[key][ri], offs[name]).max())

    def coarse_neighbours(key):
        ctle, r, c, m = key
        mi = COARSE_M.index(m)
        out = []
        if m == 0:
            return [(ctle, rr, cc, COARSE_M[1]) for rr in COARSE_R for cc in COARSE_C]
        for d in (-1, 1):
            if 0 <= mi + d < len(COARSE_M):
                out.append(key_of(ctle, r, c, COARSE_M[mi + d]))
            ri_, ci_ = COARSE_R.index(r), COARSE_C.index(c)
            if 0 <= ri_ + d < len(COARSE_R):
                out.append((ctle, COARSE_R[ri_ + d], c, m))
            if 0 <= ci_ + d < len(COARSE_C):
                out.append((ctle, r, COARSE_C[ci_ + d], m))
        return out

    # 2. every code of the box about a seed: the coarse local maxima from the best down, while
    # one is within the margin of the best found (twice the largest rise a box made over its
    # seed, at least GAIN_MIN)
    def window(key):
        """A seed's box in (tau, A): open between the smallest and largest time constant and
        amplitude of the seed and its coarse neighbours (coarse_neighbours)."""
        pts = [key] + [k for k in coarse_neighbours(key) if k[3]]
        tt = [float(tables.tau[k[1], k[2]]) for k in pts]
        aa = [float(tables.amp[k[1], k[3]]) for k in pts]
        t_lo = min(tt) if min(tt) < max(tt) else -math.inf
        t_hi = max(tt) if min(tt) < max(tt) else math.inf
        a_lo, a_hi = min(aa), max(aa)
        # a seed at the grid's end in m or tau: its box runs to that end
        if key[3] == COARSE_M[-1]:
            a_hi = math.inf
        if all(float(tables.tau[key[1], key[2]]) <= v for v in tt):
            t_lo = -math.inf
        if all(float(tables.tau[key[1], key[2]]) >= v for v in tt):
            t_hi = math.inf
        return t_lo, t_hi, a_lo, a_hi

    def box(key):
        ctle, r, c, m = key
        if m == 0:       # no tap: every pair at the amplitude codes below the first coarse one
            return [key_of(ctle, rr, cc, mm) for rr in range(8) for cc in range(8)
                    for mm in range(COARSE_M[1])]
        t_lo, t_hi, a_lo, a_hi = window(key)
        return [key] + [(ctle, rr, cc, mm) for rr in range(8) for cc in range(8)
                        if t_lo < tables.tau[rr, cc] < t_hi
                        for mm in range(1, 64) if a_lo < tables.amp[rr, mm] < a_hi]

    def inner_edge(key, pts):
        """Whether key holds the largest or smallest time constant or amplitude of its box `pts`
        on a side where the box's window is not the grid's end."""
        _ctle, r, c, m = key
        if m == 0:
            return False
        tk, ak = float(tables.tau[r, c]), float(tables.amp[r, m])
        tt = [float(tables.tau[k[1], k[2]]) for k in pts if k[3]]
        aa = [float(tables.amp[k[1], k[3]]) for k in pts if k[3]]
        t_lo, t_hi, a_lo, a_hi = window(pts[0]) if pts[0][3] else (-math.inf, math.inf) * 2
        return ((tk >= max(tt) and math.isfinite(t_hi)) or (tk <= min(tt) and math.isfinite(t_lo))
                or (ak >= max(aa) and math.isfinite(a_hi)) or (ak <= min(aa) and math.isfinite(a_lo)))

    boxes = {}          # seed -> its box's points

    def search_box(sd):
        if sd not in boxes:
            boxes[sd] = box(sd)
            for k in boxes[sd]:
                evaluate(k[0], 0 if k[1] is None else k[1], 0 if k[2] is None else k[2], k[3])
        return boxes[sd]

    def argbest(keys, obj):
        vals = [value(k, *obj) for k in keys]
        i = int(np.argmax(vals))
        return keys[i], vals[i]

    coarse_max, seeds_n, gains, best, tap_max, edge = {}, {}, {}, {}, {}, {}
    for obj in objectives:
        vals = {k: value(k, *obj) for k in coarse}
        lmax = local_maxima(vals, coarse_neighbours)
        coarse_max[obj] = len(lmax)
        gain, n_seeds = 0.0, 0
        for sd in lmax:
            if n_seeds and vals[sd] < argbest(list(heights), obj)[1] - max(2.0 * gain, GAIN_MIN):
                break
            n_seeds += 1
            pts = search_box(sd)
            gain = max(gain, argbest(pts, obj)[1] - vals[sd])
        kb, _v = argbest(list(heights), obj)
        ri = rates.index(obj[0])
        w = worst_eye(heights[kb][ri], offs[obj[1]])
        tap = int(np.argmax(w))
        ctle, r, c, m = kb
        if m == 0:
            r, c = 0, 0
        best[obj] = Best(rd=int(ctle[0]), cd=int(ctle[1]), tap=tap, m=int(m), r=int(r), c=int(c),
                         height=float(w[tap]))
        tap_max[obj] = _axis_maxima(w)
        holding = [pts for pts in boxes.values() if kb in pts]
        edge[obj] = int(bool(holding) and all(inner_edge(kb, pts) for pts in holding))
        seeds_n[obj] = n_seeds
        gains[obj] = gain
    return SearchResult(best=best, points=len(by_value), coarse_points=n_coarse,
                        coarse_local_maxima=coarse_max, tap_local_maxima=tap_max, edge_best=edge,
                        seeds=seeds_n, gain=gains, cpu_s=time.process_time() - t0,
                        heights=heights)


# ---------------------------------------------------------------------------------------------
# The model bench's figures

RATE_TAGS = {1e-6: "1e6", 1e-12: "1e12"}
OFFSET_SPEC = stateye.OFFSET_TRIMMED      # the specification's 8 mV


def offset_cases(corner) -> dict:
    """{name: per-eye offsets (bottom, middle, top eye; V)}: off8, the specification's 8 mV at
    every comparator (the statistical eye's assumption); offm, the mismatch bench's measured
    residuals (pilark.model.stated.residual_offsets): the one at the outer codes at the bottom and
    top data samplers, the one at code 0 at the middle sampler (its threshold code is about 0)."""
    middle, outer = stated.residual_offsets(corner)
    return {"off8": (OFFSET_SPEC,) * 3, "offm": (outer, middle, outer)}


def channel_instant(fe, code, phase_ui, ui=UI) -> float:
    """The sampling instant of CTLE code `code` as the model bench reads its eyes: the lane's
    instant for that code (pilark.benches.margins.lane_instant, the main cursor's peak) moved by the
    clock recovery's lock phase (UI, late positive) of the training on that channel."""
    phase_ui = _finite(phase_ui, "phase_ui")
    return margins.lane_instant(fe, code, tx.PRE_TAP) + phase_ui * ui


def stat_heights(picked, noise_rms, rates=RATES):
    """stateye's three eyes at phase 0 with no offset, per slice of `picked`:
    {slice: {rate: (3,) V}}."""
    eyes = stateye.slice_eyes(picked, noise_rms=noise_rms, jitter_rms=stated.JITTER_RMS,
                              offset=0.0, rates=rates)
    return {s: {r: e.heights_at(r, 0.0) for r in rates} for s, e in eyes.items()}


def worst_of(hs: dict, rate, offset) -> float:
    """The worst eye over slices and eyes at `rate`, each eye less twice its offset (V)."""
    if not hs:
        raise ValueError("no slice's eyes")
    return min(float(worst_eye(h[rate], offset)) for h in hs.values())


def best_code_set(b: Best) -> Codes:
    cc = Codes(rd=b.rd, cd=b.cd, iir_m=b.m, iir_r=b.r, iir_c=b.c)
    for s in SLICES:
        cc.tap[s] = b.tap
    return cc


def channel_search(tag, fe, samp, iir, ls, noise_rms, codes, phase_ui, corner):
    """The search on one channel and its figures: (figures, log lines). fe: the front-end bench's
    pulses {(rd, cd): (t, p1, op)}; codes: the codes the logic trained to (pilark.benches.fixtures.
    Codes; its CTLE code must be in fe); phase_ui: the clock recovery's lock phase on this
    channel's model; corner: for the measured offsets."""
    t0 = time.process_time()
    if (int(codes.rd), int(codes.cd)) not in fe:
        raise ValueError("%s: the trained CTLE code %d/%d has no pulse" % (tag, codes.rd, codes.cd))
    offs = offset_cases(corner)
    eyes = {}
    for code, (t, p1, _op) in fe.items():
        v_sat, gain = codepick._ls_for(ls, *code)
        eyes[code] = InstantEye(t, pulse.with_pre_tap(t, p1, tx.PRE_TAP),
                                channel_instant(fe, code, phase_ui), noise_rms=noise_rms,
                                jitter_rms=stated.JITTER_RMS, v_sat=v_sat, gain=gain)
    tables = Tables.from_benches(samp, iir)
    res = search(eyes, tables, offs, RATES)
    t_tr = channel_instant(fe, (codes.rd, codes.cd), phase_ui)
    trained = stat_heights(codepick.realise(codes, fe, samp, iir, tx.PRE_TAP, ls=ls, t_s=t_tr),
                           noise_rms)
    lines = ["best codes, %s channel: %d CTLE codes (%s), every tap code, %d IIR points (%d on the "
             "coarse grid), %.1f s CPU; the instant: each code's lane instant %+.4f UI (the lock "
             "phase); offsets off8 %s mV, offm %s mV (bottom, middle, top eye)"
             % (tag, len(eyes), " ".join("%d/%d" % k for k in sorted(eyes)), res.points,
                res.coarse_points, res.cpu_s, phase_ui,
                np.round(np.array(offs["off8"]) * 1e3, 3).tolist(),
                np.round(np.array(offs["offm"]) * 1e3, 3).tolist())]
    figs = []
    best_eyes = {}
    for (rate, name), bst in res.best.items():
        k = "best_%s_%s_%s_" % (tag, RATE_TAGS[rate], name)
        key = (bst.rd, bst.cd, bst.tap, bst.m, bst.r, bst.c)
        if key not in best_eyes:
            cc = best_code_set(bst)
            t_b = channel_instant(fe, (bst.rd, bst.cd), phase_ui)
            best_eyes[key] = stat_heights(codepick.realise(cc, fe, samp, iir, tx.PRE_TAP, ls=ls,
                                                           t_s=t_b), noise_rms)
        h_tr = worst_of(trained, rate, offs[name]) * 1e3
        h_b = worst_of(best_eyes[key], rate, offs[name]) * 1e3
        figs += [(k + "trained_mv", h_tr), (k + "mv", h_b)]
        if h_b > 0:
            figs.append((k + "ratio", h_tr / h_b))
        lines.append("  %s at %g, %s: trained %.2f mV, best %.2f mV (the search's own %.2f mV) at "
                     "ctle %d/%d, tap %d, iir m=%d r=%d c=%d%s; coarse local maxima %d, boxes "
                     "searched %d (largest rise over a seed %.2f mV), local maxima along the tap "
                     "%d, best on a box's inner edge %d"
                     % (tag, rate, name, h_tr, h_b, bst.height * 1e3, bst.rd, bst.cd, bst.tap,
                        bst.m, bst.r, bst.c,
                        ", ratio %.3f" % (h_tr / h_b) if h_b > 0 else
                        ", no ratio: the best eye is closed", res.coarse_local_maxima[(rate, name)],
                        res.seeds[(rate, name)], res.gain[(rate, name)] * 1e3,
                        res.tap_local_maxima[(rate, name)], res.edge_best[(rate, name)]))
        figs += [(k + "ctle_rd", bst.rd), (k + "ctle_cd", bst.cd), (k + "tap", bst.tap),
                 (k + "iir_m", bst.m), (k + "iir_r", bst.r), (k + "iir_c", bst.c),
                 (k + "coarse_maxima", res.coarse_local_maxima[(rate, name)]),
                 (k + "boxes", res.seeds[(rate, name)]),
                 (k + "edge", res.edge_best[(rate, name)])]
    figs += [("best_%s_points" % tag, res.points),
             ("best_%s_cpu_s" % tag, time.process_time() - t0)]
    return figs, lines


def bench_figures(corner, channels, samp, iir, ls) -> list:
    """The model bench's best-code figures: channel_search on each of `channels`
    [(tag, fe, noise_rms, codes, phase_ui)], each in a forked process of its own side by side
    (pilark.benches.margins.fork_call), its log lines written as it returns, and the offsets
    assumed (best_offm_outer_mv, best_offm_middle_mv)."""
    jobs = [(ch[0], margins.fork_call(channel_search, ch[0], ch[1], samp, iir, ls, ch[2], ch[3],
                                      ch[4], corner)) for ch in channels]
    figs = []
    for tag, job in jobs:
        (f, lines), wall, cpu = job.result()
        for line in lines:
            log(line)
        log("best codes, %s channel: %.0f s wall, %.0f s CPU in its own process" % (tag, wall, cpu))
        figs += f + [("best_%s_wall_s" % tag, wall)]
    middle, outer = stated.residual_offsets(corner)
    return figs + [("best_offm_outer_mv", outer * 1e3), ("best_offm_middle_mv", middle * 1e3)]
