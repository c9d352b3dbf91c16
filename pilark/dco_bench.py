"""The `dco` command bench: the lane's own clock oscillator (circuits/dco.sp) with its load, the
eight clkbufs of the lane, at every corner.

Run by the sign-off tool once per corner as `python -m pilark.dco_bench`. Each run is one deck
(kept in the run folder as dco_CODE.sp with its log and waveform file):

* the dco on a supply of its own (vdco: its current alone), its coarse and fine code bits tied to
  the bench's supply net or to ground (static CMOS levels, as the logic's code registers hold them);
* its eight phase ports into the eight clkbufs as the lane wires them (clkbuf k takes phase k on
  inp and phase k+4 on inn, so each phase drives one inp and one inn), each phase net with its wire;
* every clkbuf output loaded as in the lane, by the gate fins of the blocks it clocks (the same
  stated equivalent the deser bench uses): a data clock (clkbuf 2s) four cml_sampler clock
  switches (40 fins each), four cml2cmos latches (12 each) and the IIR mux window (48) on each of
  outp and outn; an edge clock (clkbuf 2s-1) one sampler and one latch; on outn the clock inputs
  (3 pmos + 2 nmos fins each) of the deser4 that sample on it (four on the odd clkbufs, one on the
  even ones, one more for the word-clock divider on clkbuf 0); {cwire} on every output;
* an initial state of the ring (.ic: phases 0..3 high, 4..7 low, a snapshot of the running ring)
  and of the floating node of every bank cell that its code leaves off (the cell's capacitive
  share of its ring node's level), so that the ring starts in its running state.

The count of periods sets each run: SETTLE_PERIODS rising edges of phase 0 are skipped, the next
MEASURE_PERIODS periods are measured (the stop time is taken from the period the sweep expects,
and a run that holds too few edges is run again twice as long, once). Figures:

* the coarse sweep: f at coarse codes 0, 32, 63, each at fine code 0 and 255; the range margins
  about 4 GHz (range_high_pct from coarse 0 / fine 0, the fastest code; range_low_pct from
  coarse 63 / fine 255, the slowest);
* the coarse code nearest 4 GHz at fine code 128 (coarse_code, f_center_ghz: picked from the
  sweep, 1/f linear in the code, then run with its neighbour above, and below where that one may
  be nearer, the nearest kept), then fine codes
  127, 129, 0 and 255 there: the largest single-code step at 127 -> 128 (all fine bits change, the
  major carry) and 128 -> 129 (the LSB alone), fine_step_ppm; the mean LSB over the whole fine
  range, its range, the coarse step at that code and the ratio of the two (fine_over_coarse >= 1:
  the fine range bridges a coarse step);
* at that code: phase spacing error (largest |spacing - T/8| of the eight adjacent pairs, each
  the mean over the measured periods), duty cycle of each phase (lowest and highest), supply
  current and power, and the supply sensitivity from the dco's supply 10 mV above and below;
* the start from the ring's common-mode state (.ic: every phase equal to its complement, the
  state in which an even ring of inverters can latch): start_common_ok = 1 when, after the same
  settling count, it runs at the frequency of the normal start (within 0.1 %) with its phases in
  order and spacing error below 1 ps, else 0 (also when it does not oscillate at all);
* drift_ppm, the largest change of the mean period between the two halves of a run's measured
  window (the settling check), and periods, wall_s, cpu_s.

The sign-off's run prints no period jitter. `--jitter COARSE FINE` (by hand, in the environment
the sign-off gives a command bench) estimates it at one code: .noise of the devices that drive a
phase node (one ring inverter and one cross-pair inverter, every gate and the node at vdd/2, the
node held by a noiseless 100 ohm whose impedance with the devices' an AC run gives) is the noise
current density at 1 GHz (white there); each of the eight phase nodes then gets a Gaussian noise
current of that density (trrandom, held for 1 ps, the header's fixed seed), and the standard
deviation of JITTER_PERIODS periods of phase 0 is the period jitter, beside the same run without
the sources (the numerical floor). The injected density is the trip point's all period long, not
the running ring's cyclostationary noise (larger where a device drives an edge with its whole
gate drive, smaller where the node rests at a rail, whose noise moves no edge): an estimate of
its order, not a noise analysis; flicker noise is left out.
"""
from __future__ import annotations

import argparse
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilark.bench import command_main, cpu_seconds, log as _log, print_figures
from pilark.deser_bench import rising_edges
from pilark.measure import MeasurementError, SimulationError, read_wrdata
from pilark.sizing import device_params
from pilark.spice import Corner, measures, run, tie

