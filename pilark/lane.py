"""The `model` and `lane` command benches: block benches, the model, the logic trained on it, and
the transistor lane on the codes the logic settled to.

Run by the sign-off tool once per corner, as `python -m pilark.lane --bench model` or
`--bench lane`. It prints `name = number` lines and exits non-zero when a simulation fails or is
cut short. Benches share no results and write no cache: each runs its own block benches in its
own run folder. It reads as the order of the sign-off; each step lives in its own module:

1. pilark.blocks, pilark.frontend: the channel's insertion loss and the corner's block benches
   (front-end pulse response per CTLE code, sampler threshold and first-tap weight per code, IIR
   tap, clock buffer, the front end at full swing, the noise at the sampler input);
2. pilark.codepick: the model picks the CTLE code (the specification adapts the taps, the
   thresholds and the offsets, not the CTLE), which the bench writes into the logic's register;
3. pilark.decide, pilark.training: the model of every sampler's decisions at this corner, with
   the logic (SystemVerilog in Verilator) trained on it from reset: offset trim, thresholds, FIR
   and IIR taps; pilark.settle: the time until every code has settled;
   --bench model stops here;
4. pilark.lanerun: the transistor lane deck with the codes the logic settled to, PRBS7 through
   pads and channel, the levels read from the twelve data latches, the DFE-conditioned eyes of
   the lane and of the model at the same codes, and the energy per bit.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilark import channel, decide, frontend, measure, pam4, stated, training, tx
from pilark.bench import (BAUD_GBD, LEAD, MAX_LATENCY, MIN_CHECKED, N_SETTLE, N_SYMBOLS, SAMPLERS,
                          SLICES, T_EDGE, UI, VCM_TX, Codes, log)
from pilark.blocks import channel_loss_db, clkbuf_delay, frontend_ac, iir_bench, sampler_dc
from pilark.codepick import BASE_IIR, CTLE_SEARCH, pick_codes, realise, sampling_instants
from pilark.lanerun import decision_times, lane_deck, lane_eyes, model_eyes, received_levels
from pilark.spice import Corner, run

TRAIN_WORDS = 300_000     # 1 GHz words of the logic's run from reset (300 us, past the 250 us limit)
TRAIN_SEED = 1            # the model's noise and jitter draws
JOBS = 2                  # Verilator build jobs


@dataclass
class CornerBlocks:
    """What the block benches of one corner gave."""
    loss_db: float
    chan: Path
    fe: dict
    samp: tuple
    iir: tuple
    d_clk: float
    ls: object
    noise_in: float
    picked: object


def block_benches(c: Corner) -> CornerBlocks:
    chan = c.workdir / "channel.sp"
    channel.write_spice(chan)
    loss = channel_loss_db(c, chan)
    log("channel loss at 8 GHz %.2f dB" % loss)
    fe = frontend_ac(c, chan, CTLE_SEARCH, Codes(**BASE_IIR))
    op = next(iter(fe.values()))[2]
    vcm_in = 0.5 * (op["v(xlane.xsa.sp)"] + op["v(xlane.xsa.sn)"])
    ct_cm = 0.5 * (op["v(xlane.ctp)"] + op["v(xlane.ctn)"])
    log("front end: %d codes, summer output common mode %.3f V, CTLE output %.3f V"
        % (len(fe), vcm_in, ct_cm))
    samp = sampler_dc(c, vcm_in)
    log("sampler: w1 per tap code %s mV" % np.round(samp[0][1] * 1e3, 2))
    iir = iir_bench(c, ct_cm)
    log("iir: tau %.1f .. %.1f ps" % (iir[0].min() * 1e12, iir[0].max() * 1e12))
    d_clk = clkbuf_delay(c)
    log("clock buffer delay %.1f ps" % (d_clk * 1e12))
    # the front end at full swing: the model's large-signal term, fitted per code
    iir_cm = op["v(xlane.iirp)"]
    fits = frontend.large_signal_bench(c, chan, frontend.FIT_CODES, iir_cm,
                                       t_s=sampling_instants(fe, tx.PRE_TAP), d_clk=d_clk)
    for (rd, cd), f in sorted(fits.items()):
        log("large signal rd=%d cd=%d: v_sat %.3f V, gain %.4f (edge %.4f), %.1f %% compression at "
            "%.0f mV, fit rms %.2f mV (linear %.2f mV)"
            % (rd, cd, f["v_sat"], f["gain"], f["gain_edge"], f["compression_pct"],
               f["x_outer"] * 1e3, f["rms"] * 1e3, f["rms_linear"] * 1e3))
    ls = lambda rd, cd: frontend.interpolate(fits, rd, cd)
    picked = pick_codes(fe, samp, iir, tx.PRE_TAP, ls=ls)
    noise_in, _out, g_track = frontend.noise_rms(c, chan, picked.codes.rd, picked.codes.cd, iir_cm)
    log("noise at the sampler input %.3f mV rms (track gain %.2f)" % (noise_in * 1e3, g_track))
    log("model's pick: " + picked.codes.describe())
    return CornerBlocks(loss, chan, fe, samp, iir, d_clk, ls, noise_in, picked)


def train_logic(c: Corner, b: CornerBlocks):
    """The logic trained from reset on the model of this corner, at the CTLE code of the pick."""
    rd, cd = b.picked.codes.rd, b.picked.codes.cd
    params = decide.ModelParams.from_picked(b.picked, b.samp, b.iir, noise_rms=b.noise_in,
                                            jitter_rms=stated.JITTER_RMS)
    log("training the logic on the model: ctle rd=%d cd=%d, %d words, noise %.2f mV rms, "
        "jitter %.2f ps rms" % (rd, cd, TRAIN_WORDS, b.noise_in * 1e3, stated.JITTER_RMS * 1e12))
    r = training.train(params, ctle=(rd, cd), workdir=c.workdir / "train", words=TRAIN_WORDS,
                       seed=TRAIN_SEED, jobs=JOBS)
    r.save(c.workdir / "train_result.npz")
    run_us = TRAIN_WORDS * 1e-3
    if math.isfinite(r.settle_us):
        settle = r.settle_us
    else:
        # not settled within the run: the figure printed is the run's length, a lower bound
        log("the codes did not settle within the run (%s): settle_us printed as the run's %.0f us, "
            "a lower bound" % (r.settle_note, run_us))
        settle = run_us
    ok = bool(r.flags.get("cal_done")) and not r.flags.get("fail") and math.isfinite(r.settle_us)
    log("logic: settle %.1f us, cal_done %s, fail %s, final %s"
        % (settle, r.flags.get("cal_done"), r.flags.get("fail"), r.final))
    return r, settle, ok


def logic_codes(final: dict, rd: int, cd: int) -> Codes:
    """The lane's Codes from the logic's final code outputs (threshold words include the trims)."""
    codes = Codes(rd=rd, cd=cd, cal=int(final["cal"]), iir_m=int(final["iir_m"]),
                  iir_r=int(final["iir_r"]), iir_c=int(final["iir_c"]))
    for s_i, s in enumerate(SLICES):
        codes.tap[s] = int(final["tap%d" % s_i])
        for w_i, w in enumerate(SAMPLERS):
            codes.th[(s, w)] = int(final["th%d" % (5 * s_i + w_i)])
    return codes


def code_figures(prefix: str, codes: Codes):
    out = [(prefix + "ctle_rd", codes.rd), (prefix + "ctle_cd", codes.cd),
           (prefix + "iir_m_code", codes.iir_m), (prefix + "iir_r_code", codes.iir_r),
           (prefix + "iir_c_code", codes.iir_c)]
    for s in SLICES:
        out.append((prefix + "tap_%s" % s, codes.tap[s]))
        for w in SAMPLERS:
            out.append((prefix + "th_%s%s" % (s, w), codes.th[(s, w)]))
    return out


def transistor_lane(c: Corner, b: CornerBlocks, codes: Codes):
    """The transistor lane on `codes`, compared with the symbols sent and with the model."""
    at = realise(codes, b.fe, b.samp, b.iir, tx.PRE_TAP, ls=b.ls, t_s=b.picked.t_s)
    wd = c.workdir
    n_tx = N_SYMBOLS
    txf = wd / "bench_tx.sp"
    sent = np.asarray(tx.write_bench_tx(txf, n_tx, vcm=VCM_TX, t0=0.0, ui=UI, t_edge=T_EDGE,
                                        idle_mid=True)[0])
    if not np.array_equal(sent, pam4.symbols(n_tx)):
        raise measure.SimulationError("bench transmitter's sequence differs from PRBS7 Gray PAM4")
    t0 = (at.t_s - b.d_clk) % (4 * UI)
    t_stop = at.t_s + (n_tx + 3) * UI
    deck = lane_deck(c, b.chan, txf, codes, t0, t_stop)
    log("lane: %.2f ns of transient" % (t_stop * 1e9))
    t_lane = time.time()
    run(deck, "lane", wd)
    log("lane simulated in %.0f s" % (time.time() - t_lane))
    names = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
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
    np.savez_compressed(wd / "eye_slice_a.npz", t=wave["time"],
                        v=wave["v(xlane.xsa.sp)"] - wave["v(xlane.xsa.sn)"], levels=sent,
                        t_s=at.t_s, ui=UI, w1=at.w1["a"], first=N_SETTLE, last=last - 1,
                        corner=c.name)
    err_pct = abs(m_h - eye_h) / abs(eye_h) * 100.0 if eye_h != 0 else float("inf")
    log("latency %d symbols; first error %s" % (cmp_.latency, cmp_.first_error))
    figures = [
        ("symbol_errors", cmp_.symbol_errors), ("bit_errors", cmp_.bit_errors),
        ("symbols_checked", cmp_.checked), ("bits_checked", 2 * cmp_.checked),
        ("latency_symbols", cmp_.latency), ("baud_gbd", BAUD_GBD),
        ("eye_height_mv", eye_h * 1e3), ("eye_width_ui", eye_w),
        ("model_eye_height_mv", m_h * 1e3), ("model_eye_error_pct", err_pct),
        ("energy_pj_per_bit", e_bit * 1e12),
        ("fir_w1_mv", at.w1["a"] * 1e3), ("iir_amplitude_mv", at.a_iir * 1e3),
        ("iir_tau_ps", at.tau * 1e12), ("sample_phase_ps", at.t_s * 1e12),
    ]
    figures += [("eye_height_%s_mv" % s, eyes[s].height * 1e3) for s in SLICES]
    return figures


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Pilark model and lane benches (run by signoff)")
    ap.add_argument("--bench", choices=("model", "lane"), required=True)
    args = ap.parse_args(argv)
    t_start = time.time()
    c = Corner.from_env()
    b = block_benches(c)
    r, settle, ok = train_logic(c, b)
    codes = logic_codes(r.final, b.picked.codes.rd, b.picked.codes.cd)
    figures = [("channel_loss_db", b.loss_db), ("noise_rms_mv", b.noise_in * 1e3),
               ("ls_vsat_mv", b.picked.ls_vsat * 1e3), ("ls_gain", b.picked.ls_gain),
               ("settle_us", settle), ("cal_done", int(bool(r.flags.get("cal_done")))),
               ("logic_fail", int(bool(r.flags.get("fail"))))]
    figures += code_figures("", codes)
    if args.bench == "lane":
        figures += transistor_lane(c, b, codes)
        figures.append(("codes_from_logic", 1 if ok else 0))
        if not ok:
            log("the logic did not settle cleanly on the model: the lane ran on its last codes, "
                "and codes_from_logic = 0")
    log("%.0f s in all" % (time.time() - t_start))
    for name, val in figures:
        print("%s = %.6g" % (name, val))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, measure.SimulationError, RuntimeError, ValueError, OSError) as e:
        print("lane failed: %s" % e, file=sys.stderr)
        sys.exit(1)
