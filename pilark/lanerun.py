"""The transistor lane deck and its comparison with what was sent.

The lane deck (circuits/rx_lane.sp with the codes tied to vdd or vss, driven by the bench
transmitter through pads and channel, clocked by eight bench phases through 50 ohm), the decision
instants, the levels read from the twelve data latches, the DFE-conditioned eyes of the lane and
of the model for the same symbols, and `transistor_lane`, which runs the deck on given codes and
compares it with the symbols sent and with the model.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from pilark import measure, model, pam4, tx
from pilark.bench import (BAUD_GBD, LEAD, MAX_LATENCY, MIN_CHECKED, N_SETTLE, N_SYMBOLS, R_CLK,
                          SAMPLERS, SLICES, T_EDGE, T_STEP, UI, VCM_TX, Codes, clock_source, default_nets, deser_clock, deser_loads,
                          front_board, lane_instance, levels_includes, log)
from pilark.codepick import Picked, realise
from pilark.spice import Corner, run

# ---------------------------------------------------------------------------------------------
# 4. The transistor lane

def phase_lines(t0: float, vdd_expr="{vdd}") -> str:
    """Eight 4 GHz phases, 0/vdd, edges of a 15 ps trapezoid's 10-90 % (bench.clock_source),
    through 50 ohm; phase k crosses vdd/2 rising at t0 + k * UI/2 (mod one period)."""
    per = 4 * UI
    out = []
    for k in range(8):
        out.append(clock_source("PH%d" % k, "php%d" % k, (t0 + k * UI / 2) % per, per, vdd_expr))
        out.append("RPH%d php%d ph%d %g" % (k, k, k, R_CLK))
    return "\n".join(out) + "\n"


def lane_deck(c: Corner, chan: Path, txf: Path, codes: Codes, t0: float, t_stop: float) -> str:
    deck = c.preamble("transistor lane, PRBS7 through pads and channel", [chan, txf] + levels_includes())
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
    vecs = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    vecs += ["v(dx1_q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    vecs += ["v(xlane.xs%s.sp)" % s for s in SLICES] + ["v(xlane.xs%s.sn)" % s for s in SLICES]
    vecs += ["i(vdd)", "v(xlane.ck0p)", "v(ph0)"]
    deck += ".save " + " ".join(vecs) + "\n"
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


def received_levels(c: Corner, wave: dict, idx, t_dec) -> np.ndarray:
    """Levels as the twelve data latches' deser4 capture them: each deser4 first stage's master
    node x1 (the inverse of the latch output, bench.deser_loads), read READ_AFTER_DECISION after
    the decision, inside the master's hold; -1 where a node is undecided or the code is a bubble.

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
    return measure.thermometer_to_level(u["1"], u["2"], u["3"])


def lane_eyes(wave: dict, levels, t_s: float, first: int, last: int, w1: dict):
    """The DFE-conditioned eyes at the four summer outputs; the worst of all."""
    t = wave["time"]
    levels = np.asarray(levels)
    out = {}
    for s_i, s in enumerate(SLICES):
        idx = np.array([i for i in range(first, last + 1) if i % 4 == s_i])
        v = wave["v(xlane.xs%s.sp)" % s] - wave["v(xlane.xs%s.sn)" % s]
        eyes = measure.dfe_eyes(t, v, levels[idx], idx * UI + t_s, levels[idx - 1], w1[s], UI)
        out[s] = measure.worst_eye(eyes)
    return out


def model_waveform(picked: Picked, levels, first: int, last: int):
    """The model's summer output for the symbols sent, on a 0.5 ps grid around symbols first..last.

    The model's summer output is F(x(t)) - q(t): x the linear front end's response to the symbols
    sent (the pulse response, pre-tap included), F the large-signal term of the picked code
    (pilark.model.large_signal with picked.ls_vsat, picked.ls_gain; linear when ls_vsat is inf)
    and q the IIR tap driven by the symbols sent."""
    levels = np.asarray(levels)
    amps = np.asarray(pam4.level_to_amplitude(levels), dtype=float)
    t_grid = np.arange((first - 1) * UI + picked.t_s - UI, (last + 1) * UI + picked.t_s + UI, 0.5e-12)
    x = model.summer_waveform(t_grid, amps, picked.t, picked.p, 0.0, picked.tau, picked.t_s)
    q = model.summer_waveform(t_grid, amps, picked.t, np.zeros_like(picked.p), picked.a_iir,
                              picked.tau, picked.t_s)
    v = model.large_signal(x, getattr(picked, "ls_vsat", float("inf")), getattr(picked, "ls_gain", 1.0)) + q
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