N_COARSE = 6
N_FINE = 8
F_TARGET = 4e9               # Hz: the quarter-rate clock
N_PHASES = 8
SETTLE_PERIODS = 4           # rising edges of phase 0 skipped (the start from the initial state)
MEASURE_PERIODS = 6          # periods measured after them
T_STEP = "1p"                # largest step (ASAP7 may need 1 ps or less)
DV_SUPPLY = 0.010            # V: the dco's supply moved this much either way (supply sensitivity)
SWEEP_COARSE = (0, 32, 63)
SWEEP_FINE = (0, (1 << N_FINE) - 1)
FINE_MID = 1 << (N_FINE - 1)  # 128: the fine code at which the coarse code is chosen
F_GUESS_FAST = 5.0e9         # Hz: the first run's stop time only (a run too short is run again longer)
SLOW_OVER_FAST = 1 / 3.2     # the slowest code's frequency over the fastest's, for its stop time
                             # (2.62 at tt, 2.94 at ss in the first runs: a little long rather than short)

# Loads of the clkbuf outputs in the lane (gate fins of nmos_lvt; deser4 clock inputs 3 + 2 fins)
SAMPLER_CLK_FINS = 40
LATCH_CLK_FINS = 12
MUX_WINDOW_FINS = 48

# The ring's nodes are its phase ports; initial state: phases 0..3 high, 4..7 low
IC_HIGH = (0, 1, 2, 3)
START_TOL = 1e-3             # the ring started from its common-mode state runs within this of the other
IC_COMMON = (0, 2, 4, 6)     # the ring's common-mode state: every inverter settled, each phase equal
                             # to its complement (ph k = ph k+4), the cross pairs fighting it
C_JUNCTION_PER_FIN = 40e-18  # F: a switch's drain (junction and intrinsic), for the initial state only

VECTORS = ["v(ph%d)" % k for k in range(N_PHASES)] + ["i(vdco)"]

# Period jitter (--jitter, by hand; not in the sign-off's run): each ring node gets a seeded
# Gaussian noise current (trrandom, held for T_NOISE) of the one-sided density that .noise gives
# for the devices driving that node (one ring inverter and one cross-pair inverter at the trip
# point, inputs and output at vdd/2), white at F_NOISE; JITTER_PERIODS periods are measured.
T_NOISE = 1e-12
F_NOISE = 1e9
JITTER_PERIODS = 100
R_SENSE = 100.0              # ohm, noiseless: holds the stage's output at vdd/2 in the .noise deck


def log(msg: str) -> None:
    _log(msg, "dco")


# ---------------------------------------------------------------------------------------------
# Measurement (product code, tested in tests/test_dco_bench.py)

def falling_edges(t, v, level: float) -> np.ndarray:
    """Times at which v crosses `level` downwards; raises when there is none."""
    return rising_edges(t, -np.asarray(v, dtype=float), -level)


def window(edges, skip: int, count: int) -> np.ndarray:
    """Edges skip .. skip + count (count periods); raises when the run holds too few."""
    edges = np.asarray(edges, dtype=float)
    if skip < 0 or count < 1:
        raise MeasurementError("window: skip must be >= 0 and count >= 1")
    if edges.ndim != 1 or edges.size < skip + count + 1:
        raise MeasurementError("window: %d edges, %d needed (%d skipped, %d periods)"
                               % (edges.size, skip + count + 1, skip, count))
    w = edges[skip:skip + count + 1]
    if np.any(np.diff(w) <= 0):
        raise MeasurementError("window: edge times are not increasing")
    return w


def mean_period(w) -> float:
    """Mean period of a window of count + 1 edges."""
    w = np.asarray(w, dtype=float)
    return float((w[-1] - w[0]) / (w.size - 1))


def drift_ppm(w) -> float:
    """Change of the mean period from the first half of the window's periods to the second, in
    ppm of the whole window's mean (signed: positive when the period grows)."""
    p = np.diff(np.asarray(w, dtype=float))
    if p.size < 2:
        raise MeasurementError("drift_ppm: at least two periods are needed")
    h = p.size // 2
    return float((p[-h:].mean() - p[:h].mean()) / p.mean() * 1e6)


