"""The `deser` command bench: one deser4 behind its real driver, at every corner.

Run by the sign-off tool once per corner as `python -m pilark.deser_bench`. The deck (kept in the
run folder as deser_main/deser.sp):

* the driver is a transistor cml2cmos latch, fed with PRBS7 at 4 Gb/s as CML: two sources through
  50 ohm with 15 ps edges, high at vdd and low CML_SWING below it (the latched swing of
  cml_sampler, its smallest corner figure), each bit's edge centred T_CML after the sampler's
  clock phase crosses vdd/2, as a sampler's decision comes;
* the latch is clocked by clkbuf 0 (bench phases 0 and 4 through 50 ohm with 15 ps edges, the
  convention of pilark.lanerun.phase_lines), outp to clkp and outn to clkn, as slice a's latches
  in the lane; the deser4 by a second clkbuf, clkbuf 3 (phases 3 and 7), its outn, which rises
  at phase 7 (circuits/deser4.sp explains the choice); each clkbuf output carries the rest of its
  load in the lane as gate fins (DATA_CLK_LOAD_FINS, EDGE_CLK_LOAD_FINS) and the clock inputs of
  the other deser4 it clocks;
* the deser4 has its own supply source, which ramps up from 0 V while the clocks run (the chip's
  power-up: no .ic), so that its energy excludes the latch and the clkbufs;
* q0..q3 and clkout each drive the logic's input flip-flop: 2 fins of gate (one pmos, one nmos)
  and {cwire}.

The bench samples q0..q3 at each rising edge of clkout after T_SETTLE (as the logic captures
them), places each word on the bits' time grid from the time of its clkout edge (so the word
alignment follows whatever state the divider powered up in), searches the latency in bits, and
prints bit_errors, bits_checked, latency_bits, energy_pj_per_bit (deser4's own supply over whole
1 GHz periods, divided by the 4 bits of each period) and wall_s. With --margins it also moves
the deser4's clock (the bench phases of its clkbuf) earlier and later by bisection, compared at
the plain run's latency and alignment, and prints setup_margin_ps and hold_margin_ps, then starts
the divider from each of its four states (divider_start_states_counting).

`deser_run(corner, workdir)` is the plain measurement for another bench to call (the lane bench,
to add the twenty deser4's energy): one ngspice process, about 1 minute at ss.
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

from pilark import measure, pam4
from pilark.measure import MeasurementError, SimulationError
from pilark.bench import command_main, print_figures
from pilark.spice import Corner, run

T_BIT = 250e-12          # one bit of one latch output: a quarter-rate period (4 UI of 16 GBd)
T_EDGE = 15e-12          # edges of the bench's sources
R_SRC = 50.0             # source impedance of the bench's clock phases and CML data
CML_SWING = 0.35         # V, CML low level below vdd (cml_sampler latched swing: 0.39/0.37/0.35 V tt/ss/ff)
T0 = 100e-12             # phase 0 crosses vdd/2 rising at T0 + k * T_BIT
T_CML = 30e-12           # a bit's CML edge is centred this long after phase 0's crossing
                         # (clkbuf delay about 15 ps and the sampler's regeneration about 15 ps)
T_RAMP = (100e-12, 400e-12)  # deser4's supply ramps from 0 V to vdd over this interval
T_SETTLE = 2.5e-9        # words captured before this time are power-up and alignment
N_WORDS = 33             # words compared: 132 bits, over a full PRBS7 period
N_WORDS_MARGIN = 12      # words compared in each run of the margin search
MAX_LATENCY = 8          # bits searched for the latency
MIN_BITS = 127           # the plain run compares at least one full PRBS7 period
T_STEP = "5p"
DATA_CLK_LOAD_FINS = 4 * 40 + 3 * 12 + 48   # a data clkbuf output: four samplers' clock switches
                                            # (circuits/rx_slice.sp: three data and the error
                                            # sampler), three latches besides the bench's, a mux
                                            # window pin (48 fins on ckap/ckan)
EDGE_CLK_LOAD_FINS = 40 + 12                # an edge clkbuf output: one sampler and one latch
OTHER_DESER = 3          # other deser4 on the deser4's clock (the slice's four data and error latches)
MARGIN_RESOLUTION = 2e-12
MARGIN_SPAN = 250e-12    # a shift of a whole bit fails for certain at a fixed latency
BITS_PER_WORD = 4
T_PHASE = T_BIT / 8      # phase k of 8 is phase 0 delayed by k * T_PHASE
VECTORS = ["v(d)", "v(ck0n)", "v(ck3n)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(clkout)", "i(vdes)",
           "v(xd.d1)", "v(xd.d2)"]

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
# Measurement (product code, tested in tests/test_deser_bench.py)

def rising_edges(t, v, level: float) -> np.ndarray:
    """Times at which v crosses `level` upwards, linearly interpolated; raises when there is none."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("rising_edges: t and v must be 1-D arrays of the same length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("rising_edges: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("rising_edges: time is not strictly increasing")
    k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if k.size == 0:
        raise MeasurementError("rising_edges: the signal never rises through %.4g V" % level)
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


@dataclass(frozen=True)
class WordComparison:
    latency: int         # bits: the newest bit (q3) of word j is sent[newest[j] - latency]
    words: int
    bits_checked: int
    bit_errors: int
    first_error: int | None   # index of the first wrong bit among those compared


def word_index(t_words, t_b0: float, t_bit: float, phase: float | None = None) -> tuple[np.ndarray, float]:
    """Bit index of each word edge on the bits' time grid, and the edges' phase on it.

    x = (t_w - t_b0) / t_bit; the word edges of a deser4 are synchronous with the bits, so the
    fractions of x gather around one phase (0..1), their circular mean unless `phase` is given.
    The index is round(x - phase): the same for every edge near that phase, even when the phase
    lies near a bit boundary (where floor(x) would flip from edge to edge). Raises when an edge's
    fraction lies more than a quarter of a bit from the phase (edges not synchronous).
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
        raise MeasurementError("word_index: word edges are not synchronous with the bits "
                               "(%.2f bit from their phase)" % float(np.max(np.abs(dev))))
    return np.round(x - phase).astype(np.int64), phase


def compare_words(sent, words, newest, max_latency: int, min_bits: int,
                  latency: int | None = None) -> WordComparison:
    """Compare captured words with the bits sent.

    sent: bits 0/1 in the order sent. words: array (n, 4) of bits q0..q3 (q0 earliest) sampled at
    each word's clock edge, -1 where a bit was undecided (always an error). newest: for each word,
    its place on the bits' time grid (word_index). At latency L word j must hold
    sent[newest[j] - L - 3 .. newest[j] - L] in q0..q3. With `latency` None, L = 0..max_latency
    is searched and the one with the fewest errors taken (the smallest on a tie); otherwise L is
    fixed. Words whose bits fall outside `sent` are not compared. Raises MeasurementError when
    fewer than min_bits can be compared, or on malformed input.
    """
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size == 0 or not np.all(np.isin(sent, (0, 1))):
        raise MeasurementError("compare_words: sent must be a non-empty 1-D array of 0/1 bits")
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != BITS_PER_WORD or words.shape[0] == 0:
        raise MeasurementError("compare_words: words must be an (n, 4) array of q0..q3")
    if not np.all(np.isin(words, (-1, 0, 1))):
        raise MeasurementError("compare_words: a word bit is not 0, 1 or -1")
    newest = np.asarray(newest)
    if newest.shape != (words.shape[0],) or not np.issubdtype(newest.dtype, np.integer):
        raise MeasurementError("compare_words: newest must give one integer bit index per word")
    if np.any(np.diff(newest) != BITS_PER_WORD):
        raise MeasurementError("compare_words: words are not 4 bits apart (a clkout edge missing "
                               "or extra): %s" % np.unique(np.diff(newest)))
    if int(max_latency) != max_latency or max_latency < 0 or int(min_bits) != min_bits or min_bits < 1:
        raise MeasurementError("compare_words: max_latency >= 0 and min_bits >= 1 must be integers")
    lats = range(int(max_latency) + 1) if latency is None else [int(latency)]
    best = None
    for lat in lats:
        first = newest - lat - (BITS_PER_WORD - 1)
        ok = (first >= 0) & (newest - lat < sent.size)
        if not np.any(ok):
            continue
        idx = first[ok][:, None] + np.arange(BITS_PER_WORD)[None, :]
        wrong = (words[ok] != sent[idx]).ravel()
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


def energy_per_bit_periods(t, i_supply, vdd: float, edges, bits_per_period: int = BITS_PER_WORD) -> tuple[float, int]:
    """Supply energy over whole clock periods (from the first to the last of `edges`) divided by
    the bits they carry; returns (joules per bit, periods). Raises when fewer than two edges or
    the energy is not positive."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("energy_per_bit_periods: needs two or more increasing clock edges")
    periods = edges.size - 1
    e = measure.supply_energy(t, i_supply, vdd, float(edges[0]), float(edges[-1]))
    if not e > 0.0:
        raise MeasurementError("energy_per_bit_periods: supply energy %.4g J is not positive "
                               "(the current must be positive when drawn: -i(V))" % e)
    return e / (periods * bits_per_period), periods


# ---------------------------------------------------------------------------------------------
# The deck

def bit_times(n_bits: int) -> np.ndarray:
    """Centre of the CML edge that starts bit k."""
    return T0 + T_CML + np.arange(n_bits) * T_BIT


def _phase(name: str, node: str, t_cross: float, vdd: float) -> str:
    """A 4 GHz 0/vdd phase through R_SRC, crossing vdd/2 rising at t_cross (mod one period)."""
    td = (t_cross - T_EDGE / 2) % T_BIT
    return ("V%s %s_s 0 pulse(0 %.6g %.6g %g %g %g %g)\nR%s %s_s %s %g\n"
            % (name, node, vdd, td, T_EDGE, T_EDGE, T_BIT / 2 - T_EDGE, T_BIT, name, node, node, R_SRC))


def _cml_pwl(bits, high: float, low: float) -> str:
    """PWL points of one CML side: bit k from the middle of its edge at bit_times(k)."""
    tb = bit_times(len(bits))
    lev = [high if b else low for b in bits]
    pts = [(0.0, lev[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts.append((tb[k] - T_EDGE / 2, lev[k - 1]))
            pts.append((tb[k] + T_EDGE / 2, lev[k]))
    items = ["%.6g %.6g" % p for p in pts]
    return "\n+ ".join(" ".join(items[k:k + 8]) for k in range(0, len(items), 8))


def _clock_load(tag: str, node: str, fins: int, deser_inputs: int) -> str:
    """The rest of a clkbuf output's load in the lane: nmos_lvt gate fins for the CML blocks'
    clock switches, and the clock inputs (deser4_ckinv: 3 pmos + 2 nmos fins) of other deser4."""
    out = "NLD%s 0 %s 0 0 nmos_lvt nfin=%d %s\n" % (tag, node, fins, junction(fins))
    if deser_inputs:
        n_p, n_n = 3 * deser_inputs, 2 * deser_inputs
        out += "NLP%s vsup %s vsup vsup pmos_lvt nfin=%d %s\n" % (tag, node, n_p, junction(n_p))
        out += "NLN%s 0 %s 0 0 nmos_lvt nfin=%d %s\n" % (tag, node, n_n, junction(n_n))
    return out


def deser_deck(c: Corner, bits, t_stop: float, shift: float = 0.0) -> str:
    """The deser bench deck; `shift` moves the phases of the deser4's clkbuf (margin search)."""
    vdd = c.vdd
    deck = c.preamble("deser bench: cml2cmos latch into deser4, PRBS7 at 4 Gb/s")
    deck += "VDD vsup 0 {vdd}\n"
    deck += "VDES vdes 0 pwl(0 0 %g 0 %g {vdd})\n" % T_RAMP
    # the latch's data clock: clkbuf 0 (phases 0 and 4), slice a's in the lane
    deck += _phase("PH0", "ph0", T0, vdd) + _phase("PH4", "ph4", T0 + 4 * T_PHASE, vdd)
    deck += "XCKA ph0 ph4 ck0p ck0n 0 vsup 0 clkbuf\n"
    # the deser4's clock: clkbuf 3 (phases 3 and 7), its outn, rising at phase 7
    deck += (_phase("PH3", "ph3", T0 + 3 * T_PHASE + shift, vdd)
             + _phase("PH7", "ph7", T0 + 7 * T_PHASE + shift, vdd))
    deck += "XCKB ph3 ph7 ck3p ck3n 0 vsup 0 clkbuf\n"
    # the rest of each output's load in the lane: clkbuf 0 is a data clock (four samplers, four
    # latches, a mux window pin) whose outn also clocks the edge latch's deser4 of slice d;
    # clkbuf 3 is slice c's edge clock (one sampler, one latch) whose outn clocks the four other
    # deser4 of slice a (three data latches and the error latch: the one simulated and three more)
    deck += _clock_load("A0", "ck0p", DATA_CLK_LOAD_FINS, 0)
    deck += _clock_load("A1", "ck0n", DATA_CLK_LOAD_FINS, 1)
    deck += _clock_load("B0", "ck3p", EDGE_CLK_LOAD_FINS, 0)
    deck += _clock_load("B1", "ck3n", EDGE_CLK_LOAD_FINS, OTHER_DESER)
    hi, lo = vdd, vdd - CML_SWING
    deck += "VDP dps 0 pwl(%s)\nRDP dps dp %g\n" % (_cml_pwl(bits, hi, lo), R_SRC)
    deck += "VDN dns 0 pwl(%s)\nRDN dns dn %g\n" % (_cml_pwl([1 - b for b in bits], hi, lo), R_SRC)
    deck += "CWDP dp 0 {cwire}\nCWDN dn 0 {cwire}\n"
    deck += "XL dp dn ck0p ck0n d vsup 0 cml2cmos\n"
    deck += "XD d ck3n q0 q1 q2 q3 clkout vdes 0 deser4\n"
    for k, node in enumerate(["q0", "q1", "q2", "q3", "clkout"]):
        deck += "NLGP%d vsup %s vsup vsup pmos_lvt nfin=1 %s\n" % (k, node, _J1)
        deck += "NLGN%d 0 %s 0 0 nmos_lvt nfin=1 %s\n" % (k, node, _J1)
        deck += "CLW%d %s 0 {cwire}\n" % (k, node)
    deck += ".save " + " ".join(VECTORS) + "\n"
    deck += ".tran %s %.6g\n" % (T_STEP, t_stop)
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                       "wrdata deser.txt " + " ".join(VECTORS), ".endc", ".end", ""])
    return deck


# ---------------------------------------------------------------------------------------------
# Runs

@dataclass(frozen=True)
class DeserResult:
    corner: str
    bit_errors: int
    bits_checked: int
    latency_bits: int
    energy_pj_per_bit: float
    energy_periods: int
    clk_shift_ps: float      # the bench phases of the deser4's clkbuf moved by this (0 in the plain run)
    word_phase: float        # the word edges' phase on the bits' grid (0..1 bit)
    wall_s: float


def _n_bits(n_words: int) -> int:
    return int(math.ceil((T_SETTLE + (n_words + 1) * 1e-9) / T_BIT)) + 2 * BITS_PER_WORD


def analyse(path, sent, vdd: float, t_stop: float, n_words: int, shift: float = 0.0,
            latency: int | None = None, min_bits: int = MIN_BITS,
            phase: float | None = None) -> tuple[WordComparison, float, int, float]:
    """The bench's reading of one run's waveform file (ngspice wrdata of VECTORS).

    q0..q3 are sampled at the first n_words rising edges of clkout after T_SETTLE and compared
    with `sent` (compare_words; each word's place on the bits' grid from word_index, the grid
    starting at T0 + T_CML and seen from the deser4's unshifted clock); the energy is deser4's
    supply over the periods between those edges. Returns the comparison, joules per bit, the
    periods and the word edges' phase on the grid (pass it back for a run that must keep the
    same alignment). Raises on a missing, garbled or short file.
    """
    wave = measure.read_wrdata(path, VECTORS, t_stop=t_stop)
    t = wave["time"]
    edges = rising_edges(t, wave["v(clkout)"], vdd / 2)
    edges = edges[edges > T_SETTLE][:n_words]
    if edges.size < n_words:
        raise MeasurementError("deser: %d clkout edges after the settle, %d wanted" % (edges.size, n_words))
    words = np.stack([measure.sample_latches(t, wave["v(q%d)" % k], edges, vdd)
                      for k in range(BITS_PER_WORD)], axis=1)
    newest, phase = word_index(edges - shift, T0 + T_CML, T_BIT, phase)
    cmp_ = compare_words(sent, words, newest, MAX_LATENCY, min_bits, latency=latency)
    e_bit, periods = energy_per_bit_periods(t, -wave["i(vdes)"], vdd, edges)
    return cmp_, e_bit, periods, phase


def _simulate(c: Corner, workdir: Path, name: str, n_words: int, shift: float,
              latency: int | None, min_bits: int, phase: float | None = None) -> DeserResult:
    t_start = time.time()
    n_bits = _n_bits(n_words)
    sent = pam4.prbs7(n_bits).astype(np.int64)
    t_stop = T_SETTLE + (n_words + 0.75) * 1e-9
    wd = Path(workdir) / name
    run(deser_deck(c, list(sent), t_stop, shift), "deser", wd)
    cmp_, e_bit, periods, phase = analyse(wd / "deser.txt", sent, c.vdd, t_stop, n_words, shift,
                                          latency, min_bits, phase)
    if shift == 0.0:   # the divider's first state after the supply ramp, half a period before it moves
        w = measure.read_wrdata(wd / "deser.txt", ["v(xd.d1)", "v(xd.d2)"], t_stop=t_stop)
        t_first = T0 + 3 * T_PHASE - T_BIT / 2 + math.ceil((T_RAMP[1] - T0) / T_BIT) * T_BIT
        st = divider_sequence(w["time"], w["v(xd.d1)"], w["v(xd.d2)"], c.vdd, [t_first])[0]
        log("divider state after power-up (D1 D2 at %.0f ps): %d%d" % ((t_first * 1e12,) + st))
    return DeserResult(c.name, cmp_.bit_errors, cmp_.bits_checked, cmp_.latency, e_bit * 1e12,
                       periods, shift * 1e12, phase, time.time() - t_start)


def deser_run(c: Corner, workdir: Path) -> DeserResult:
    """The deser bench's plain run at corner c, in workdir/deser_main (one ngspice process)."""
    return _simulate(c, workdir, "deser_main", N_WORDS, 0.0, None, MIN_BITS)


@dataclass(frozen=True)
class Margins:
    setup_ps: float      # the deser4's clock may come this much earlier than in the lane with no error
    hold_ps: float       # ... and this much later
    runs: int


def deser_margins(c: Corner, workdir: Path, latency: int, phase: float, jobs: int = 2) -> Margins:
    """Setup and hold margins: the bench phases of the deser4's clkbuf moved earlier (setup) and
    later (hold) by a bisection to MARGIN_RESOLUTION, each run compared at the plain run's latency
    (a clock a whole bit away samples the neighbouring bit: every such run fails). A margin is the
    largest shift with no bit error. The two searches run side by side (two ngspice processes)."""
    runs = [0]

    def passes(side: str, shift: float) -> bool:
        runs[0] += 1
        r = _simulate(c, workdir, "margin_%s_%05.1f" % (side, abs(shift) * 1e12), N_WORDS_MARGIN,
                      shift, latency, BITS_PER_WORD * N_WORDS_MARGIN - 2 * BITS_PER_WORD, phase)
        log("%s: clock shifted %+.1f ps, %d errors of %d bits" % (side, shift * 1e12, r.bit_errors, r.bits_checked))
        return r.bit_errors == 0

    def search(side: str, sign: float) -> float:
        lo, hi = 0.0, MARGIN_SPAN
        if passes(side, sign * hi):
            raise SimulationError("margin search: no error with the clock a whole bit away")
        while hi - lo > MARGIN_RESOLUTION:
            mid = 0.5 * (lo + hi)
            if passes(side, sign * mid):
                lo = mid
            else:
                hi = mid
        return lo

    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        f_setup = pool.submit(search, "setup", -1.0)
        f_hold = pool.submit(search, "hold", 1.0)
        setup, hold = f_setup.result(), f_hold.result()
    return Margins(setup, hold, runs[0])


# ---------------------------------------------------------------------------------------------
# The divider from each start state

START_STATES = ((0, 0), (1, 0), (1, 1), (0, 1))   # (D1, D2): the Johnson counter's cycle
T_START = 4.0e-9


def start_deck(c: Corner, state: tuple[int, int]) -> str:
    """deser4 on its clkbuf (phases 3 and 7 through 50 ohm), d held low, the divider's flip-flops
    set by .ic to `state` (slave and master storage nodes, so that the state is one the cell can
    hold), supply on from the start."""
    vdd = c.vdd
    deck = c.preamble("deser4 divider from start state %d%d" % state)
    deck += "VDD vsup 0 {vdd}\n"
    deck += _phase("PH3", "ph3", T0 + 3 * T_PHASE, vdd) + _phase("PH7", "ph7", T0 + 7 * T_PHASE, vdd)
    deck += "XCKB ph3 ph7 ck3p ck3n 0 vsup 0 clkbuf\n"
    deck += _clock_load("B0", "ck3p", EDGE_CLK_LOAD_FINS, 0)
    deck += _clock_load("B1", "ck3n", EDGE_CLK_LOAD_FINS, OTHER_DESER)
    deck += "VD dsrc 0 0\nRD dsrc d %g\n" % R_SRC
    deck += "XD d ck3n q0 q1 q2 q3 clkout vsup 0 deser4\n"
    for k, node in enumerate(["q0", "q1", "q2", "q3", "clkout"]):
        deck += "NLGP%d vsup %s vsup vsup pmos_lvt nfin=1 %s\n" % (k, node, _J1)
        deck += "NLGN%d 0 %s 0 0 nmos_lvt nfin=1 %s\n" % (k, node, _J1)
        deck += "CLW%d %s 0 {cwire}\n" % (k, node)
    a, b = state
    deck += (".ic v(xd.d1)=%g v(xd.xd1.x1)=%g v(xd.d2)=%g v(xd.xd2.x1)=%g\n"
             % (a * vdd, (1 - a) * vdd, b * vdd, (1 - b) * vdd))
    vecs = ["v(clkout)", "v(xd.d1)", "v(xd.d2)"]
    deck += ".save " + " ".join(vecs) + "\n.tran %s %.6g\n" % (T_STEP, T_START)
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                       "wrdata start.txt " + " ".join(vecs), ".endc", ".end", ""])
    return deck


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