def transistor_lane(c: Corner, b, codes: Codes):
    """The transistor lane on `codes`, compared with the symbols sent and with the model.

    b: the corner's block benches (pilark.lane.CornerBlocks: channel netlist, front-end pulse
    responses, sampler and IIR tables, clock-buffer delay, large-signal term, the pick's sampling
    instant). Returns the lane's figures as (name, value) pairs."""
    at = realise(codes, b.fe, b.samp, b.iir, tx.PRE_TAP, ls=b.ls, t_s=b.picked.t_s)
    wd = c.workdir
    n_tx = N_SYMBOLS
    txf = wd / "bench_tx.sp"
    sent = np.asarray(tx.write_bench_tx(txf, n_tx, vcm=VCM_TX, t0=0.0, ui=UI, t_edge=T_EDGE,
                                        idle_mid=True)[0])
    if not np.array_equal(sent, pam4.symbols(n_tx)):
        raise measure.SimulationError("bench transmitter's sequence differs from PRBS7 Gray PAM4")
    t0 = (at.t_s - b.d_clk) % (4 * UI)
    t_stop = at.t_s + (n_tx - 1) * UI + READ_AFTER_DECISION + UI   # the last read, then one UI
    deck = lane_deck(c, b.chan, txf, codes, t0, t_stop)
    log("lane: %.2f ns of transient" % (t_stop * 1e9))
    t_lane = time.time()
    run(deck, "lane", wd)
    log("lane simulated in %.0f s" % (time.time() - t_lane))
    names = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    names += ["v(dx1_q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    names += ["v(xlane.xs%s.sp)" % s for s in SLICES] + ["v(xlane.xs%s.sn)" % s for s in SLICES]
    names += ["i(vdd)"]
    wave = measure.read_wrdata(wd / "lane.txt", names, t_stop=t_stop)
    last = n_tx - 1
    idx, t_dec = decision_times(at.t_s, N_SETTLE - LEAD, last)
    received = received_levels(c, wave, idx, t_dec)
    cmp_ = measure.compare_symbols(sent[N_SETTLE:last + 1], received, max_latency=MAX_LATENCY,
                                   min_checked=MIN_CHECKED)
    eyes = lane_eyes(wave, sent, at.t_s, N_SETTLE, last - 1, at.w1)
    eye_h = min(e.height for e in eyes.values())
    eye_w = min(e.width for e in eyes.values())
    m_h = min(e.height for e in model_eyes(at, sent, N_SETTLE, last - 1).values())
    e_bit = measure.energy_per_bit(wave["time"], -wave["i(vdd)"], c.vdd, N_SETTLE * UI + at.t_s,
                                   last * UI + at.t_s, UI)
    m_t, m_v = model_waveform(at, sent, N_SETTLE, last - 1)
    np.savez_compressed(wd / "eye_slice_a.npz", t=wave["time"],
                        v=wave["v(xlane.xsa.sp)"] - wave["v(xlane.xsa.sn)"], levels=sent,
                        t_s=at.t_s, ui=UI, w1=at.w1["a"], first=N_SETTLE, last=last - 1,
                        corner=c.name, model_t=m_t, model_v=m_v)
    err_pct = abs(m_h - eye_h) / abs(eye_h) * 100.0 if eye_h != 0 else float("inf")
    log("latency %d symbols; first error %s" % (cmp_.latency, cmp_.first_error))
    figures = [
        ("symbol_errors", cmp_.symbol_errors), ("bit_errors", cmp_.bit_errors),
        ("symbols_checked", cmp_.checked), ("bits_checked", 2 * cmp_.checked),
        ("latency_symbols", cmp_.latency), ("baud_gbd", BAUD_GBD),
        ("eye_height_mv", eye_h * 1e3), ("eye_width_ui", eye_w),
        ("model_eye_height_mv", m_h * 1e3), ("model_eye_error_pct", err_pct),
        ("lane_energy_pj_per_bit", e_bit * 1e12),
        ("fir_w1_mv", at.w1["a"] * 1e3), ("iir_amplitude_mv", at.a_iir * 1e3),
        ("iir_tau_ps", at.tau * 1e12), ("sample_phase_ps", at.t_s * 1e12),
    ]
    figures += [("eye_height_%s_mv" % s, eyes[s].height * 1e3) for s in SLICES]
    return figures