def phase_spacing(rises, w0) -> np.ndarray:
    """Mean spacing of adjacent phases over the window w0 of phase 0's rising edges.

    rises[k]: rising edges of phase k (k = 0..7). For each period of w0 (from edge w0[m]) the
    edges are followed in order: phase k's is its first edge after phase k-1's, and phase 8 is
    phase 0's next edge. Returns spacing[k] = t(phase k+1) - t(phase k), k = 0..7, each the mean
    over the periods; they add up to the period. Raises when a phase has no edge in a period or
    the eight do not close on phase 0's next edge (phases out of order)."""
    if len(rises) != N_PHASES:
        raise MeasurementError("phase_spacing: %d phases given, %d expected" % (len(rises), N_PHASES))
    w0 = np.asarray(w0, dtype=float)
    if w0.size < 2:
        raise MeasurementError("phase_spacing: the window must hold a period")
    rises = [np.asarray(r, dtype=float) for r in rises]
    per = np.empty((w0.size - 1, N_PHASES))
    for m in range(w0.size - 1):
        t_prev = w0[m]
        for k in range(1, N_PHASES + 1):
            if k == N_PHASES:
                t_k = w0[m + 1]
            else:
                later = rises[k][rises[k] > t_prev]
                if later.size == 0:
                    raise MeasurementError("phase_spacing: phase %d has no edge after %.4g s" % (k, t_prev))
                t_k = later[0]
            per[m, k - 1] = t_k - t_prev
            t_prev = t_k
        if t_prev != w0[m + 1] or np.any(per[m] <= 0):
            raise MeasurementError("phase_spacing: the phases are out of order")
        if abs(per[m].sum() - (w0[m + 1] - w0[m])) > 1e-6 * (w0[m + 1] - w0[m]):
            raise MeasurementError("phase_spacing: the phases do not close on the period "
                                   "(phases out of order or an edge missing)")
    return per.mean(axis=0)


def spacing_error(spacing, period: float) -> float:
    """Largest |spacing - period / 8| of the eight adjacent pairs (s)."""
    spacing = np.asarray(spacing, dtype=float)
    if spacing.shape != (N_PHASES,) or not np.all(np.isfinite(spacing)):
        raise MeasurementError("spacing_error: eight finite spacings are needed")
    if not (period > 0 and math.isfinite(period)):
        raise MeasurementError("spacing_error: the period must be positive")
    return float(np.max(np.abs(spacing - period / N_PHASES)))


