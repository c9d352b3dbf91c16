"""The transistor lane deck and its comparison with what was sent.

The lane deck (circuits/rx_lane.sp with the codes tied to vdd or vss, driven by the bench
transmitter through pads and channel, clocked by eight bench phases through 50 ohm), the decision
instants, the levels read from the twelve data latches, the DFE-conditioned eyes of the lane and
of the model for the same symbols, the data samplers' decision margins, and `transistor_lane`,
which runs the deck on given codes and compares it with the symbols sent and with the model.

The decision margin: an eye height is a gap between adjacent levels at the eye's own best phase,
blind to where each sampler's threshold sits. A decision fails on the sampler's margin to its own
threshold at its own clock instant: for data sampler k of slice s and symbol n it decides,
m = v_s(t_n) - vth_sk(L) when level n >= k and vth_sk(L) - v_s(t_n) otherwise, v_s the summer
output, t_n the instant slice s's data clock (its clkbuf's outp, saved by the deck) crosses vdd/2
rising, vth_sk(L) the threshold of a DC sweep of the transistor sampler at its tap and threshold
codes with level L fed back (pilark.benches.thresholds), L the level the previous decision put on the FIR
pairs (its high data bits, as read from the latches). That is the margin at the clock's crossing
(`decision_margin_clock_*`). Where the latch decides (`decision_margin_*`, the row's figure), the
same margin is read at the sampler's aperture instant t_n + a (a the offset of its impulse
sensitivity's peak from its clock's crossing, from the aperture bench), less the latch-edge shift
(sampler_tran's smallest input decided right after an opposite full-scale decision, per sampler
and direction) where the sampler's own previous decision, four UI earlier, lay on the other side,
and less the residual offset after trim at the trained outer codes (the mismatch bench): stated
figures of those benches' runs (pilark.model.stated), since the benches share no results. The lane prints
each sampler's smallest margin over every decision read (the leading ones included) and the worst
of them, both ways.
"""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilark.model import pam4, pulse, stated, tx
from pilark.benches import measure, thresholds
from pilark.benches.codepick import Picked, realise
from pilark.benches.fixtures import (BAUD_GBD, clock_source, Codes, default_nets, deser_clock,
                                     deser_loads, front_board, lane_instance, LEAD, levels_includes,
                                     log, MAX_LATENCY, MIN_CHECKED, N_SETTLE, N_SYMBOLS, R_CLK,
                                     SAMPLERS, SLICES, step, T_EDGE, T_STEP, UI, VCM_TX)
from pilark.benches.spice import Corner, joined_lines, run

# ---------------------------------------------------------------------------------------------
# 4. The transistor lane

# Energy per block: the lane deck includes copies of rx_slice and rx_lane in which each leaf
# instance's vdd pin is fed through its own 0 V source (an ammeter: no element is added to the
# circuit, KCL is unchanged), so the transient gives each block's supply current. The blocks'
# currents must add up to the lane supply's own current.
LEAF_CELLS = ("rx_term", "bias", "ctle", "clkbuf", "summer", "cml_sampler", "cml2cmos", "iir_mux")
METER_SUM_TOLERANCE = 0.01     # relative: the blocks' energies against the lane supply's


def _wrap(tokens: list[str], per_line: int = 12) -> str:
    lines = [" ".join(tokens[i:i + per_line]) for i in range(0, len(tokens), per_line)]
    return "\n+ ".join(lines)


def meter_subckts(text: str) -> tuple[str, dict[str, list[tuple[str, str]]]]:
    """The netlist text with every leaf instance's `vdd` pin fed through a 0 V source.

    Inside each .subckt, an instance line whose last token is one of LEAF_CELLS gets its one
    `vdd` node replaced by `vdd_m_<instance>`, and a line `vm_<instance> vdd vdd_m_<instance> 0`
    follows it; i(vm_...) is then the current the block draws. Returns the new text and, per
    subcircuit, the (instance, cell) pairs metered. Raises ValueError for a leaf instance whose
    pins hold `vdd` other than once, or a subcircuit left open."""
    out, meters, current = [], {}, None
    for line in joined_lines(text):
        tok = line.split()
        low = [t.lower() for t in tok]
        if low and low[0] == ".subckt":
            current = low[1]
            meters[current] = []
        elif low and low[0] == ".ends":
            current = None
        elif current and low and low[0].startswith("x") and low[-1] in LEAF_CELLS:
            n = low[1:-1].count("vdd")
            if n != 1:
                raise ValueError("instance %s of %s has vdd %d times among its pins" % (tok[0], tok[-1], n))
            inst = low[0]
            tok = [("vdd_m_%s" % inst if t.lower() == "vdd" and i not in (0, len(tok) - 1) else t)
                   for i, t in enumerate(tok)]
            out.append(_wrap(tok))
            out.append("vm_%s vdd vdd_m_%s 0" % (inst, inst))
            meters[current].append((inst, low[-1]))
            continue
        out.append(line)
    if current is not None:
        raise ValueError("subcircuit %s has no .ends" % current)
    return "\n".join(out) + "\n", meters