def divider_start_states(c: Corner, workdir: Path) -> list[tuple[tuple[int, int], list]]:
    """Run the divider from each of its four states; every run must count from its start state
    (a Johnson cycle) with clkout at 1 GHz. Returns each start state with the states it went
    through, sampled in the middle of each 4 GHz period."""
    out = []
    for st in START_STATES:
        wd = Path(workdir) / ("start_%d%d" % st)
        run(start_deck(c, st), "start", wd)
        w = measure.read_wrdata(wd / "start.txt", ["v(clkout)", "v(xd.d1)", "v(xd.d2)"], t_stop=T_START)
        # the divider moves just after each falling edge of the deser4's clock (phase 7 falling,
        # phase 3 rising, at T0 + 3 T_PHASE + k T_BIT): sample half a period before each
        ts = T0 + 3 * T_PHASE - T_BIT / 2 + np.arange(int((T_START - T_BIT) / T_BIT)) * T_BIT
        seq = divider_sequence(w["time"], w["v(xd.d1)"], w["v(xd.d2)"], c.vdd, ts)
        if seq[0] != st:
            raise SimulationError("divider did not hold its start state %s: %s" % (st, seq[:3]))
        if not is_johnson_cycle(seq):
            raise SimulationError("divider from %s does not count: %s" % (st, seq))
        e = rising_edges(w["time"], w["v(clkout)"], c.vdd / 2)
        if e.size < 2 or np.any(np.abs(np.diff(e) - 4 * T_BIT) > 5e-12):
            raise SimulationError("clkout from start state %s is not 1 GHz: %s" % (st, np.diff(e)))
        out.append((st, seq))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Pilark deser bench (run by signoff)")
    ap.add_argument("--margins", action="store_true",
                    help="also search the setup and hold margins and start the divider from each state")
    ap.add_argument("--start-states", action="store_true",
                    help="also start the divider from each state (without the margin search)")
    args = ap.parse_args(argv)
    t_start = time.time()
    c = Corner.from_env()
    r = deser_run(c, c.workdir)
    log("latency %d bits; %d periods for the energy; %.0f s" % (r.latency_bits, r.energy_periods, r.wall_s))
    figures = [("bit_errors", r.bit_errors), ("bits_checked", r.bits_checked),
               ("latency_bits", r.latency_bits), ("energy_pj_per_bit", r.energy_pj_per_bit)]
    if args.margins:
        m = deser_margins(c, c.workdir, r.latency_bits, r.word_phase)
        figures += [("setup_margin_ps", m.setup_ps * 1e12), ("hold_margin_ps", m.hold_ps * 1e12),
                    ("margin_runs", m.runs)]
    if args.margins or args.start_states:
        for st, seq in divider_start_states(c, c.workdir):
            log("divider from %d%d: %s" % (st + (" ".join("%d%d" % x for x in seq[:6]),)))
        figures.append(("divider_start_states_counting", len(START_STATES)))
    figures.append(("wall_s", time.time() - t_start))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    command_main(main, "deser")