def duty(rises, falls, w) -> float:
    """Mean high time over period of one phase, over the periods that start at its rising edges
    w[0] .. w[-2]: each high time runs from the rising edge to the first falling edge after it."""
    w = np.asarray(w, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if w.size < 2:
        raise MeasurementError("duty: the window must hold a period")
    highs = []
    for m in range(w.size - 1):
        f = falls[(falls > w[m]) & (falls < w[m + 1])]
        if f.size != 1:
            raise MeasurementError("duty: %d falling edges between rising edges at %.4g and %.4g s"
                                   % (f.size, w[m], w[m + 1]))
        highs.append((f[0] - w[m]) / (w[m + 1] - w[m]))
    return float(np.mean(highs))


def mean_current(t, i, t0: float, t1: float) -> float:
    """Mean of a current over [t0, t1] (trapezoidal, the window's ends interpolated)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasurementError("mean_current: window %.4g..%.4g s outside the run" % (t0, t1))
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    return float(np.trapezoid(ii, tt) / (t1 - t0))


def steps_ppm(freqs: dict) -> dict:
    """Relative frequency change of each single-code step among the codes given (code -> Hz):
    (f(n+1) - f(n)) / f(n) in ppm, for every n with both n and n + 1 present."""
    if len(freqs) < 2:
        raise MeasurementError("steps_ppm: at least two codes are needed")
    out = {}
    for n in sorted(freqs):
        if n + 1 in freqs:
            f0, f1 = freqs[n], freqs[n + 1]
            if not (f0 > 0 and f1 > 0):
                raise MeasurementError("steps_ppm: frequencies must be positive")
            out[n] = (f1 - f0) / f0 * 1e6
    if not out:
        raise MeasurementError("steps_ppm: no two adjacent codes")
    return out


def largest_step(steps: dict) -> float:
    """The largest |step| (ppm) of steps_ppm's result."""
    if not steps:
        raise MeasurementError("largest_step: no step")
    return float(max(abs(s) for s in steps.values()))


def pick_coarse(sweep: dict, f_target: float = F_TARGET, n_coarse: int = N_COARSE) -> int:
    """Coarse code expected nearest f_target at the middle fine code, from a sweep {coarse code:
    (f at fine 0, f at fine 255)}: 1/f taken halfway between the two fine codes' 1/f and
    interpolated linearly in the coarse code (a capacitor bank adds capacitance in proportion to
    its code, and the period follows the capacitance). Raises when the target lies outside the
    sweep."""
    codes = sorted(sweep)
    if len(codes) < 2:
        raise MeasurementError("pick_coarse: at least two coarse codes are needed")
    inv = np.array([0.5 * (1 / sweep[c][0] + 1 / sweep[c][1]) for c in codes])
    if np.any(np.diff(inv) <= 0):
        raise MeasurementError("pick_coarse: the period does not grow with the coarse code")
    x = 1 / f_target
    if not (inv[0] <= x <= inv[-1]):
        raise MeasurementError("pick_coarse: %.4g GHz lies outside the sweep (%.4g..%.4g GHz)"
                               % (f_target / 1e9, 1e-9 / inv[-1], 1e-9 / inv[0]))
    c = float(np.interp(x, inv, codes))
    return int(min(max(round(c), 0), (1 << n_coarse) - 1))


def sensitivity_ppm_per_mv(f_low: float, f_high: float, f0: float, dv: float) -> float:
    """(f_high - f_low) / (2 dv) over f0, in ppm per mV; f_high at the supply dv above, f_low dv below."""
    if not (f_low > 0 and f_high > 0 and f0 > 0 and dv > 0):
        raise MeasurementError("sensitivity: frequencies and the supply step must be positive")
    return float((f_high - f_low) / (2 * dv * 1e3) / f0 * 1e6)


def period_jitter(w) -> tuple[float, float]:
    """RMS period jitter (standard deviation of the periods) and RMS cycle-to-cycle jitter
    (standard deviation of the differences of successive periods) of a window of edges."""
    p = np.diff(np.asarray(w, dtype=float))
    if p.size < 3:
        raise MeasurementError("period_jitter: at least three periods are needed")
    return float(np.std(p, ddof=1)), float(np.std(np.diff(p), ddof=1))


def held_sigma(psd_one_sided: float, t_hold: float) -> float:
    """Standard deviation of a sample-and-hold Gaussian sequence (step t_hold) whose one-sided
    density at low frequency is psd_one_sided: S = 2 sigma^2 t_hold."""
    if not (psd_one_sided > 0 and t_hold > 0):
        raise MeasurementError("held_sigma: the density and the hold time must be positive")
    return math.sqrt(psd_one_sided / (2 * t_hold))


# ---------------------------------------------------------------------------------------------
# The dco's bank cells, read from its netlist (for the initial state only)

@dataclass(frozen=True)
class BankCell:
    node: str            # the floating node (inside the dco)
    ring: str            # the ring node (a phase port) its capacitor hangs on
    c: float             # F, before cscale
    bit: str             # the code port on its switch's gate (c0.., f0..)
    nfin: int


_NUM = r"([0-9.]+(?:e[-+]?[0-9]+)?)"


def bank_cells(netlist: str) -> list[BankCell]:
    """The bank cells of the dco subcircuit: a capacitor `C... phK NODE {VALUE*cscale}` from a
    phase port to a node that the drain of an nmos switch `N... NODE BIT vss vss nmos_lvt nfin=N`
    holds, its gate on a code port. Raises when the subcircuit or its cells are missing."""
    m = re.search(r"^\.subckt\s+dco\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise MeasurementError("bank_cells: no .subckt dco in the netlist")
    ports = m.group(1).split()
    body = m.group(2).splitlines()
    caps, switches = {}, {}
    for line in body:
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0][0] in "Cc" and len(f) >= 4 and re.fullmatch(r"ph[0-7]", f[1]):
            v = re.fullmatch(r"\{" + _NUM + r"\*cscale\}", f[3])
            if v:
                caps[f[2]] = (f[1], float(v.group(1)))
        if f[0][0] in "Nn" and len(f) >= 6 and f[5] == "nmos_lvt" and f[2] in ports \
                and re.fullmatch(r"[cf][0-9]", f[2]):
            n = re.search(r"nfin=(\d+)", line)
            switches[f[1]] = (f[2], int(n.group(1)) if n else 0)
    cells = [BankCell(node, caps[node][0], caps[node][1], switches[node][0], switches[node][1])
             for node in caps if node in switches]
    if not cells or any(c.nfin < 1 for c in cells):
        raise MeasurementError("bank_cells: no bank cell found in the dco subcircuit")
    return cells


def header_param(text: str, name: str) -> float:
    """The value of `.param NAME=VALUE` in the corner's header; raises when it is missing or not
    a plain number."""
    hits = re.findall(r"^\.param\s+%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.M | re.I)
    if len(hits) != 1:
        raise MeasurementError("header: .param %s found %d times" % (name, len(hits)))
    try:
        v = float(hits[0])
    except ValueError as e:
        raise MeasurementError("header: .param %s=%r is not a number" % (name, hits[0])) from e
    if not math.isfinite(v):
        raise MeasurementError("header: .param %s is not finite" % name)
    return v


def bit_levels(coarse: int, fine: int) -> dict:
    """Each code port's level (0 or 1)."""
    if not 0 <= coarse < (1 << N_COARSE) or not 0 <= fine < (1 << N_FINE):
        raise ValueError("code (%r, %r) out of range" % (coarse, fine))
    out = {"c%d" % i: (coarse >> i) & 1 for i in range(N_COARSE)}
    out.update({"f%d" % i: (fine >> i) & 1 for i in range(N_FINE)})
    return out


def initial_state(cells, coarse: int, fine: int, vdd: float, cscale: float, cwire: float,
                  high=IC_HIGH) -> str:
    """.ic lines: the ring's phases (0..3 high, 4..7 low) and each off cell's floating node at its
    capacitive share of its ring node's level (an on cell's node is held at vss by its switch)."""
    lv = bit_levels(coarse, fine)
    ring = {"ph%d" % k: (vdd if k in high else 0.0) for k in range(N_PHASES)}
    out = [".ic " + " ".join("v(%s)=%g" % (n, v) for n, v in ring.items())]
    for c in cells:
        if not lv[c.bit]:
            cs = c.c * cscale
            alpha = cs / (cs + cwire + C_JUNCTION_PER_FIN * c.nfin)
            out.append(".ic v(xdco.%s)=%.4g" % (c.node, alpha * ring[c.ring]))
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# The deck

def clkbuf_load(k: int) -> str:
    """clkbuf k of the lane on phases k and k+4, and the load of its outputs in the lane."""
    data = k % 2 == 0
    fins = 4 * SAMPLER_CLK_FINS + 4 * LATCH_CLK_FINS + MUX_WINDOW_FINS if data \
        else SAMPLER_CLK_FINS + LATCH_CLK_FINS
    deser = (1 if data else 4) + (1 if k == 0 else 0)
    out = ["XCK%d ph%d ph%d ck%dp ck%dn 0 vsup 0 clkbuf" % (k, k, (k + 4) % N_PHASES, k, k)]
    for o in "pn":
        out.append("NLD%d%s 0 ck%d%s 0 0 nmos_lvt %s" % (k, o, k, o, device_params(fins)))
        out.append("CW%d%s ck%d%s 0 {cwire}" % (k, o, k, o))
    n_p, n_n = 3 * deser, 2 * deser
    out.append("NLP%d vsup ck%dn vsup vsup pmos_lvt %s" % (k, k, device_params(n_p)))
    out.append("NLN%d 0 ck%dn 0 0 nmos_lvt %s" % (k, k, device_params(n_n)))
    return "\n".join(out) + "\n"


def dco_deck(c: Corner, cells, coarse: int, fine: int, t_stop: float, dv: float = 0.0,
             cscale: float = 1.0, cwire: float = 1.5e-16, wave: str = "dco.txt", extra: str = "",
             high=IC_HIGH) -> str:
    lv = bit_levels(coarse, fine)
    bits = " ".join(tie(lv["c%d" % i]) for i in range(N_COARSE)) + " " + \
        " ".join(tie(lv["f%d" % i]) for i in range(N_FINE))
    deck = c.preamble("dco bench, coarse %d fine %d, supply %+g mV" % (coarse, fine, dv * 1e3))
    deck += "Vsup vsup 0 {vdd}\n"
    deck += "* the dco on its own supply (its current alone)\nVdco vdco 0 {vdd%+g}\n" % dv
    deck += "Xdco %s %s vdco 0 dco\n" % (" ".join("ph%d" % k for k in range(N_PHASES)), bits)
    deck += "* the phase nets' wires to the clkbufs\n"
    deck += "".join("CWPH%d ph%d 0 {cwire}\n" % (k, k) for k in range(N_PHASES))
    deck += "* the eight clkbufs of the lane and their loads\n"
    deck += "".join(clkbuf_load(k) for k in range(N_PHASES))
    deck += initial_state(cells, coarse, fine, c.vdd + dv, cscale, cwire, high)
    deck += extra
    deck += ".option method=gear\n"
    deck += ".save " + " ".join(VECTORS) + "\n"
    deck += ".tran %s %.6g 0 %s\n" % (T_STEP, t_stop, T_STEP)
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                       "wrdata %s %s" % (wave, " ".join(VECTORS)), ".endc", ".end", ""])
    return deck