def lane_meters(meters: dict[str, list[tuple[str, str]]], lane_text: str,
                top: str = "xlane") -> list[tuple[str, str]]:
    """(current vector, cell) of every metered leaf in the lane instance `top`: rx_lane's own
    leaves, and each rx_slice instance's leaves under it."""
    if "rx_lane" not in meters or "rx_slice" not in meters:
        raise ValueError("metered text lacks rx_lane or rx_slice")
    out = [("i(v.%s.vm_%s)" % (top, inst), cell) for inst, cell in meters["rx_lane"]]
    inside, slices = False, []
    for line in joined_lines(lane_text):
        low = line.lower().split()
        if low[:2] == [".subckt", "rx_lane"]:
            inside = True
        elif low[:1] == [".ends"]:
            inside = False
        elif inside and low and low[0].startswith("x") and low[-1] == "rx_slice":
            slices.append(low[0])
    if not slices:
        raise ValueError("rx_lane holds no rx_slice instance")
    for s in slices:
        out += [("i(v.%s.%s.vm_%s)" % (top, s, inst), cell) for inst, cell in meters["rx_slice"]]
    return out


def metered_levels(workdir: Path) -> tuple[list[Path], list[tuple[str, str]]]:
    """Metered copies of the level netlists in `workdir`, and the lane's meters."""
    paths, meters, texts = [], {}, {}
    for src in levels_includes():
        text, m = meter_subckts(src.read_text())
        dst = workdir / ("metered_" + src.name)
        dst.write_text("* generated by pilark.benches.lanerun from %s: each leaf's vdd through a 0 V "
                       "source (an ammeter)\n" % src.name + text)
        paths.append(dst)
        meters.update(m)
        texts[src.name] = src.read_text()
    return paths, lane_meters(meters, texts["rx_lane.sp"])


def block_energies(t, currents: dict[str, tuple[str, np.ndarray]], total: np.ndarray, vdd: float,
                   t0: float, t1: float, ui: float) -> dict[str, float]:
    """Energy per bit (J) of each cell over [t0, t1], summed over its instances, from the meters'
    currents {vector: (cell, i)}. Raises MeasurementError when their sum differs from the lane
    supply's `total` current's energy by more than METER_SUM_TOLERANCE, or no meter is given."""
    if not currents:
        raise measure.MeasurementError("block_energies: no meter currents")
    bits = 2 * round((t1 - t0) / ui)
    e_total = measure.energy_per_bit(t, total, vdd, t0, t1, ui)
    out: dict[str, float] = {}
    for cell, i in currents.values():
        out[cell] = out.get(cell, 0.0) + measure.supply_energy(t, i, vdd, t0, t1) / bits
    s = sum(out.values())
    if abs(s - e_total) > METER_SUM_TOLERANCE * abs(e_total):
        raise measure.MeasurementError(
            "block_energies: the blocks' energies add to %.4g J/bit, the lane supply's is %.4g J/bit"
            % (s, e_total))
    return out

def phase_lines(t0: float, vdd_expr="{vdd}") -> str:
    """Eight 4 GHz phases, 0/vdd, edges of a 15 ps trapezoid's 10-90 % (bench.clock_source),
    through 50 ohm; phase k crosses vdd/2 rising at t0 + k * UI/2 (mod one period)."""
    per = 4 * UI
    out = []
    for k in range(8):
        out.append(clock_source("PH%d" % k, "php%d" % k, (t0 + k * UI / 2) % per, per, vdd_expr))
        out.append("RPH%d php%d ph%d %g" % (k, k, k, R_CLK))
    return "\n".join(out) + "\n"


