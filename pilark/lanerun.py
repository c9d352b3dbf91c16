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

# Energy per block: the lane deck includes copies of rx_slice and rx_lane in which each leaf
# instance's vdd pin is fed through its own 0 V source (an ammeter: no element is added to the
# circuit, KCL is unchanged), so the transient gives each block's supply current. The blocks'
# currents must add up to the lane supply's own current.
LEAF_CELLS = ("rx_term", "bias", "ctle", "clkbuf", "summer", "cml_sampler", "cml2cmos", "iir_mux")
METER_SUM_TOLERANCE = 0.01     # relative: the blocks' energies against the lane supply's


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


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
    for line in _logical_lines(text):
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
    for line in _logical_lines(lane_text):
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
        dst.write_text("* generated by pilark.lanerun from %s: each leaf's vdd through a 0 V "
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
    {cwire} on each node. The rest of the divider (counter, frames) is not carried, as the rest of
    each deser4 is not; the deser bench simulates it whole."""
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
    vecs += ["i(vdd)", "v(xlane.ck0p)", "v(ph0)"] + list(meters)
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


def transistor_lane(c: Corner, b, codes: Codes, t_s: float | None = None):
    """The transistor lane on `codes`, compared with the symbols sent and with the model.

    b: the corner's block benches (pilark.lane.CornerBlocks: channel netlist, front-end pulse
    responses, sampler and IIR tables, clock-buffer delay, large-signal term, the pick's sampling
    instant); t_s: the lane's sampling instant (the bench's eight phases are placed for it), by
    default the pick's. Returns the lane's figures as (name, value) pairs."""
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
    names += ["i(vdd)"] + [v for v, _ in meters]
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
    figures += [("energy_%s_pj_per_bit" % cell, e_blocks[cell] * 1e12)
                for cell in LEAF_CELLS if cell in e_blocks]
    return figures