# ---------------------------------------------------------------------------------------------
# One run

@dataclass(frozen=True)
class RunResult:
    coarse: int
    fine: int
    dv: float
    f: float                 # Hz, mean over the measured periods
    spacing_err: float       # s
    duty_min: float          # fraction
    duty_max: float
    idd: float               # A, mean supply current of the dco over the measured periods
    drift_ppm: float
    wall_s: float


def analyse(path, vdd: float, t_stop: float, coarse: int, fine: int, dv: float, wall_s: float) -> RunResult:
    w = read_wrdata(path, VECTORS, t_stop=t_stop)
    t = w["time"]
    level = 0.5 * (vdd + dv)
    rises = [rising_edges(t, w["v(ph%d)" % k], level) for k in range(N_PHASES)]
    falls = [falling_edges(t, w["v(ph%d)" % k], level) for k in range(N_PHASES)]
    w0 = window(rises[0], SETTLE_PERIODS, MEASURE_PERIODS)
    period = mean_period(w0)
    sp = phase_spacing(rises, w0)
    duties = []
    for k in range(N_PHASES):
        first = rises[k][rises[k] >= w0[0]]
        wk = window(first, 0, MEASURE_PERIODS - 1)
        duties.append(duty(rises[k], falls[k], wk))
    idd = -mean_current(t, w["i(vdco)"], w0[0], w0[-1])
    return RunResult(coarse, fine, dv, 1 / period, spacing_error(sp, period), min(duties),
                     max(duties), idd, drift_ppm(w0), wall_s)