WORDCLK_CLOCK = 0          # the clkbuf whose outn clocks the shared divider (circuits/wordclk.sp)


def wordclk_load(supply: str = "vdes") -> str:
    """The shared word-clock divider's load on its clkbuf (outn of clkbuf WORDCLK_CLOCK, net
    dck0): its local clock pair, wordclk_ckinv IC1 and IC2 as the cell has them, on the deser
    supply (the divider's energy is the deser bench's, counted once by the lane bench), with
    {cwire} on each node. The rest of the divider (counter, frames, the 500 MHz flop and its
    gating, all on the local pair) is not carried, as the rest of each deser4 is not; the deser
    bench simulates it whole."""
    ck = "dck%d" % WORDCLK_CLOCK
    return "\n".join([
        "* the shared word-clock divider's local clock pair on %s (circuits/wordclk.sp)" % ck,
        "XWIC1 %s wck_b %s 0 wordclk_ckinv" % (ck, supply),
        "XWIC2 wck_b wck %s 0 wordclk_ckinv" % supply,
        "CWWB wck_b 0 {cwire}",
        "CWWK wck 0 {cwire}", ""])


def lane_deck(c: Corner, chan: Path, txf: Path, codes: Codes, t0: float, t_stop: float,
              levels: list[Path] | None = None, meters: list[str] = ()) -> str:
    """The lane deck; `levels` are the level netlists to include (default the committed ones),
    `meters` extra current vectors to save and write."""
    deck = c.preamble("transistor lane, PRBS7 through pads and channel",
                      [chan, txf] + list(levels if levels is not None else levels_includes()))
    deck += "VDD vsup 0 {vdd}\n"
    deck += "xtx txp txn bench_tx\n"
    deck += front_board()
    deck += phase_lines(t0)
    deck += lane_instance(codes, default_nets()) + "\n"
    # each latch output drives its deser4's input stage, clocked by the slice's data clock
    deck += "VDES vdes 0 {vdd}\n"
    deck += deser_loads([("q%s%s" % (s, w), "dck%d" % deser_clock(s_i, w))
                         for s_i, s in enumerate(SLICES) for w in SAMPLERS])
    deck += "".join("CWD%d dck%d 0 {cwire}\n" % (k, k) for k in range(8))
    deck += wordclk_load()
    vecs = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    vecs += ["v(dx1_q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    vecs += ["v(xlane.xs%s.sp)" % s for s in SLICES] + ["v(xlane.xs%s.sn)" % s for s in SLICES]
    vecs += ["i(vdd)", "v(ph0)"] + list(DATA_CLOCKS.values()) + list(meters)
    deck += ".save " + " ".join(vecs) + "\n"
    # the default solver: with KLU the ff lane stopped at 121 ps ("timestep too small", node ph6;
    # docs/failures.md), while the same deck ran on the default solver
    deck += ".tran %s %.6g\n" % (T_STEP, t_stop)
    deck += "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata lane.txt " + " ".join(vecs),
        "meas tran tlast max v(ph0)",
        ".endc", ".end", ""])
    return deck


def decision_times(t_s: float, first: int, last: int) -> tuple[np.ndarray, np.ndarray]:
    """Transmitted symbol i is decided at i*UI + t_s by slice i mod 4 (the bench sets phase 0 so)."""
    idx = np.arange(first, last + 1)
    return idx, idx * UI + t_s


# A latch on clkbuf k is captured by its deser4 on the rising edge of clkbuf k+3's outn, seven
# half-UI phases after the latch's sampler decided (circuits/deser4.sp); deser4's first-stage
# master (x1 = not d) then holds for half a 4 GHz period. The lane reads x1 one UI into that hold.
DESER_EDGE = 3.5 * UI
READ_AFTER_DECISION = DESER_EDGE + UI


def received_bits(c: Corner, wave: dict, idx, t_dec) -> dict:
    """{"1": u1, "2": u2, "3": u3}: the twelve data latches' decisions as their deser4 capture
    them: each deser4 first stage's master node x1 (the inverse of the latch output,
    bench.deser_loads), read READ_AFTER_DECISION after the decision, inside the master's hold;
    -1 where a node is undecided.

    (The latch output itself is valid only from 8 to 20 ps after its clkn edge to about 25 ps after
    the next clkp edge at tt and ss; read at 2.5 UI, as the first cut of this bench did, it sat on
    the falling transitions once the wire loads doubled: docs/failures.md.)"""
    t = wave["time"]
    u = {}
    for kk in ("1", "2", "3"):
        vals = np.full(len(idx), -1)
        for s_i, s in enumerate(SLICES):
            sel = (idx % 4) == s_i
            x1 = measure.sample_latches(t, wave["v(dx1_q%s%s)" % (s, kk)], t_dec[sel] + READ_AFTER_DECISION, c.vdd)
            vals[sel] = np.where(x1 < 0, -1, 1 - x1)
        u[kk] = vals
    return u


