"""The `deser` command bench: two deser4 on different clock phases and their shared word-clock
divider behind their real drivers, from every start state of the divider, at every corner.

Run by the sign-off tool once per corner as `python -m pilark.benches.deser`. One deck per start
state of the divider (kept in the run folder as deser_start_D1D2/deser.sp):

* two transistor cml2cmos latches as the lane has them: slice b's middle data latch (clkbuf 2,
  phases 2 and 6) and slice c's edge latch (clkbuf 3, phases 3 and 7), each fed as CML (two
  sources through 50 ohm with 15 ps edges, high at vdd and low CML_SWING below it, the latched
  swing of cml_sampler) with its sampler's decisions of one transmitted PRBS7 Gray PAM4 symbol
  stream, each bit's edge centred T_CML after its sampler's clock phase crosses: slice b decides
  u2 (level >= 2) of symbols 4 m + 1, slice c's edge sampler the sign of the transition into
  symbol 4 m + 2 (edge_decisions);
* each latch output into its deser4 on the clock the lane gives it (pilark.benches.fixtures.deser_clock:
  clkbuf 5's outn for slice b's data, clkbuf 6's outn for slice c's edge), and the deser4 on the
  frame the lane gives it (deser_frame: fra for slices a and b, frb for c and d);
* the shared divider wordclk on clkbuf 0's outn (on bench phases of its own, so that the margin
  runs can move it alone), its .ic setting the counter's start state (D1, D2) and the 500 MHz
  flop's D3 (d3_start: D1 xor D2, both values over the four runs) (the one place .ic is used);
  its clk1g and clk500, the logic's clk_1g_i and clk_i, each loaded by the logic's clock input;
* every clkbuf output carrying the rest of its load in the lane (gate fins of the CML blocks'
  clock switches, the clock inputs of the other deser4), each frame the other nine deser4 frame
  inputs and its wire across the lane, every q the logic's input flip-flop;
* the two deser4 and the divider on supplies of their own (energy), the rest on vsup.

The bench samples both deser4's q0..q3 at each rising edge of clk1g after T_SETTLE (as the logic
captures them), places each word on the decisions' time grid, and compares:
* bit_errors / bits_checked: each deser4's bits with the decisions its latch was sent, at that
  deser4's own best latency (compare_words);
* words_misaligned / words_checked: each word of the two deser4 together against the layout of
  docs/logic.md (symbol i of a word is slice i mod 4's decision i div 4: both deser4 hold the
  same four decisions m .. m + 3), at the one latency that both share (count_misaligned).
At the divider's outputs (vdd/2 crossings) it pairs each rising edge of clk500 with the clk1g
rise it shares (pair_clocks): the skew t(clk500) - t(clk1g) of every clk500 rise after T_SETTLE,
clk500's period, and the count of clk500 rises missing or extra against one on every other clk1g
rise; and the latest change of D3's input after the divider's ck rises (the gating's timing).
It sums these over the four start states, checks that the divider held each start state and
counted (a Johnson cycle, D3 toggling on every rise of D2), and prints the deser4's energy per
decision (its own supply over whole 1 GHz periods, mean of the two), the divider's energy per
word, the outputs' change after clk1g, the clk500 figures and wall_s. With --margins it moves
the divider's clock (frame margins) and the deser4s' clocks with the divider's (data margins)
earlier and later by bisection at the first start state's latency and prints the four margins.

`deser_run(corner, workdir)` is the plain measurement for another bench to call (the lane bench,
to add the twenty deser4 and the divider to its energy): the four start-state runs.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilark.model import pam4
from pilark.benches import measure
from pilark.benches.fixtures import clock_source, command_main, deser_clock, print_figures
from pilark.benches.measure import MeasurementError, SimulationError
from pilark.benches.spice import Corner, run

T_BIT = 250e-12          # one decision of one latch: a quarter-rate period (4 UI of 16 GBd)
T_WORD = 4 * T_BIT       # one word of the logic (1 GHz)
T_EDGE = 15e-12          # edges of the bench's sources
R_SRC = 50.0             # source impedance of the bench's clock phases and CML data
CML_SWING = 0.35         # V, CML low level below vdd (cml_sampler latched swing: 0.39/0.37/0.35 V tt/ss/ff)
T0 = 75e-12              # phase 0 crosses vdd/2 rising at T0 + k * T_BIT (the divider's first
                         # clock edge, phase 4, then comes 200 ps into the run, after its .ic state
                         # is read at 75 ps)
T_PHASE = T_BIT / 8      # phase k of 8 is phase 0 delayed by k * T_PHASE (half a UI)
T_CML = 30e-12           # a decision's CML edge is centred this long after its sampler's phase
                         # crosses (clkbuf delay about 15 ps and the sampler's regeneration about 15 ps)
T_SETTLE = 2.0e-9        # words captured before this time are start-up
N_WORDS = 9              # words compared in each start state's run (36 in all)
N_WORDS_MARGIN = 6       # words compared in each run of the margin search (48 bits)
MAX_LATENCY = 8          # decisions searched for the latency
MIN_BITS = 127           # bits compared over all runs, at least (row deser_count)
MIN_WORDS = 32           # words compared over all runs, at least
T_STEP = "4p"            # largest step: with 5 ps the transient from start state 10 at ff stopped
                         # at 4.05 ns (time step too small where clkbuf 3 switches; Gear, the
                         # phase nodes' wire), at 4 ps it ran
BITS_PER_WORD = 4
START_STATES = ((0, 0), (1, 0), (1, 1), (0, 1))   # (D1, D2): the Johnson counter's cycle
SEGMENT = 61             # each start state's run sends the symbol stream from a different place
WORDCLK_CLKBUF = 0       # the divider's clock: clkbuf 0's outn, rising at phase 4
JOBS = 1                 # ngspice runs side by side in the sign-off's bench (make deser: 4)

# Loads of a clkbuf output in the lane beyond the cells a deck simulates (gate fins of nmos_lvt):
SAMPLER_CLK_FINS = 40    # a cml_sampler's clock switches on each of clkp and clkn
LATCH_CLK_FINS = 12      # a cml2cmos latch on each of clkp and clkn
MUX_WINDOW_FINS = 48     # the IIR mux's window switches on a data clock (ckap/ckan ...)
FRAME_INPUTS = 10        # deser4 on each frame (slices a and b on fra, c and d on frb)

VECTORS = ["v(clk1g)", "v(bq0)", "v(bq1)", "v(bq2)", "v(bq3)", "v(cq0)", "v(cq1)", "v(cq2)",
           "v(cq3)", "i(vdb)", "i(vdc)", "i(vdw)", "v(xw.d1)", "v(xw.d2)", "v(db)", "v(dc)",
           "v(fra)", "v(frb)", "v(clk500)", "v(xw.d3)", "v(xw.d3n)", "v(xw.ck)"]
MIN_CLK500_EDGES = 16    # clk500 rises compared over all runs, at least (row deser_clk500_count;
                         # 4 or 5 a run after T_SETTLE)


def d3_start(state: tuple[int, int]) -> int:
    """D3's start state (the 500 MHz flop) in the run from counter state (D1, D2): D1 xor D2, so
    that D3 starts at 0 from 00 and 11 and at 1 from 10 and 01: both values, each with D2 (clk1g)
    low and high, and the runs start at positions 0, 5, 6 and 3 of the eight-state cycle of
    (D1, D2, D3), both halves of it (clk500 on either parity of clk1g's rises)."""
    a, b = state
    return int(a) ^ int(b)


_J1 = "l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9"


def junction(nfin: int) -> str:
    """The junction-area string of pilark.sizing's rule for nfin fins."""
    if int(nfin) != nfin or nfin < 1:
        raise ValueError("nfin must be a positive integer, got %r" % nfin)
    a = nfin * 27e-9 * 34e-9
    p = 2 * 34e-9 + nfin * 27e-9
    return "l=21n asej=%.4g adej=%.4g psej=%.4g pdej=%.4g" % (a, a, p, p)


def log(msg: str) -> None:
    print("deser: " + msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------
# The lane's wiring of the twenty deser4 (circuits/deser4.sp, circuits/wordclk.sp)

def latch_clkbuf(s_i: int, w: str) -> int:
    """The clkbuf of sampler w's latch in slice s_i: data and error on 2 s, edge on 2 s - 1."""
    return (2 * s_i - 1) % 8 if w == "x" else 2 * s_i


def capture_phase(s_i: int, w: str) -> int:
    """The phase P (numbered 6..13 in the order of the symbols) on whose rising edge the deser4
    of sampler w of slice s_i captures its latch: its clock, clkbuf k+3's outn, rises at k+7."""
    return {"x": 2 * s_i + 6}.get(w, 2 * s_i + 7)


def deser_frame(s_i: int) -> str:
    """The frame of the divider that slice s_i's deser4 retime: slices a and b (P = 6..9) fra,
    slices c and d (P = 10..13) frb (circuits/wordclk.sp, "Which deser4 takes which frame")."""
    if s_i not in (0, 1, 2, 3):
        raise ValueError("slice index %r is not 0..3" % s_i)
    return "fra" if s_i < 2 else "frb"


@dataclass(frozen=True)
class Channel:
    tag: str             # net prefix in the deck
    s_i: int             # slice 0..3 (a..d)
    w: str               # sampler: "2" the middle data sampler, "x" the edge sampler

    @property
    def latch_clkbuf(self) -> int:
        return latch_clkbuf(self.s_i, self.w)

    @property
    def deser_clkbuf(self) -> int:
        return deser_clock(self.s_i, self.w)

    @property
    def frame(self) -> str:
        return deser_frame(self.s_i)

    @property
    def phase(self) -> int:
        return capture_phase(self.s_i, self.w)

    @property
    def latch_phase(self) -> int:
        """The bench phase whose rising crossing clocks the latch (and its sampler)."""
        return self.latch_clkbuf


# slice b's middle data latch (fra, its retiming 9 phases after the counter's edge: the hold side)
# and slice c's edge latch (frb, 6 phases after frb's edge: the setup side)
CHANNELS = (Channel("b", 1, "2"), Channel("c", 2, "x"))


# ---------------------------------------------------------------------------------------------
# What the latches decide

def data_decisions(levels, s_i: int, n: int) -> np.ndarray:
    """Slice s_i's middle data sampler (u2: level >= 2) on symbols 4 m + s_i, m = 0..n-1."""
    levels = np.asarray(levels)
    idx = 4 * np.arange(n) + s_i
    if idx[-1] >= levels.size:
        raise MeasurementError("data_decisions: %d symbols are too few for %d decisions" % (levels.size, n))
    return (levels[idx] >= 2).astype(np.int64)


def edge_decisions(levels, s_i: int, n: int) -> np.ndarray:
    """Slice s_i's edge sampler (threshold 0), half a UI before symbol 4 m + s_i: 1 when the
    transition from symbol 4 m + s_i - 1 crosses above 0 there, the mean of the two amplitudes
    above 0, a tie (two opposite levels) taken by the later symbol's sign."""
    levels = np.asarray(levels)
    idx = 4 * np.arange(n) + s_i
    if idx[0] < 1 or idx[-1] >= levels.size:
        raise MeasurementError("edge_decisions: symbols %d..%d not within the %d given (and the first "
                               "needs one before it)" % (idx[0] - 1, idx[-1], levels.size))
    a = pam4.level_to_amplitude(levels)
    s = a[idx - 1] + a[idx]
    return ((s > 1e-9) | ((np.abs(s) <= 1e-9) & (a[idx] > 0))).astype(np.int64)


def decisions(ch: Channel, levels, n: int) -> np.ndarray:
    return edge_decisions(levels, ch.s_i, n) if ch.w == "x" else data_decisions(levels, ch.s_i, n)


# ---------------------------------------------------------------------------------------------
# Measurement (product code, tested in tests/test_deser_bench.py)

def rising_edges(t, v, level: float) -> np.ndarray:
    """Times at which v crosses `level` upwards, linearly interpolated; raises when there is none."""
    return _crossings(t, v, level, rising=True)


def _crossings(t, v, level: float, rising: bool | None) -> np.ndarray:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("crossings: t and v must be 1-D arrays of the same length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("crossings: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("crossings: time is not strictly increasing")
    up = (v[:-1] < level) & (v[1:] >= level)
    down = (v[:-1] >= level) & (v[1:] < level)
    k = np.flatnonzero(up if rising else (down if rising is False else (up | down)))
    if k.size == 0 and rising is not None:
        raise MeasurementError("crossings: the signal never %s through %.4g V"
                               % ("rises" if rising else "falls", level))
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def transitions(t, v, level: float) -> np.ndarray:
    """Times at which v crosses `level` either way (possibly none)."""
    return _crossings(t, v, level, rising=None)


@dataclass(frozen=True)
class WordComparison:
    latency: int         # decisions: the newest bit (q3) of word j is sent[newest[j] - latency]
    words: int
    bits_checked: int
    bit_errors: int
    first_error: int | None   # index of the first wrong bit among those compared


def word_index(t_words, t_b0: float, t_bit: float, phase: float | None = None) -> tuple[np.ndarray, float]:
    """Decision index of each word edge on the decisions' time grid, and the edges' phase on it.

    x = (t_w - t_b0) / t_bit; the word edges are synchronous with the decisions, so the fractions
    of x gather around one phase (0..1), their circular mean unless `phase` is given. The index is
    round(x - phase): the same for every edge near that phase, even when the phase lies near a
    boundary (where floor(x) would flip from edge to edge). Raises when an edge's fraction lies
    more than a quarter of a decision from the phase (edges not synchronous).
    """
    t_words = np.asarray(t_words, dtype=float)
    if t_words.ndim != 1 or t_words.size == 0 or not np.all(np.isfinite(t_words)):
        raise MeasurementError("word_index: the word edges must be a non-empty 1-D array of times")
    if not (math.isfinite(t_b0) and math.isfinite(t_bit) and t_bit > 0):
        raise MeasurementError("word_index: t_b0 and t_bit must be finite, t_bit > 0")
    x = (t_words - t_b0) / t_bit
    if phase is None:
        ang = 2 * np.pi * (x % 1.0)
        phase = float((np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)) % 1.0)
    elif not (math.isfinite(phase) and 0.0 <= phase < 1.0):
        raise MeasurementError("word_index: phase must lie in [0, 1), got %r" % phase)
    dev = (x - phase + 0.5) % 1.0 - 0.5
    if np.any(np.abs(dev) > 0.25):
        raise MeasurementError("word_index: word edges are not synchronous with the decisions "
                               "(%.2f of a decision from their phase)" % float(np.max(np.abs(dev))))
    return np.round(x - phase).astype(np.int64), phase


def _check_words(sent, words, newest, what: str):
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size == 0 or not np.all(np.isin(sent, (0, 1))):
        raise MeasurementError("%s: sent must be a non-empty 1-D array of 0/1 bits" % what)
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != BITS_PER_WORD or words.shape[0] == 0:
        raise MeasurementError("%s: words must be an (n, 4) array of q0..q3" % what)
    if not np.all(np.isin(words, (-1, 0, 1))):
        raise MeasurementError("%s: a word bit is not 0, 1 or -1" % what)
    newest = np.asarray(newest)
    if newest.shape != (words.shape[0],) or not np.issubdtype(newest.dtype, np.integer):
        raise MeasurementError("%s: newest must give one integer decision index per word" % what)
    if np.any(np.diff(newest) != BITS_PER_WORD):
        raise MeasurementError("%s: words are not 4 decisions apart (a clock edge missing or "
                               "extra): %s" % (what, np.unique(np.diff(newest))))
    return sent, words, newest


def _expected(sent, newest, lat: int):
    """Indices of the four bits q0..q3 of each word at latency lat, and which words fit in sent."""
    first = newest - lat - (BITS_PER_WORD - 1)
    ok = (first >= 0) & (newest - lat < sent.size)
    idx = np.clip(first, 0, max(sent.size - BITS_PER_WORD, 0))[:, None] + np.arange(BITS_PER_WORD)[None, :]
    return np.clip(idx, 0, sent.size - 1), ok


def compare_words(sent, words, newest, max_latency: int, min_bits: int,
                  latency: int | None = None) -> WordComparison:
    """Compare one deser4's captured words with the decisions its latch was sent.

    sent: bits 0/1 in the order sent. words: array (n, 4) of bits q0..q3 (q0 earliest) sampled at
    each word's clock edge, -1 where a bit was undecided (always an error). newest: for each word,
    its place on the decisions' time grid (word_index). At latency L word j must hold
    sent[newest[j] - L - 3 .. newest[j] - L] in q0..q3. With `latency` None, L = 0..max_latency
    is searched and the one with the fewest errors taken (the smallest on a tie); otherwise L is
    fixed. Words whose bits fall outside `sent` are not compared. Raises MeasurementError when
    fewer than min_bits can be compared, or on malformed input.
    """
    sent, words, newest = _check_words(sent, words, newest, "compare_words")
    if int(max_latency) != max_latency or max_latency < 0 or int(min_bits) != min_bits or min_bits < 1:
        raise MeasurementError("compare_words: max_latency >= 0 and min_bits >= 1 must be integers")
    lats = range(int(max_latency) + 1) if latency is None else [int(latency)]
    best = None
    for lat in lats:
        idx, ok = _expected(sent, newest, lat)
        if not np.any(ok):
            continue
        wrong = (words[ok] != sent[idx[ok]]).ravel()
        n = wrong.size
        errs = int(wrong.sum())
        key = (errs / n, lat)
        if best is None or key < best[0]:
            fe = np.flatnonzero(wrong)
            best = (key, WordComparison(lat, int(ok.sum()), n, errs, int(fe[0]) if fe.size else None))
    if best is None:
        raise MeasurementError("compare_words: no word falls within the bits sent")
    cmp_ = best[1]
    if cmp_.bits_checked < min_bits:
        raise MeasurementError("compare_words: only %d bits compared at latency %d, fewer than %d"
                               % (cmp_.bits_checked, cmp_.latency, min_bits))
    return cmp_


@dataclass(frozen=True)
class WordAlignment:
    latency: int           # the one latency (decisions) that every deser4's words are held to
    words_checked: int     # words in which every deser4's four bits fall within what was sent
    words_misaligned: int  # of those, words in which some deser4 holds other bits than the layout
    first_misaligned: int | None   # index (among the words compared) of the first such word


def count_misaligned(sents, words_list, newest, max_latency: int, min_words: int,
                     latency: int | None = None) -> WordAlignment:
    """Compare whole words of several deser4 with the layout of docs/logic.md.

    sents[c]: the decisions of deser4 c's latch, in the order sent, indexed on one common grid
    (decision m of every slice belongs to the same group of four symbols 4 m .. 4 m + 3).
    words_list[c]: deser4 c's (n, 4) words q0..q3 taken at the same n edges of the word clock.
    newest: each edge's place on that grid (word_index). At the one latency L shared by all,
    word j must hold decisions newest[j] - L - 3 .. newest[j] - L of every deser4; a word in which
    any deser4's four bits differ (a deser4 that takes another group of four decisions, or a
    wrong or undecided bit) is misaligned. L is searched over 0..max_latency (fewest misaligned
    words, the smallest on a tie) unless given. Raises MeasurementError on malformed input, on
    fewer than two deser4, or when fewer than min_words words can be compared.
    """
    if len(sents) != len(words_list) or len(sents) < 2:
        raise MeasurementError("count_misaligned: needs the sent decisions and words of two or more deser4")
    checked = [_check_words(s, w, newest, "count_misaligned") for s, w in zip(sents, words_list)]
    newest = checked[0][2]
    if len({w.shape[0] for _, w, _ in checked}) != 1:
        raise MeasurementError("count_misaligned: the deser4's words were not taken on the same edges")
    if int(max_latency) != max_latency or max_latency < 0 or int(min_words) != min_words or min_words < 1:
        raise MeasurementError("count_misaligned: max_latency >= 0 and min_words >= 1 must be integers")
    lats = range(int(max_latency) + 1) if latency is None else [int(latency)]
    best = None
    for lat in lats:
        ok = np.ones(newest.size, dtype=bool)
        bad = np.zeros(newest.size, dtype=bool)
        for sent, words, _ in checked:
            idx, fits = _expected(sent, newest, lat)
            ok &= fits
            bad |= np.any(words != sent[idx], axis=1)
        if not np.any(ok):
            continue
        wrong = bad[ok]
        key = (float(wrong.mean()), lat)
        if best is None or key < best[0]:
            fw = np.flatnonzero(wrong)
            best = (key, WordAlignment(lat, int(ok.sum()), int(wrong.sum()),
                                       int(fw[0]) if fw.size else None))
    if best is None:
        raise MeasurementError("count_misaligned: no word falls within the decisions sent")
    a = best[1]
    if a.words_checked < min_words:
        raise MeasurementError("count_misaligned: only %d words compared at latency %d, fewer than %d"
                               % (a.words_checked, a.latency, min_words))
    return a


def energy_per_bit_periods(t, i_supply, vdd: float, edges, bits_per_period: int = BITS_PER_WORD) -> tuple[float, int]:
    """Supply energy over whole clock periods (from the first to the last of `edges`) divided by
    the bits they carry; returns (joules per bit, periods). Raises when fewer than two edges or
    the energy is not positive."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("energy_per_bit_periods: needs two or more increasing clock edges")
    if int(bits_per_period) != bits_per_period or bits_per_period < 1:
        raise MeasurementError("energy_per_bit_periods: bits_per_period must be a positive integer")
    periods = edges.size - 1
    e = measure.supply_energy(t, i_supply, vdd, float(edges[0]), float(edges[-1]))
    if not e > 0.0:
        raise MeasurementError("energy_per_bit_periods: supply energy %.4g J is not positive "
                               "(the current must be positive when drawn: -i(V))" % e)
    return e / (periods * bits_per_period), periods


def change_after_edges(t_changes, edges, period: float) -> np.ndarray:
    """Delay of each output change after the latest word-clock edge before it (0..period).
    Changes before the first edge are left out; raises when none is left or edges are irregular."""
    t_changes = np.asarray(t_changes, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.abs(np.diff(edges) - period) > 0.05 * period):
        raise MeasurementError("change_after_edges: the word-clock edges are not %.3g s apart" % period)
    c = t_changes[(t_changes >= edges[0]) & (t_changes < edges[-1] + period)]
    if c.size == 0:
        raise MeasurementError("change_after_edges: no output change after the first edge")
    k = np.searchsorted(edges, c, side="right") - 1
    return c - edges[k]


@dataclass(frozen=True)
class ClockPair:
    skews: np.ndarray    # t(clk500 rise) - t(clk1g rise) of each clk500 rise compared (s)
    periods: np.ndarray  # clk500's rise-to-rise intervals among those (s)
    bad_edges: int       # clk500 rises missing or extra against one on every other clk1g rise
    edges_1g: int        # clk1g rises compared


def _edge_times(x, what: str) -> np.ndarray:
    if x is None:
        raise MeasurementError("pair_clocks: no %s edges given" % what)
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise MeasurementError("pair_clocks: the %s edges must be a non-empty 1-D array of finite, "
                               "increasing times" % what)
    return x


def pair_clocks(rise_1g, rise_500, period_1g: float, t_from: float, min_edges: int = 2) -> ClockPair:
    """clk500's rising edges against the clk1g rises that they share (wordclk's two outputs).

    clk1g's rises after t_from must lie period_1g apart (within 5 %); each clk500 rise within half
    a clk1g period of them is paired with the nearest clk1g rise, and its skew is
    t(clk500) - t(clk1g). A divider by 2 puts exactly one clk500 rise on every other clk1g rise:
    the count of missing or extra rises is the distance of the rises per clk1g edge from the
    nearer of the two alternating patterns 1 0 1 0 ... and 0 1 0 1 ... (a clk500 at 1 GHz counts
    half the clk1g edges, one rise missing counts 1). Raises MeasurementError on garbled or
    missing input, on irregular clk1g edges, or when fewer than min_edges clk500 rises are paired.
    """
    r1 = _edge_times(rise_1g, "clk1g")
    r5 = _edge_times(rise_500, "clk500")
    if not (math.isfinite(period_1g) and period_1g > 0 and math.isfinite(t_from)):
        raise MeasurementError("pair_clocks: period_1g must be positive and t_from finite")
    if int(min_edges) != min_edges or min_edges < 1:
        raise MeasurementError("pair_clocks: min_edges must be a positive integer")
    e1 = r1[r1 > t_from]
    if e1.size < 2 or np.any(np.abs(np.diff(e1) - period_1g) > 0.05 * period_1g):
        raise MeasurementError("pair_clocks: clk1g's rises after %.4g s are fewer than two or not "
                               "%.4g s apart" % (t_from, period_1g))
    r = r5[(r5 >= e1[0] - period_1g / 2) & (r5 < e1[-1] + period_1g / 2)]
    if r.size < min_edges:
        raise MeasurementError("pair_clocks: %d clk500 rises beside clk1g's %d, fewer than %d"
                               % (r.size, e1.size, min_edges))
    j = np.argmin(np.abs(r[:, None] - e1[None, :]), axis=1)
    per_edge = np.bincount(j, minlength=e1.size)
    alt = np.arange(e1.size) % 2
    bad = int(min(np.abs(per_edge - (1 - alt)).sum(), np.abs(per_edge - alt).sum()))
    return ClockPair(r - e1[j], np.diff(r), bad, int(e1.size))


# ---------------------------------------------------------------------------------------------
# The divider's start state

def divider_sequence(t, d1, d2, vdd: float, t_sample) -> list[tuple[int, int]]:
    """The divider's state (D1, D2) at each sampling instant; raises on an undecided level."""
    a = measure.sample_latches(t, d1, t_sample, vdd)
    b = measure.sample_latches(t, d2, t_sample, vdd)
    if np.any(a < 0) or np.any(b < 0):
        raise MeasurementError("divider_sequence: a divider node is between levels")
    return list(zip(a.tolist(), b.tolist()))


def is_johnson_cycle(seq) -> bool:
    """True when consecutive states follow D1' = not D2, D2' = D1."""
    return len(seq) >= 2 and all(n == (1 - p[1], p[0]) for p, n in zip(seq, seq[1:]))


def d3_follows(seq, d3) -> bool:
    """True when D3 (one level per state of `seq`) follows D3' = D3 xor (D1 and not D2): it
    toggles on the edge on which D2 rises and holds on the other three."""
    d3 = list(d3)
    if len(seq) < 2 or len(d3) != len(seq) or any(x not in (0, 1) for x in d3):
        return False
    return all(n == (p ^ (s[0] & (1 - s[1]))) for s, p, n in zip(seq, d3, d3[1:]))


def divider_samples(n: int) -> np.ndarray:
    """Instants half a 4 GHz period before each of the divider's moves (its clock, clkbuf
    WORDCLK_CLKBUF's outn, rising at phase WORDCLK_CLKBUF + 4), starting with the first one after
    t = 0 (which reads the .ic state)."""
    t_first = (T0 + WORDCLK_CLKBUF * T_PHASE + 4 * T_PHASE - T_BIT / 2) % T_BIT
    return t_first + np.arange(n) * T_BIT


def analyse_divider(wave: dict, state: tuple[int, int], vdd: float):
    """The divider's part of a plain run's waveform (the vectors of VECTORS): its states
    (D1, D2) and D3 at 12 instants from the start (divider_samples), which must start at `state`
    and d3_start(state), count a Johnson cycle, and toggle D3 on every rise of D2 (raises
    SimulationError otherwise); clk500's rises against clk1g's after T_SETTLE (pair_clocks, at
    least two of them); and the latest change of D3's input after the divider's ck rises
    after T_SETTLE (the gating's settling within a 4 GHz period). Returns (the (D1, D2) states,
    the ClockPair, the settling in seconds)."""
    need = ("time", "v(xw.d1)", "v(xw.d2)", "v(xw.d3)", "v(clk1g)", "v(clk500)", "v(xw.ck)",
            "v(xw.d3n)")
    missing = [k for k in need if k not in wave]
    if missing:
        raise MeasurementError("analyse_divider: the waveform has no %s" % ", ".join(missing))
    t = wave["time"]
    samples = divider_samples(12)
    seq = divider_sequence(t, wave["v(xw.d1)"], wave["v(xw.d2)"], vdd, samples)
    d3 = measure.sample_latches(t, wave["v(xw.d3)"], samples, vdd)
    if np.any(d3 < 0):
        raise SimulationError("divider from %d%d: D3 between levels at a sample" % tuple(state))
    if seq[0] != tuple(state) or d3[0] != d3_start(state):
        raise SimulationError("divider did not hold its start state %d%d, D3 %d: %s, D3 %s"
                              % (tuple(state) + (d3_start(state), seq[:3], d3[:3].tolist())))
    if not is_johnson_cycle(seq):
        raise SimulationError("divider from %d%d does not count: %s" % (tuple(state) + (seq,)))
    if not d3_follows(seq, d3.tolist()):
        raise SimulationError("divider from %d%d: D3 does not toggle on D2's rises: %s, D3 %s"
                              % (tuple(state) + (seq, d3.tolist())))
    clocks = pair_clocks(rising_edges(t, wave["v(clk1g)"], vdd / 2),
                         rising_edges(t, wave["v(clk500)"], vdd / 2), T_WORD, T_SETTLE)
    ck = rising_edges(t, wave["v(xw.ck)"], vdd / 2)
    ck = ck[ck > T_SETTLE]
    if ck.size < 2:
        raise MeasurementError("analyse_divider: fewer than two ck rises after the settle")
    d3n = transitions(t, wave["v(xw.d3n)"], vdd / 2)
    settle = float(np.max(change_after_edges(d3n[d3n > ck[0]], ck, T_BIT)))
    return seq, clocks, settle


def skew_range(skews) -> tuple[float, float, float]:
    """(min, max, largest magnitude) of the skews of every run (arrays, seconds); raises when
    none is given or one is not finite."""
    parts = [np.asarray(x, dtype=float).ravel() for x in (skews if skews is not None else [])]
    s = np.concatenate(parts) if parts else np.zeros(0)
    if s.size == 0 or not np.all(np.isfinite(s)):
        raise MeasurementError("skew_range: no skew, or one not finite")
    return float(s.min()), float(s.max()), float(np.max(np.abs(s)))


# ---------------------------------------------------------------------------------------------
# The deck

def _phase(name: str, node: str, k: int, shift: float) -> str:
    """Bench phase k (4 GHz, 0/vdd) through R_SRC, crossing vdd/2 rising at T0 + k T_PHASE + shift
    (mod one period): a behavioural source, which sets no breakpoints (pilark.benches.fixtures.clock_source),
    and the wire to its clkbuf's pin ({cwire}; without it the transient from start state 11 at ff
    stopped at 2.55 ns, time step too small at a phase node, 50 ohm into a gate alone)."""
    t_rise = (T0 + k * T_PHASE + shift) % T_BIT
    return (clock_source(name, node + "_s", t_rise, T_BIT) + "\n"
            + "R%s %s_s %s %g\nCW%s %s 0 {cwire}\n" % (name, node, node, R_SRC, name, node))


def _clkbuf(tag: str, k: int, shift: float) -> str:
    """clkbuf k of the lane (inp phase k, inn phase k+4) on its own two bench phases."""
    out = _phase("P%sA" % tag, "ph%s_a" % tag, k, shift) + _phase("P%sB" % tag, "ph%s_b" % tag, k + 4, shift)
    return out + "XCK%s ph%s_a ph%s_b ck%sp ck%sn 0 vsup 0 clkbuf\n" % (tag, tag, tag, tag, tag)


def _clock_load(tag: str, node: str, fins: int, deser_inputs: int) -> str:
    """The rest of a clkbuf output's load in the lane: nmos_lvt gate fins for the CML blocks'
    clock switches, and the clock inputs (3 pmos + 2 nmos fins, deser4_ckinv) of other deser4."""
    out = ""
    if fins:
        out += "NLD%s 0 %s 0 0 nmos_lvt nfin=%d %s\n" % (tag, node, fins, junction(fins))
    if deser_inputs:
        n_p, n_n = 3 * deser_inputs, 2 * deser_inputs
        out += "NLP%s vsup %s vsup vsup pmos_lvt nfin=%d %s\n" % (tag, node, n_p, junction(n_p))
        out += "NLN%s 0 %s 0 0 nmos_lvt nfin=%d %s\n" % (tag, node, n_n, junction(n_n))
    return out


def _gate_load(tag: str, node: str, n_p: int, n_n: int, wires: int) -> str:
    """Gates of n_p pmos and n_n nmos fins (other inputs on a net) and `wires` more {cwire}."""
    out = ""
    if n_p:
        out += "NGP%s vsup %s vsup vsup pmos_lvt nfin=%d %s\n" % (tag, node, n_p, junction(n_p))
    if n_n:
        out += "NGN%s 0 %s 0 0 nmos_lvt nfin=%d %s\n" % (tag, node, n_n, junction(n_n))
    if wires:
        out += "CGW%s %s 0 {%d*cwire}\n" % (tag, node, wires)
    return out


def _cml_pwl(bits, t_first: float, high: float, low: float) -> str:
    """PWL points of one CML side: decision m from the middle of its edge at t_first + m T_BIT."""
    tb = t_first + np.arange(len(bits)) * T_BIT
    lev = [high if b else low for b in bits]
    pts = [(0.0, lev[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts.append((tb[k] - T_EDGE / 2, lev[k - 1]))
            pts.append((tb[k] + T_EDGE / 2, lev[k]))
    items = ["%.6g %.6g" % p for p in pts]
    return "\n+ ".join(" ".join(items[k:k + 8]) for k in range(0, len(items), 8))


def cml_first_edge(ch: Channel) -> float:
    """Time of the CML edge that starts decision 0 of the channel's latch."""
    return T0 + ch.latch_phase * T_PHASE + T_CML


def _data_clock_fins(latches: int) -> int:
    """CML clock load of a data clkbuf output: four samplers, `latches` latches, a mux window."""
    return 4 * SAMPLER_CLK_FINS + latches * LATCH_CLK_FINS + MUX_WINDOW_FINS


def _edge_clock_fins(latches: int) -> int:
    """CML clock load of an edge clkbuf output: one sampler and `latches` latches."""
    return SAMPLER_CLK_FINS + latches * LATCH_CLK_FINS


def deser_deck(c: Corner, state: tuple[int, int], bits: dict, t_stop: float,
               shift_div: float = 0.0, shift_des: float = 0.0) -> str:
    """The deser bench deck from divider start state `state`; bits[tag] are the decisions sent to
    each channel's latch. shift_des moves the deser4s' clkbufs and the divider's together against
    the latches (data margins), shift_div the divider's alone (frame margins)."""
    if tuple(ch.latch_clkbuf for ch in CHANNELS) != (2, 3) or \
            tuple(ch.deser_clkbuf for ch in CHANNELS) != (5, 6):
        raise RuntimeError("the deck's clkbuf loads are written for slice b's data and slice c's edge latch")
    vdd = c.vdd
    deck = c.preamble("deser bench: two cml2cmos latches into two deser4 and wordclk, start %d%d" % state)
    deck += "VDD vsup 0 {vdd}\nVDB vdb 0 {vdd}\nVDC vdc 0 {vdd}\nVDW vdw 0 {vdd}\n"
    # the latches' clocks: clkbuf 2 (slice b's data clock) and clkbuf 3 (slice c's edge clock)
    deck += _clkbuf("2", 2, 0.0) + _clkbuf("3", 3, 0.0)
    # the deser4s' clocks: clkbuf 5's outn (phase 1 = 9) and clkbuf 6's outn (phase 2 = 10)
    deck += _clkbuf("5", 5, shift_des) + _clkbuf("6", 6, shift_des)
    # the divider's clock: clkbuf 0's outn (phase 4), on bench phases of its own
    deck += _clkbuf("W", WORDCLK_CLKBUF, shift_des + shift_div)
    # the rest of each clkbuf output's load in the lane
    deck += "* clkbuf 2: slice b's data clock (four samplers, four latches, a mux window pin); its\n"
    deck += "* outn also clocks edge a's deser4\n"
    deck += _clock_load("2P", "ck2p", _data_clock_fins(3), 0) + _clock_load("2N", "ck2n", _data_clock_fins(3), 1)
    deck += "* clkbuf 0: slice a's data clock; its outn also clocks edge d's deser4 and the divider\n"
    deck += _clock_load("WP", "ckWp", _data_clock_fins(4), 0) + _clock_load("WN", "ckWn", _data_clock_fins(4), 1)
    deck += "* clkbuf 3: slice c's edge clock (one sampler, one latch); outn clocks slice a's four data deser4\n"
    deck += _clock_load("3P", "ck3p", _edge_clock_fins(0), 0) + _clock_load("3N", "ck3n", _edge_clock_fins(0), 4)
    deck += "* clkbuf 5: slice d's edge clock; outn clocks slice b's four data deser4 (one simulated)\n"
    deck += _clock_load("5P", "ck5p", _edge_clock_fins(1), 0) + _clock_load("5N", "ck5n", _edge_clock_fins(1), 3)
    deck += "* clkbuf 6: slice d's data clock; outn clocks slice c's edge deser4 (simulated)\n"
    deck += _clock_load("6P", "ck6p", _data_clock_fins(4), 0) + _clock_load("6N", "ck6n", _data_clock_fins(4), 0)
    hi, lo = vdd, vdd - CML_SWING
    for ch in CHANNELS:
        b = list(bits[ch.tag])
        t1 = cml_first_edge(ch)
        deck += "* %s latch: slice %s, sampler %s, on clkbuf %d; its deser4 on clkbuf %d's outn, frame %s\n" % (
            ch.tag, "abcd"[ch.s_i], ch.w, ch.latch_clkbuf, ch.deser_clkbuf, ch.frame)
        deck += "V%sP %sps 0 pwl(%s)\nR%sP %sps %sp %g\n" % (ch.tag, ch.tag, _cml_pwl(b, t1, hi, lo), ch.tag, ch.tag, ch.tag, R_SRC)
        deck += "V%sN %sns 0 pwl(%s)\nR%sN %sns %sn %g\n" % (ch.tag, ch.tag, _cml_pwl([1 - x for x in b], t1, hi, lo),
                                                         ch.tag, ch.tag, ch.tag, R_SRC)
        deck += "CW%sP %sp 0 {cwire}\nCW%sN %sn 0 {cwire}\n" % (ch.tag, ch.tag, ch.tag, ch.tag)
        k = ch.latch_clkbuf
        deck += "XL%s %sp %sn ck%dp ck%dn d%s vsup 0 cml2cmos\n" % (ch.tag, ch.tag, ch.tag, k, k, ch.tag)
        deck += "XD%s d%s ck%dn %s %sq0 %sq1 %sq2 %sq3 vd%s 0 deser4\n" % (
            ch.tag, ch.tag, ch.deser_clkbuf, ch.frame, ch.tag, ch.tag, ch.tag, ch.tag, ch.tag)
        for j in range(BITS_PER_WORD):
            deck += "NLGP%s%d vsup %sq%d vsup vsup pmos_lvt nfin=1 %s\n" % (ch.tag, j, ch.tag, j, _J1)
            deck += "NLGN%s%d 0 %sq%d 0 0 nmos_lvt nfin=1 %s\n" % (ch.tag, j, ch.tag, j, _J1)
            deck += "CLW%s%d %sq%d 0 {cwire}\n" % (ch.tag, j, ch.tag, j)
    deck += "XW ckWn fra frb clk1g clk500 vdw 0 wordclk\n"
    deck += "* each frame: nine more deser4 frame inputs (1 + 1 fin) and its wire across the lane\n"
    deck += _gate_load("FA", "fra", FRAME_INPUTS - 1, FRAME_INPUTS - 1, FRAME_INPUTS - 1)
    deck += _gate_load("FB", "frb", FRAME_INPUTS - 1, FRAME_INPUTS - 1, FRAME_INPUTS - 1)
    deck += "* clk1g: the logic's clock input (its first buffer, 2 + 2 fins) and the wire to it\n"
    deck += _gate_load("G", "clk1g", 2, 2, 9)
    deck += "* clk500: the logic's clk_i input, the same load as clk1g's\n"
    deck += _gate_load("H", "clk500", 2, 2, 9)
    a, b2 = state
    d3 = d3_start(state)
    deck += (".ic v(xw.d1)=%g v(xw.xd1.x1)=%g v(xw.d2)=%g v(xw.xd2.x1)=%g v(xw.d3)=%g v(xw.xd3.x1)=%g\n"
             % (a * vdd, (1 - a) * vdd, b2 * vdd, (1 - b2) * vdd, d3 * vdd, (1 - d3) * vdd))
    # KLU: with the default solver the operating point from start state 10 failed at tt (gmin and
    # source stepping); on start state 00 at tt, where both ran, KLU gave the same crossings of
    # clk1g, the frames, the latch outputs and q within 0.001 ps and the same energies within 1e-6.
    # Gear: with the trapezoidal rule the transient from start state 10 at ff stopped at 54 ps
    # (time step too small at a bench clock phase's node); Gear at the 5 ps step and the
    # trapezoidal rule at a 4 ps step both ran it, and agreed on every crossing of clk1g, the frames
    # and q within 0.75 ps, of the latch outputs within 1.7 ps, and on the energies within 0.6 %
    # (the deck before the phase nodes' wire, _phase).
    deck += ".option klu method=gear\n"
    deck += ".save " + " ".join(VECTORS) + "\n"
    deck += ".tran %s %.6g 0 %s\n" % (T_STEP, t_stop, T_STEP)
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                       "wrdata deser.txt " + " ".join(VECTORS), ".endc", ".end", ""])
    return deck


# ---------------------------------------------------------------------------------------------
# One run

@dataclass(frozen=True)
class RunResult:
    state: tuple[int, int]
    compare: dict            # channel tag -> WordComparison
    align: WordAlignment
    e_deser: dict            # channel tag -> joules per decision
    e_div_word: float        # joules per 1 GHz period
    periods: int
    q_delay: dict            # channel tag -> delays of q changes after clk1g (s)
    clocks: ClockPair | None  # clk500 against clk1g (plain runs)
    gate_settle: float | None  # latest change of D3's input after the divider's ck rises (s)
    divider_seq: list | None
    phase: float
    wall_s: float


def _n_decisions(n_words: int) -> int:
    return int(math.ceil((T_SETTLE + (n_words + 1) * T_WORD) / T_BIT)) + 2 * BITS_PER_WORD


def sent_decisions(n_dec: int, offset: int) -> dict:
    """Each channel's decisions, from the PRBS7 Gray PAM4 stream starting at symbol `offset`."""
    levels = pam4.symbols(offset + 4 * n_dec + 8)[offset:]
    return {ch.tag: decisions(ch, levels, n_dec) for ch in CHANNELS}


def analyse(path, sent: dict, vdd: float, t_stop: float, n_words: int, shift: float = 0.0,
            latency: int | None = None, min_bits: int = 1, min_words: int = 1,
            phase: float | None = None, timing: bool = True):
    """The bench's reading of one run's waveform file (ngspice wrdata of VECTORS).

    Both deser4's q0..q3 are sampled at the first n_words rising edges of clk1g after T_SETTLE
    and compared with what their latches were sent (compare_words each, count_misaligned
    together; each word's place on the decisions' grid from word_index, the grid starting at
    decision 0 of the first channel's latch and seen from the unshifted word clock). Returns
    (comparisons by channel, alignment, joules per decision by channel, divider joules per word,
    periods, q-change delays after clk1g by channel (None unless `timing`: a margin run that
    fails may hold an output still), the edges' phase on the grid, the waveform). Raises on a
    missing, garbled or short file.
    """
    wave = measure.read_wrdata(path, VECTORS, t_stop=t_stop)
    t = wave["time"]
    all_edges = rising_edges(t, wave["v(clk1g)"], vdd / 2)
    edges = all_edges[all_edges > T_SETTLE][:n_words]
    if edges.size < n_words:
        raise MeasurementError("deser: %d clk1g edges after the settle, %d wanted" % (edges.size, n_words))
    newest, phase = word_index(edges - shift, cml_first_edge(CHANNELS[0]), T_BIT, phase)
    words, cmps, e_des, q_delay = {}, {}, {}, {}
    for ch in CHANNELS:
        words[ch.tag] = np.stack([measure.sample_latches(t, wave["v(%sq%d)" % (ch.tag, k)], edges, vdd)
                                  for k in range(BITS_PER_WORD)], axis=1)
        cmps[ch.tag] = compare_words(sent[ch.tag], words[ch.tag], newest, MAX_LATENCY, min_bits,
                                     latency=latency)
        e_des[ch.tag], periods = energy_per_bit_periods(t, -wave["i(vd%s)" % ch.tag], vdd, edges)
        if timing:
            ch_t = np.concatenate([transitions(t, wave["v(%sq%d)" % (ch.tag, k)], vdd / 2)
                                   for k in range(BITS_PER_WORD)])
            q_delay[ch.tag] = change_after_edges(ch_t[ch_t > edges[0]], edges, T_WORD)
        else:
            q_delay[ch.tag] = None
    align = count_misaligned([sent[ch.tag] for ch in CHANNELS], [words[ch.tag] for ch in CHANNELS],
                             newest, MAX_LATENCY, min_words, latency=latency)
    e_div, _ = energy_per_bit_periods(t, -wave["i(vdw)"], vdd, edges, bits_per_period=1)
    return cmps, align, e_des, e_div, periods, q_delay, phase, wave


def _simulate(c: Corner, workdir: Path, name: str, state: tuple[int, int], offset: int,
              n_words: int, shift_div: float = 0.0, shift_des: float = 0.0,
              latency: int | None = None, phase: float | None = None) -> RunResult:
    t_start = time.time()
    n_dec = _n_decisions(n_words)
    sent = sent_decisions(n_dec, offset)
    t_stop = T_SETTLE + (n_words + 0.75) * T_WORD
    wd = Path(workdir) / name
    run(deser_deck(c, state, sent, t_stop, shift_div, shift_des), "deser", wd)
    plain = shift_div == 0.0 and shift_des == 0.0
    cmps, align, e_des, e_div, periods, q_delay, phase, wave = analyse(
        wd / "deser.txt", sent, c.vdd, t_stop, n_words, shift_div + shift_des, latency, 1, 1, phase,
        timing=plain)
    seq, clocks, settle = analyse_divider(wave, state, c.vdd) if plain else (None, None, None)
    return RunResult(tuple(state), cmps, align, e_des, e_div, periods, q_delay, clocks, settle, seq,
                     phase, time.time() - t_start)


# ---------------------------------------------------------------------------------------------
# The plain run: every start state

@dataclass(frozen=True)
class DeserResult:
    corner: str
    bit_errors: int
    bits_checked: int
    words_misaligned: int
    words_checked: int
    latencies: tuple             # the shared latency of each start state's run (decisions)
    energy_pj_per_bit: float     # one deser4, per decision (mean of the channels and runs)
    divider_pj_per_word: float   # the divider, per 1 GHz period
    energy_periods: int
    q_after_clk1g_ps: tuple      # (earliest, latest) change of the simulated q after clk1g
    lane_q_after_clk1g_ps: tuple  # the same for all twenty deser4, from the phase offsets
    clk500_skew_ps: tuple        # (min, max, largest magnitude) of t(clk500) - t(clk1g), every run
    clk500_period_ps: tuple      # (min, max) of clk500's rise-to-rise
    clk500_bad_edges: int        # clk500 rises missing or extra, every run
    clk500_edges: int            # clk500 rises compared, every run
    gate_settle_ps: float        # latest change of D3's input after ck rises, every run
    runs: tuple                  # RunResult of each start state
    wall_s: float


def lane_window(q_delay: dict) -> tuple[float, float]:
    """(earliest, latest) output change after clk1g of all twenty deser4 (seconds), from the
    simulated ones: identical cells, each on its own phase, so a deser4 on capture phase P changes
    (P - P_sim) phases after the simulated one on P_sim; the twenty span P = 6..13."""
    lo, hi = [], []
    for ch in CHANNELS:
        d = np.asarray(q_delay[ch.tag], dtype=float)
        if d.size == 0:
            raise MeasurementError("lane_window: no output change of %s" % ch.tag)
        lo.append(d.min() - (ch.phase - 6) * T_PHASE)
        hi.append(d.max() + (13 - ch.phase) * T_PHASE)
    return min(lo), max(hi)


def summarise(c: Corner, runs, wall_s: float) -> DeserResult:
    bit_errors = sum(r.compare[ch.tag].bit_errors for r in runs for ch in CHANNELS)
    bits = sum(r.compare[ch.tag].bits_checked for r in runs for ch in CHANNELS)
    mis = sum(r.align.words_misaligned for r in runs)
    words = sum(r.align.words_checked for r in runs)
    e = float(np.mean([r.e_deser[ch.tag] for r in runs for ch in CHANNELS]))
    e_div = float(np.mean([r.e_div_word for r in runs]))
    qd = {ch.tag: np.concatenate([r.q_delay[ch.tag] for r in runs]) for ch in CHANNELS}
    q_all = np.concatenate(list(qd.values()))
    lo, hi = lane_window(qd)
    if any(r.clocks is None or r.gate_settle is None for r in runs):
        raise MeasurementError("deser: a run has no clk500 measurement")
    sk_lo, sk_hi, sk_abs = skew_range([r.clocks.skews for r in runs])
    pers = np.concatenate([r.clocks.periods for r in runs])
    if pers.size == 0:
        raise MeasurementError("deser: no clk500 period measured")
    return DeserResult(c.name, bit_errors, bits, mis, words, tuple(r.align.latency for r in runs),
                       e * 1e12, e_div * 1e12, sum(r.periods for r in runs),
                       (q_all.min() * 1e12, q_all.max() * 1e12), (lo * 1e12, hi * 1e12),
                       (sk_lo * 1e12, sk_hi * 1e12, sk_abs * 1e12), (pers.min() * 1e12, pers.max() * 1e12),
                       sum(r.clocks.bad_edges for r in runs), sum(r.clocks.skews.size for r in runs),
                       max(r.gate_settle for r in runs) * 1e12, tuple(runs), wall_s)


def deser_run(c: Corner, workdir: Path, states=START_STATES[:1], jobs: int = 1) -> DeserResult:
    """The deser bench's measurement at corner c: the divider from each of `states`, one ngspice
    run each in workdir/deser_start_D1D2, `jobs` side by side. The default, one start state, is
    what the lane bench needs beside its transient (the energy of a deser4 and of the divider;
    the start state does not bear on them); the deser bench runs all four."""
    t0 = time.time()
    states = [tuple(st) for st in states]
    if not states or any(st not in START_STATES for st in states):
        raise ValueError("start states must be among %s, got %s" % (START_STATES, states))

    def one(st):
        k = START_STATES.index(st)
        return _simulate(c, workdir, "deser_start_%d%d" % st, st, k * SEGMENT, N_WORDS)

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        runs = list(pool.map(one, states))
    for r in runs:
        log("start %d%d, D3 %d: latency %d; errors %s; misaligned words %d of %d; divider %s; "
            "clk500 skew %+.2f..%+.2f ps over %d rises, %d missing or extra; D3's input settles "
            "%.1f ps after ck; %.0f s"
            % (r.state + (d3_start(r.state), r.align.latency,
                          " ".join("%s %d/%d (lat %d)" % (ch.tag, r.compare[ch.tag].bit_errors,
                                                          r.compare[ch.tag].bits_checked,
                                                          r.compare[ch.tag].latency) for ch in CHANNELS),
                          r.align.words_misaligned, r.align.words_checked,
                          " ".join("%d%d" % x for x in r.divider_seq[:5]),
                          r.clocks.skews.min() * 1e12, r.clocks.skews.max() * 1e12,
                          r.clocks.skews.size, r.clocks.bad_edges, r.gate_settle * 1e12, r.wall_s)))
    return summarise(c, runs, time.time() - t0)


def check_counts(r: DeserResult) -> None:
    """The deser bench's own minimum: every start state, MIN_BITS bits and MIN_WORDS words."""
    if len(r.runs) != len(START_STATES) or {x.state for x in r.runs} != set(START_STATES):
        raise MeasurementError("deser: ran start states %s, not all of %s"
                               % ([x.state for x in r.runs], START_STATES))
    if r.bits_checked < MIN_BITS or r.words_checked < MIN_WORDS:
        raise MeasurementError("deser: %d bits and %d words compared, fewer than %d and %d"
                               % (r.bits_checked, r.words_checked, MIN_BITS, MIN_WORDS))
    if r.clk500_edges < MIN_CLK500_EDGES:
        raise MeasurementError("deser: %d clk500 rises compared, fewer than %d"
                               % (r.clk500_edges, MIN_CLK500_EDGES))
    if {d3_start(x.state) for x in r.runs} != {0, 1}:
        raise MeasurementError("deser: D3 did not start at both levels over the runs")


# ---------------------------------------------------------------------------------------------
# Margins (make deser)

@dataclass(frozen=True)
class Margins:
    frame_setup_ps: float    # the divider's clock may come this much later with every word right
    frame_hold_ps: float     # ... and this much earlier
    data_setup_ps: float     # the deser4s' and the divider's clocks together this much earlier
    data_hold_ps: float      # ... and this much later
    runs: int


MARGIN_RESOLUTION = 2e-12
MARGIN_SPAN = 250e-12    # a shift of a whole decision fails for certain at a fixed latency


def deser_margins(c: Corner, workdir: Path, latency: int, phase: float, jobs: int = 4) -> Margins:
    """Four bisections to MARGIN_RESOLUTION, each run from the first start state and compared at
    the plain run's latency: a margin is the largest shift with every bit and word right. The
    divider's clock later (frame setup: slice c's edge deser4 retimes frb 6 phases after its
    edge), earlier (frame hold: slice b's data deser4 retimes fra 9 phases after it); the deser4s'
    clocks with the divider's earlier (data setup) and later (data hold) against the latches."""
    runs = [0]
    st = START_STATES[0]

    def passes(kind: str, shift: float) -> bool:
        runs[0] += 1
        sd, sv = (shift, 0.0) if kind == "frame" else (0.0, shift)
        r = _simulate(c, workdir, "margin_%s_%+06.1f" % (kind, shift * 1e12), st, 0, N_WORDS_MARGIN,
                      shift_div=sd, shift_des=sv, latency=latency, phase=phase)
        errs = sum(r.compare[ch.tag].bit_errors for ch in CHANNELS)
        log("%s: clock shifted %+.1f ps, %d bit errors, %d of %d words misaligned"
            % (kind, shift * 1e12, errs, r.align.words_misaligned, r.align.words_checked))
        return errs == 0 and r.align.words_misaligned == 0

    def search(kind: str, sign: float) -> float:
        lo, hi = 0.0, MARGIN_SPAN
        if passes(kind, sign * hi):
            raise SimulationError("margin search: no error with the clock a whole decision away")
        while hi - lo > MARGIN_RESOLUTION:
            mid = 0.5 * (lo + hi)
            if passes(kind, sign * mid):
                lo = mid
            else:
                hi = mid
        return lo

    with ThreadPoolExecutor(max_workers=max(1, min(4, jobs))) as pool:
        f = {k: pool.submit(search, *k) for k in [("frame", 1.0), ("frame", -1.0), ("data", -1.0), ("data", 1.0)]}
        m = {k: v.result() for k, v in f.items()}
    return Margins(m[("frame", 1.0)] * 1e12, m[("frame", -1.0)] * 1e12, m[("data", -1.0)] * 1e12,
                   m[("data", 1.0)] * 1e12, runs[0])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Pilark deser bench (run by signoff)")
    ap.add_argument("--margins", action="store_true",
                    help="also search the frame and data setup and hold margins")
    ap.add_argument("--start-states", action="store_true",
                    help="also print each start state's divider sequence (the plain run checks it)")
    ap.add_argument("--jobs", type=int, default=JOBS,
                    help="ngspice runs side by side (default %d)" % JOBS)
    args = ap.parse_args(argv)
    t_start = time.time()
    c = Corner.from_env()
    r = deser_run(c, c.workdir, states=START_STATES, jobs=args.jobs)
    check_counts(r)
    log("outputs change %.1f to %.1f ps after clk1g (all twenty, from the phases: %.1f to %.1f ps)"
        % (r.q_after_clk1g_ps + r.lane_q_after_clk1g_ps))
    figures = [("bit_errors", r.bit_errors), ("bits_checked", r.bits_checked),
               ("words_misaligned", r.words_misaligned), ("words_checked", r.words_checked),
               ("start_states", len(r.runs)),
               ("energy_pj_per_bit", r.energy_pj_per_bit),
               ("divider_fj_per_word", r.divider_pj_per_word * 1e3),
               ("q_after_clk1g_min_ps", r.q_after_clk1g_ps[0]),
               ("q_after_clk1g_max_ps", r.q_after_clk1g_ps[1]),
               ("lane_q_after_clk1g_min_ps", r.lane_q_after_clk1g_ps[0]),
               ("lane_q_after_clk1g_max_ps", r.lane_q_after_clk1g_ps[1]),
               ("clk500_skew_min_ps", r.clk500_skew_ps[0]),
               ("clk500_skew_max_ps", r.clk500_skew_ps[1]),
               ("clk500_skew_abs_max_ps", r.clk500_skew_ps[2]),
               ("clk500_period_min_ps", r.clk500_period_ps[0]),
               ("clk500_period_max_ps", r.clk500_period_ps[1]),
               ("clk500_edges_bad", r.clk500_bad_edges),
               ("clk500_edges_checked", r.clk500_edges),
               ("clk500_gate_settle_ps", r.gate_settle_ps)]
    if args.start_states:
        for run_ in r.runs:
            log("divider from %d%d: %s" % (run_.state + (" ".join("%d%d" % x for x in run_.divider_seq),)))
        figures.append(("divider_start_states_counting", len(r.runs)))
    if args.margins:
        m = deser_margins(c, c.workdir, r.runs[0].align.latency, r.runs[0].phase, jobs=args.jobs)
        figures += [("frame_setup_margin_ps", m.frame_setup_ps), ("frame_hold_margin_ps", m.frame_hold_ps),
                    ("data_setup_margin_ps", m.data_setup_ps), ("data_hold_margin_ps", m.data_hold_ps),
                    ("margin_runs", m.runs)]
    figures.append(("wall_s", time.time() - t_start))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    command_main(main, "deser")