class Bench:
    def __init__(self, c: Corner, cscale: float, cwire: float):
        self.c, self.cscale, self.cwire = c, cscale, cwire
        self.cells = bank_cells(Path(c.netlist).read_text())
        self.runs: dict = {}

    def simulate(self, coarse: int, fine: int, f_guess: float, dv: float = 0.0, high=IC_HIGH) -> RunResult:
        key = (coarse, fine, round(dv * 1e4)) + (() if high == IC_HIGH else (tuple(high),))
        if key in self.runs:
            return self.runs[key]
        name = "dco_c%02d_f%03d%s%s" % (coarse, fine, "" if dv == 0 else ("_%+dmv" % round(dv * 1e3)),
                                        "" if high == IC_HIGH else "_common")
        t_stop = (SETTLE_PERIODS + MEASURE_PERIODS + 2) * 1.15 / f_guess
        for attempt in (0, 1):
            t0 = time.time()
            deck = dco_deck(self.c, self.cells, coarse, fine, t_stop, dv, self.cscale, self.cwire,
                            wave=name + ".txt", high=high)
            run(deck, name, self.c.workdir)
            try:
                r = analyse(self.c.workdir / (name + ".txt"), self.c.vdd, t_stop, coarse, fine, dv,
                            time.time() - t0)
                break
            except MeasurementError as e:
                if attempt or "edges" not in str(e):
                    raise
                log("%s: %s; run again twice as long" % (name, e))
                t_stop *= 2
        log("coarse %2d fine %3d supply %+3.0f mV: %.4f GHz, spacing error %.3f ps, duty %.2f..%.2f %%, "
            "%.1f uA, drift %.1f ppm, %.0f s" % (coarse, fine, dv * 1e3, r.f / 1e9, r.spacing_err * 1e12,
                                                 100 * r.duty_min, 100 * r.duty_max, r.idd * 1e6,
                                                 r.drift_ppm, r.wall_s))
        self.runs[key] = r
        return r


# The code the clock recovery starts from out of reset (rtl/pilark_cdr.sv: CoarseReset, FineReset),
# at which another bench measures the oscillator's supply power.
RESET_CODE = (20, 128)


def power_run(c: Corner, code=RESET_CODE) -> RunResult:
    """One run of this bench's deck (the dco, its wires and the eight loaded clkbufs) at `code`
    (coarse, fine) on the corner's supply: its frequency and its supply current (RunResult.idd,
    the mean over the measured periods; power = idd x vdd). For the lane bench's energy row, which
    calls it in a folder of its own (c.workdir)."""
    text = Path(c.header).read_text()
    c.workdir.mkdir(parents=True, exist_ok=True)
    b = Bench(c, header_param(text, "cscale"), header_param(text, "cwire"))
    r = b.simulate(int(code[0]), int(code[1]), F_TARGET)
    if not (math.isfinite(r.idd) and r.idd > 0 and math.isfinite(r.f) and r.f > 0):
        raise MeasurementError("dco power run at %r: current %r A, frequency %r Hz" % (code, r.idd, r.f))
    return r


def node_drivers(netlist: str, node: str) -> list[str]:
    """The device lines of the dco subcircuit whose drain is the phase node `node` and whose gate
    is another phase node (the ring inverter and the cross-pair inverter that drive it)."""
    m = re.search(r"^\.subckt\s+dco\s.*?$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise MeasurementError("node_drivers: no .subckt dco in the netlist")
    out = []
    for line in m.group(1).splitlines():
        f = line.split()
        if f and f[0][0] in "Nn" and len(f) >= 6 and f[1] == node and re.fullmatch(r"ph[0-7]", f[2]):
            out.append(line.strip())
    if not out:
        raise MeasurementError("node_drivers: nothing drives %s" % node)
    return out


def stage_noise_deck(c: Corner, drivers) -> str:
    """.noise of the devices that drive one phase node, at the trip point: every gate at vdd/2
    (the input source), the output held at vdd/2 through a noiseless R_SENSE; an AC current into
    the output gives its impedance."""
    deck = c.preamble("dco stage noise at the trip point")
    deck += "Vsup vsup 0 {vdd}\nVin nin 0 dc {vdd/2} ac 1\nVmid mid 0 {vdd/2}\n"
    deck += "Rsense o mid %g noisy=0\nItest 0 o dc 0 ac 1\n" % R_SENSE
    for line in drivers:
        f = line.split()
        f[1], f[2] = "o", "nin"
        f[3:5] = ["vsup" if x == "vdd" else ("0" if x == "vss" else x) for x in f[3:5]]
        deck += " ".join(f) + "\n"
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                        "ac lin 1 %g %g" % (F_NOISE, F_NOISE), "let zr = real(v(o))", "let zi = imag(v(o))",
                        "print zr zi", "noise v(o) vin lin 1 %g %g" % (F_NOISE, F_NOISE), "setplot noise1",
                        "print onoise_spectrum", ".endc", ".end", ""])
    return deck