def received_levels(c: Corner, wave: dict, idx, t_dec) -> np.ndarray:
    """Levels from received_bits; -1 where a bit is undecided or the code is a bubble."""
    u = received_bits(c, wave, idx, t_dec)
    return measure.thermometer_to_level(u["1"], u["2"], u["3"])


def fed_back_levels(u: dict) -> np.ndarray:
    """The level each decision puts on the next slice's FIR pairs: the number of its three data
    decisions that are high (each FIR pair has its own tail, so a bubble code counts its high bits
    as well); -1 where one of them is undecided."""
    b = np.array([np.asarray(u[k]) for k in ("1", "2", "3")])
    return np.where(np.all(b >= 0, axis=0), b.clip(0).sum(axis=0), -1)


def lane_margins(wave: dict, sent, idx, fed, t_s: float, vth: dict, offsets=None, latch=None,
                 decided=None) -> dict:
    """{(slice, sampler): margins} of the twelve data samplers, each to its own threshold at its
    clock instant t_s + n UI + offsets[slice] (clock_offset; 0 where not given), for the symbols n
    of idx[1:] (the decisions read, less the first, whose previous decision was not read); fed:
    fed_back_levels of the decisions of idx (the level decision n - 1 fed back to decision n);
    vth: {(slice, sampler): four thresholds at fed-back level 0..3} (pilark.benches.thresholds).
    latch: None for the margin at the clock's crossing, or a LatchModel: the margin where the latch
    decides (measure.latch_margins: at the aperture instant, less the latch-edge shift after an own
    opposite decision and the residual offset), with decided: the levels decided at idx (the
    sampler's own previous decision is the one of its slice four symbols earlier)."""
    offsets = offsets or {}
    if latch is not None and (decided is None or len(decided) != len(idx)):
        raise measure.MeasurementError("lane_margins: the latch's margin needs one decided level a "
                                       "decision read")
    t = wave["time"]
    sent = np.asarray(sent)
    idx = np.asarray(idx)
    if len(idx) != len(fed) or len(idx) < 2 or np.any(np.diff(idx) != 1):
        raise measure.MeasurementError("lane_margins: idx must be consecutive symbols with one "
                                       "fed-back level each")
    n, prev = idx[1:], np.asarray(fed)[:-1]
    out = {}
    for s_i, s in enumerate(SLICES):
        sel = (n % 4) == s_i
        v = wave["v(xlane.xs%s.sp)" % s] - wave["v(xlane.xs%s.sn)" % s]
        t_clk = n[sel] * UI + t_s + offsets.get(s, 0.0)
        for k in ("1", "2", "3"):
            if latch is None:
                out[(s, k)] = measure.decision_margins(t, v, t_clk, sent[n[sel]], prev[sel],
                                                       vth[(s, k)], int(k))
                continue
            j = n[sel] - 4 - idx[0]                  # the same sampler's previous decision
            own = np.where(j >= 0, np.asarray(decided)[np.clip(j, 0, None)], -1)
            rise, fall = latch.shift[k]
            out[(s, k)] = measure.latch_margins(t, v, t_clk + latch.aperture, sent[n[sel]],
                                                prev[sel], own, vth[(s, k)], int(k), rise, fall,
                                                latch.offset)
    return out