def node_noise_psd(c: Corner, netlist: str, node: str = "ph0") -> float:
    """One-sided noise current density (A^2/Hz) of the devices driving `node`, at F_NOISE."""
    log_path = run(stage_noise_deck(c, node_drivers(netlist, node)), "dco_noise_" + node, c.workdir)
    vals = measures(log_path, ["zr", "zi", "onoise_spectrum"])
    z = math.hypot(vals["zr"], vals["zi"])
    if not (z > 0 and vals["onoise_spectrum"] > 0):
        raise SimulationError("stage noise: impedance or noise not positive in %s" % log_path)
    return (vals["onoise_spectrum"] / z) ** 2


def jitter_main(c: Corner, cscale: float, cwire: float, coarse: int, fine: int, f_guess: float) -> list:
    netlist = Path(c.netlist).read_text()
    drivers = {k: sorted(" ".join(l.split()[4:]) for l in node_drivers(netlist, "ph%d" % k)) for k in range(N_PHASES)}
    if any(drivers[k] != drivers[0] for k in range(N_PHASES)):
        raise MeasurementError("jitter: the phase nodes' drivers differ; one .noise does not serve all")
    psd = node_noise_psd(c, netlist, "ph0")
    sigma = held_sigma(psd, T_NOISE)
    extra = "* seeded noise currents, one a phase node (.noise of its drivers, white at %g Hz)\n" % F_NOISE
    extra += "".join("INZ%d 0 ph%d dc 0 trrandom(2 %g 0 %.6g 0)\n" % (k, k, T_NOISE, sigma) for k in range(N_PHASES))
    t_stop = (SETTLE_PERIODS + JITTER_PERIODS + 2) * 1.1 / f_guess
    cells = bank_cells(netlist)
    out = {}
    for tag, add in (("quiet", ""), ("noisy", extra)):
        name = "dco_jitter_%s_c%02d_f%03d" % (tag, coarse, fine)
        deck = dco_deck(c, cells, coarse, fine, t_stop, 0.0, cscale, cwire, wave=name + ".txt", extra=add)
        run(deck, name, c.workdir, timeout_s=7200)
        w = read_wrdata(c.workdir / (name + ".txt"), VECTORS, t_stop=t_stop)
        r0 = rising_edges(w["time"], w["v(ph0)"], 0.5 * c.vdd)
        out[tag] = (1 / mean_period(window(r0, SETTLE_PERIODS, JITTER_PERIODS)),
                    period_jitter(window(r0, SETTLE_PERIODS, JITTER_PERIODS)))
        log("jitter %s: %.4f GHz, period jitter %.1f fs rms, cycle-to-cycle %.1f fs rms"
            % (tag, out[tag][0] / 1e9, out[tag][1][0] * 1e15, out[tag][1][1] * 1e15))
    return [("noise_current_pa_rthz", math.sqrt(psd) * 1e12), ("noise_sigma_ua", sigma * 1e6),
            ("jitter_f_ghz", out["noisy"][0] / 1e9), ("jitter_periods", JITTER_PERIODS),
            ("period_jitter_fs", out["noisy"][1][0] * 1e15), ("cc_jitter_fs", out["noisy"][1][1] * 1e15),
            ("period_jitter_quiet_fs", out["quiet"][1][0] * 1e15)]