@dataclass(frozen=True)
class LatchModel:
    """Where a data sampler's latch decides, as stated figures of one corner (pilark.model.stated):
    aperture, the instant of its impulse sensitivity's peak less its clock's crossing of vdd/2
    (s); shift, {sampler: (rise, fall)} the latch-edge shift (V) after an opposite decision;
    offset, the residual input offset after trim at the trained outer codes (V)."""
    aperture: float
    shift: dict
    offset: float

    @classmethod
    def at(cls, corner: str) -> "LatchModel":
        for name, table in (("SAMPLER_APERTURE_PS", stated.SAMPLER_APERTURE_PS),
                            ("SAMPLER_LATCH_SHIFT_MV", stated.SAMPLER_LATCH_SHIFT_MV),
                            ("SAMPLER_RESIDUAL_OUTER_MV", stated.SAMPLER_RESIDUAL_OUTER_MV)):
            if corner not in table:
                raise measure.MeasurementError("pilark.model.stated.%s has no figure at corner %r"
                                               % (name, corner))
        shift = stated.SAMPLER_LATCH_SHIFT_MV[corner]
        if sorted(shift) != ["1", "2", "3"]:
            raise measure.MeasurementError("pilark.model.stated.SAMPLER_LATCH_SHIFT_MV[%r] must hold the "
                                           "samplers 1, 2 and 3" % corner)
        return cls(stated.SAMPLER_APERTURE_PS[corner] * 1e-12,
                   {k: (r * 1e-3, f * 1e-3) for k, (r, f) in shift.items()},
                   stated.SAMPLER_RESIDUAL_OUTER_MV[corner] * 1e-3)


DATA_CLOCKS = {s: "v(xlane.ck%dp)" % (2 * s_i) for s_i, s in enumerate(SLICES)}  # clkbuf 2s: slice s


def clock_offset(t, v, vdd: float, t_nominal: float, t_from: float) -> float:
    """A slice's data clock (its clkbuf's outp, the samplers' clkp) against the bench's intent:
    the mean over its rising crossings of vdd/2 after t_from of each crossing less the nearest
    t_nominal + 4 m UI (s). Raises MeasurementError when fewer than 8 crossings are found."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    sel = t >= t_from
    t, v = t[sel], v[sel] - vdd / 2
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if len(i) < 8:
        raise measure.MeasurementError("clock_offset: %d rising clock edges after %.3g s" % (len(i), t_from))
    tc = t[i] + (t[i + 1] - t[i]) * (0 - v[i]) / (v[i + 1] - v[i])
    per = 4 * UI
    d = (tc - t_nominal) - per * np.round((tc - t_nominal) / per)
    return float(np.mean(d))


def lane_eye_sets(wave: dict, levels, t_s: float, first: int, last: int, w1: dict):
    """The three DFE-conditioned eyes (measure.EyeOpening, phases from t_s + n UI) at each of
    the four summer outputs: {slice: (lower, middle, upper)}."""
    t = wave["time"]
    levels = np.asarray(levels)
    out = {}
    for s_i, s in enumerate(SLICES):
        idx = np.array([i for i in range(first, last + 1) if i % 4 == s_i])
        v = wave["v(xlane.xs%s.sp)" % s] - wave["v(xlane.xs%s.sn)" % s]
        out[s] = measure.dfe_eyes(t, v, levels[idx], idx * UI + t_s, levels[idx - 1], w1[s], UI)
    return out


def lane_eyes(wave: dict, levels, t_s: float, first: int, last: int, w1: dict, sets=None):
    """The worst of each slice's DFE-conditioned eyes (lane_eye_sets, or `sets` already made)."""
    sets = lane_eye_sets(wave, levels, t_s, first, last, w1) if sets is None else sets
    return {s: measure.worst_eye(e) for s, e in sets.items()}


def leading_comparison(sent, received, latency: int):
    """The leading decisions against what was sent: received[j] (j < latency, read before the first
    compared symbol) against sent[N_SETTLE - latency + j], at the latency that compare_symbols
    found (measure.compare_symbols with no latency search). None when the latency is 0."""
    if latency <= 0:
        return None
    if latency > N_SETTLE or len(received) < latency:
        raise measure.MeasurementError("leading_comparison: latency %d with %d decisions read"
                                       % (latency, len(received)))
    return measure.compare_symbols(np.asarray(sent)[N_SETTLE - latency:N_SETTLE],
                                   np.asarray(received)[:latency], max_latency=0,
                                   min_checked=latency)


def model_waveform(picked: Picked, levels, first: int, last: int):
    """The model's summer output for the symbols sent, on a 0.5 ps grid around symbols first..last.

    The model's summer output is F(x(t)) - q(t): x the linear front end's response to the symbols
    sent (the pulse response, pre-tap included), F the large-signal term of the picked code
    (pilark.model.pulse.large_signal with picked.ls_vsat, picked.ls_gain; linear when ls_vsat is inf)
    and q the IIR tap driven by the symbols sent."""
    levels = np.asarray(levels)
    amps = np.asarray(pam4.level_to_amplitude(levels), dtype=float)
    t_grid = np.arange((first - 1) * UI + picked.t_s - UI, (last + 1) * UI + picked.t_s + UI, 0.5e-12)
    x = pulse.summer_waveform(t_grid, amps, picked.t, picked.p, 0.0, picked.tau, picked.t_s)
    q = pulse.summer_waveform(t_grid, amps, picked.t, np.zeros_like(picked.p), picked.a_iir,
                              picked.tau, picked.t_s)
    v = pulse.large_signal(x, getattr(picked, "ls_vsat", float("inf")), getattr(picked, "ls_gain", 1.0)) + q
    return t_grid, v


def model_eyes(picked: Picked, levels, first: int, last: int):
    """The model's DFE-conditioned eyes for the same symbols, measured as the lane's are."""
    levels = np.asarray(levels)
    t_grid, v = model_waveform(picked, levels, first, last)
    out = {}
    for s_i, s in enumerate(SLICES):
        idx = np.array([i for i in range(first, last + 1) if i % 4 == s_i])
        eyes = measure.dfe_eyes(t_grid, v, levels[idx], idx * UI + picked.t_s, levels[idx - 1],
                                picked.w1[s], UI)
        out[s] = measure.worst_eye(eyes)
    return out


def data_thresholds(c: Corner, b, codes: Codes):
    """The twelve data samplers' thresholds at `codes` (pilark.benches.thresholds.sampler_thresholds: one
    DC sweep in c.workdir), the input common mode that of the summer's output at the codes' CTLE
    code in the front-end .ac's operating point (b.fe); and the sweep's wall seconds (one ngspice
    process on one thread: about its CPU seconds)."""
    key = (codes.rd, codes.cd)
    if key not in b.fe:
        raise ValueError("no front-end operating point at ctle rd=%d cd=%d" % key)
    op = b.fe[key][2]
    vcm = 0.5 * (op["v(xlane.xsa.sp)"] + op["v(xlane.xsa.sn)"])
    with step("data samplers' thresholds: one DC sweep at the combined codes (common mode %.3f V)"
              % vcm) as st:
        vth = thresholds.sampler_thresholds(c, codes, vcm)
    return vth, st.wall