def guess_between(sweep_inv: dict, coarse: int) -> float:
    """Frequency expected at a coarse code from the runs so far (1/f linear in the code)."""
    codes = sorted(sweep_inv)
    inv = [sweep_inv[k] for k in codes]
    return 1 / float(np.interp(coarse, codes, inv))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jitter", nargs=2, type=int, metavar=("COARSE", "FINE"),
                    help="only the period-jitter estimate at this code (by hand, not in the sign-off)")
    args = ap.parse_args(argv)
    t_wall, t_cpu = time.time(), cpu_seconds()
    c = Corner.from_env()
    text = Path(c.header).read_text()
    if args.jitter:
        figures = jitter_main(c, header_param(text, "cscale"), header_param(text, "cwire"),
                              args.jitter[0], args.jitter[1], F_TARGET)
        print_figures(figures + [("wall_s", time.time() - t_wall), ("cpu_s", cpu_seconds() - t_cpu)])
        return 0
    b = Bench(c, header_param(text, "cscale"), header_param(text, "cwire"))
    figures = []

    # coarse sweep at the two ends of the fine code
    sweep = {}
    fast = b.simulate(0, 0, F_GUESS_FAST)
    slow = b.simulate(63, 255, fast.f * SLOW_OVER_FAST)
    inv = {0: 1 / fast.f, 63: 1 / slow.f}
    for cc in SWEEP_COARSE:
        fs = []
        for ff in SWEEP_FINE:
            fs.append(b.simulate(cc, ff, guess_between(inv, cc)).f)
        sweep[cc] = tuple(fs)
        inv[cc] = 1 / fs[0]
        figures += [("f_c%02d_f%03d_ghz" % (cc, ff), f / 1e9) for ff, f in zip(SWEEP_FINE, fs)]
    f_max, f_min = b.runs[(0, 0, 0)].f, b.runs[(63, 255, 0)].f
    figures += [("f_max_ghz", f_max / 1e9), ("f_min_ghz", f_min / 1e9),
                ("range_high_pct", (f_max / F_TARGET - 1) * 100),
                ("range_low_pct", (1 - f_min / F_TARGET) * 100)]

    # the coarse code nearest 4 GHz at fine 128 (one correction from the measured coarse step)
    cc = pick_coarse(sweep)
    mid = b.simulate(cc, FINE_MID, F_TARGET)
    nxt = b.simulate(min(cc + 1, 63), FINE_MID, F_TARGET) if cc < 63 else None
    if nxt is not None and abs(nxt.f - F_TARGET) < abs(mid.f - F_TARGET):
        cc, mid = cc + 1, nxt
        nxt = b.simulate(min(cc + 1, 63), FINE_MID, F_TARGET) if cc < 63 else None
    elif cc > 0 and mid.f < F_TARGET:
        prv = b.simulate(cc - 1, FINE_MID, F_TARGET)
        if abs(prv.f - F_TARGET) < abs(mid.f - F_TARGET):
            cc, nxt, mid = cc - 1, mid, prv
    if nxt is None:
        raise MeasurementError("the coarse code nearest 4 GHz is the last one: no coarse step above it")
    fine = {n: b.simulate(cc, n, mid.f).f for n in (FINE_MID - 1, FINE_MID, FINE_MID + 1, 0, 255)}
    steps = steps_ppm({n: fine[n] for n in (FINE_MID - 1, FINE_MID, FINE_MID + 1)})
    fine_range = (fine[0] - fine[255]) / mid.f
    coarse_step = (mid.f - nxt.f) / mid.f
    figures += [("coarse_code", cc), ("f_center_ghz", mid.f / 1e9),
                ("fine_step_carry_ppm", steps[FINE_MID - 1]), ("fine_step_lsb_ppm", steps[FINE_MID]),
                ("fine_step_ppm", largest_step(steps)),
                ("fine_lsb_mean_ppm", fine_range / 255 * 1e6),
                ("fine_range_pct", fine_range * 100), ("coarse_step_pct", coarse_step * 100),
                ("fine_over_coarse", fine_range / coarse_step if coarse_step > 0 else float("nan"))]
    if not coarse_step > 0:
        raise MeasurementError("the coarse step at code %d is not positive (%.4g)" % (cc, coarse_step))

    # spacing, duty, power at that code; the supply 10 mV either way
    lo = b.simulate(cc, FINE_MID, mid.f, dv=-DV_SUPPLY)
    hi = b.simulate(cc, FINE_MID, mid.f, dv=+DV_SUPPLY)
    # start-up from the ring's common-mode state (every phase equal to its complement)
    try:
        cm = b.simulate(cc, FINE_MID, mid.f, high=IC_COMMON)
        start_ok = int(abs(cm.f / mid.f - 1) < START_TOL and cm.spacing_err < 1e-12)
        f_cm = cm.f
    except MeasurementError as e:
        log("start from the common-mode state: no running ring (%s)" % e)
        start_ok, f_cm = 0, 0.0
    figures += [("start_common_ok", start_ok), ("start_common_f_ghz", f_cm / 1e9)]
    worst_sp = max(r.spacing_err for r in b.runs.values())
    figures += [("spacing_error_ps", mid.spacing_err * 1e12), ("spacing_error_all_ps", worst_sp * 1e12),
                ("duty_min_pct", 100 * mid.duty_min), ("duty_max_pct", 100 * mid.duty_max),
                ("duty_min_all_pct", 100 * min(r.duty_min for r in b.runs.values())),
                ("duty_max_all_pct", 100 * max(r.duty_max for r in b.runs.values())),
                ("supply_ppm_per_mv", sensitivity_ppm_per_mv(lo.f, hi.f, mid.f, DV_SUPPLY)),
                ("idd_ua", mid.idd * 1e6), ("power_uw", mid.idd * c.vdd * 1e6),
                ("drift_ppm", max(abs(r.drift_ppm) for r in b.runs.values())),
                ("runs", len(b.runs)), ("periods", MEASURE_PERIODS),
                ("wall_s", time.time() - t_wall), ("cpu_s", cpu_seconds() - t_cpu)]
    print_figures(figures)
    return 0


if __name__ == "__main__":
    command_main(main, "dco")