def transistor_lane(c: Corner, b, codes: Codes, t_s: float | None = None, thresholds_fn=None):
    """The transistor lane on `codes`, compared with the symbols sent and with the model.

    b: the corner's block benches (pilark.benches.lane.CornerBlocks: channel netlist, front-end pulse
    responses, sampler and IIR tables, clock-buffer delay, large-signal term, the pick's sampling
    instant); t_s: the lane's sampling instant (the bench's eight phases are placed for it), by
    default the pick's; thresholds_fn: a call that returns data_thresholds' result (run beside
    the transient by the caller), else data_thresholds runs after the transient. Returns the
    lane's figures as (name, value) pairs."""
    t_s = b.picked.t_s if t_s is None else float(t_s)
    if not np.isfinite(t_s):
        raise ValueError("the lane's sampling instant %r is not a number" % (t_s,))
    at = realise(codes, b.fe, b.samp, b.iir, tx.PRE_TAP, ls=b.ls, t_s=t_s)
    wd = c.workdir
    n_tx = N_SYMBOLS
    txf = wd / "bench_tx.sp"
    sent = np.asarray(tx.write_bench_tx(txf, n_tx, vcm=VCM_TX, t0=0.0, ui=UI, t_edge=T_EDGE,
                                        idle_mid=True)[0])
    if not np.array_equal(sent, pam4.symbols(n_tx)):
        raise measure.SimulationError("bench transmitter's sequence differs from PRBS7 Gray PAM4")
    t0 = (at.t_s - b.d_clk) % (4 * UI)
    t_stop = at.t_s + (n_tx - 1) * UI + READ_AFTER_DECISION + UI   # the last read, then one UI
    levels, meters = metered_levels(wd)
    deck = lane_deck(c, b.chan, txf, codes, t0, t_stop, levels, [v for v, _ in meters])
    log("lane: %.2f ns of transient" % (t_stop * 1e9))
    t_lane = time.time()
    run(deck, "lane", wd)
    log("lane simulated in %.0f s" % (time.time() - t_lane))
    names = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    names += ["v(dx1_q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    names += ["v(xlane.xs%s.sp)" % s for s in SLICES] + ["v(xlane.xs%s.sn)" % s for s in SLICES]
    names += ["i(vdd)"] + [v for v, _ in meters] + list(DATA_CLOCKS.values())
    wave = measure.read_wrdata(wd / "lane.txt", names, t_stop=t_stop)
    last = n_tx - 1
    # the decisions from LEAD before the first compared symbol, and one more before them: the
    # level it fed back to the first of them (for the decision margins)
    idx_all, t_all = decision_times(at.t_s, N_SETTLE - LEAD - 1, last)
    bits = received_bits(c, wave, idx_all, t_all)
    received = measure.thermometer_to_level(bits["1"], bits["2"], bits["3"])[1:]
    cmp_ = measure.compare_symbols(sent[N_SETTLE:last + 1], received, max_latency=MAX_LATENCY,
                                   min_checked=MIN_CHECKED)
    leading = leading_comparison(sent, received, cmp_.latency)
    lead_err = (0, 0, 0) if leading is None else (leading.symbol_errors, leading.bit_errors, leading.checked)
    log("leading decisions (read before the first compared symbol, at latency %d): %d symbol errors "
        "of %d" % (cmp_.latency, lead_err[0], lead_err[2]))
    # each slice's data clock as it reached its samplers, against the instant the bench meant
    offsets = {s: clock_offset(wave["time"], wave[DATA_CLOCKS[s]], c.vdd, at.t_s + s_i * UI,
                               at.t_s + N_SETTLE * UI) for s_i, s in enumerate(SLICES)}
    vth, sweep_s = thresholds_fn() if thresholds_fn is not None else data_thresholds(c, b, codes)
    lin = thresholds.linear_thresholds(codes, b.samp)
    fed = fed_back_levels(bits)
    margins = lane_margins(wave, sent, idx_all, fed, at.t_s, vth, offsets)
    margins_lin = lane_margins(wave, sent, idx_all, fed, at.t_s, lin, offsets)
    latch = LatchModel.at(c.name)
    decided = measure.thermometer_to_level(bits["1"], bits["2"], bits["3"])
    margins_latch = lane_margins(wave, sent, idx_all, fed, at.t_s, vth, offsets, latch, decided)
    key = lambda m: {"%s%s" % k: v for k, v in m.items()}
    w_name, w_margin, w_i = measure.worst_margin(key(margins))
    wx_name, wx_margin, _ = measure.worst_margin(key(margins_latch))
    log("decision margins where the latch decides (mV; the clock's crossing %+.2f ps, the latch-edge "
        "shift after an own opposite decision, %.2f mV of residual offset; pilark.model.stated): "
        % (latch.aperture * 1e12, latch.offset * 1e3)
        + ", ".join("%s%s %.2f" % (k[0], k[1], margins_latch[k].min() * 1e3) for k in sorted(margins_latch))
        + "; worst %.2f mV (sampler %s)" % (wx_margin * 1e3, wx_name))
    wl_name, wl_margin, _ = measure.worst_margin(key(margins_lin))
    n_w = idx_all[1:][(idx_all[1:] % 4) == SLICES.index(w_name[0])][w_i]
    log("decision margins at each sampler's clock instant (mV; thresholds from the DC sweep at the "
        "combined codes): " + ", ".join("%s%s %.2f" % (k[0], k[1], margins[k].min() * 1e3)
                                         for k in sorted(margins)))
    log("worst decision margin %.2f mV: sampler %s, symbol %d (level %d sent, level %d fed back), "
        "threshold %.2f mV; on the sum of the single-code tables %.2f mV (sampler %s); the sweep's "
        "thresholds differ from that sum by up to %.2f mV; clock offsets %s ps"
        % (w_margin * 1e3, w_name, n_w, sent[n_w], fed[n_w - idx_all[0] - 1],
           vth[(w_name[0], w_name[1])][max(fed[n_w - idx_all[0] - 1], 0)] * 1e3, wl_margin * 1e3,
           wl_name, max(float(np.max(np.abs(vth[k] - lin[k]))) for k in vth) * 1e3,
           " ".join("%s %+.2f" % (s, offsets[s] * 1e12) for s in SLICES)))
    sets = lane_eye_sets(wave, sent, at.t_s, N_SETTLE, last - 1, at.w1)
    eyes = lane_eyes(wave, sent, at.t_s, N_SETTLE, last - 1, at.w1, sets=sets)
    phases = {(s, e.eye): e.tau_peak - offsets[s] for s in SLICES for e in sets[s]}
    log("eye centres against each slice's clock (ps; lower, middle, upper): " + "; ".join(
        "%s %s" % (s, " ".join("%+.1f" % (phases[(s, j)] * 1e12) for j in range(3))) for s in SLICES))
    eye_h = min(e.height for e in eyes.values())
    eye_w = min(e.width for e in eyes.values())
    m_h = min(e.height for e in model_eyes(at, sent, N_SETTLE, last - 1).values())
    e_bit = measure.energy_per_bit(wave["time"], -wave["i(vdd)"], c.vdd, N_SETTLE * UI + at.t_s,
                                   last * UI + at.t_s, UI)
    e_blocks = block_energies(wave["time"], {v: (cell, wave[v]) for v, cell in meters},
                              -wave["i(vdd)"], c.vdd, N_SETTLE * UI + at.t_s, last * UI + at.t_s, UI)
    log("energy per block (pJ per lane bit): " + ", ".join(
        "%s %.4f" % (cell, e_blocks[cell] * 1e12) for cell in LEAF_CELLS if cell in e_blocks)
        + "; the lane supply less their sum %.4f" % ((e_bit - sum(e_blocks.values())) * 1e12))
    m_t, m_v = model_waveform(at, sent, N_SETTLE, last - 1)
    np.savez_compressed(wd / "eye_slice_a.npz", t=wave["time"],
                        v=wave["v(xlane.xsa.sp)"] - wave["v(xlane.xsa.sn)"], levels=sent,
                        t_s=at.t_s, ui=UI, w1=at.w1["a"], first=N_SETTLE, last=last - 1,
                        corner=c.name, model_t=m_t, model_v=m_v)
    err_pct = abs(m_h - eye_h) / abs(eye_h) * 100.0 if eye_h != 0 else float("inf")
    log("latency %d symbols; first error %s" % (cmp_.latency, cmp_.first_error))
    figures = [
        ("symbol_errors", cmp_.symbol_errors + lead_err[0]),
        ("bit_errors", cmp_.bit_errors + lead_err[1]),
        ("symbols_checked", cmp_.checked + lead_err[2]),
        ("bits_checked", 2 * (cmp_.checked + lead_err[2])),
        ("lead_symbol_errors", lead_err[0]), ("lead_symbols_checked", lead_err[2]),
        ("latency_symbols", cmp_.latency), ("baud_gbd", BAUD_GBD),
        ("decision_margin_mv", wx_margin * 1e3), ("decision_margin_clock_mv", w_margin * 1e3),
        ("decision_margin_linear_mv", wl_margin * 1e3),
        ("latch_aperture_ps", latch.aperture * 1e12), ("latch_offset_mv", latch.offset * 1e3),
        ("threshold_sweep_s", sweep_s),
        ("eye_height_mv", eye_h * 1e3), ("eye_width_ui", eye_w),
        ("model_eye_height_mv", m_h * 1e3), ("model_eye_error_pct", err_pct),
        ("lane_energy_pj_per_bit", e_bit * 1e12),
        ("fir_w1_mv", at.w1["a"] * 1e3), ("iir_amplitude_mv", at.a_iir * 1e3),
        ("iir_tau_ps", at.tau * 1e12), ("sample_phase_ps", at.t_s * 1e12),
    ]
    figures += [("eye_height_%s_mv" % s, eyes[s].height * 1e3) for s in SLICES]
    figures += [("decision_margin_%s%s_mv" % k, margins_latch[k].min() * 1e3) for k in sorted(margins_latch)]
    figures += [("decision_margin_clock_%s%s_mv" % k, margins[k].min() * 1e3) for k in sorted(margins)]
    figures += [("clock_offset_%s_ps" % s, offsets[s] * 1e12) for s in SLICES]
    figures += [("eye_phase_%s%d_ps" % k, phases[k] * 1e12) for k in sorted(phases)]
    figures += [("eye_phase_min_ps", min(phases.values()) * 1e12),
                ("eye_phase_max_ps", max(phases.values()) * 1e12)]
    figures += [("energy_%s_pj_per_bit" % cell, e_blocks[cell] * 1e12)
                for cell in LEAF_CELLS if cell in e_blocks]
    return figures
