"""The `lane` command bench: block benches, the pulse-response model, and the transistor lane.

Run by the sign-off tool once per corner (`python3 -m pilark.lane`), it prints `name = number`
lines and exits non-zero when any simulation fails or is cut short. It reads as the order of the
sign-off; each step lives in its own module:

1. pilark.blocks: the channel's insertion loss, and the block benches of the corner (front-end
   pulse response per CTLE code, sampler threshold and first-tap weight, IIR tap, clock buffer);
2. pilark.codepick: the model picks the codes from those figures (the bench prints
   `codes_from_logic = 0` until the logic's sequencer takes this over);
3. pilark.lanerun: the transistor lane deck for PRBS7 through pads and channel, the levels read
   from the twelve data latches, and the DFE-conditioned eyes of the lane and of the model;
4. the comparison with the symbols sent, the energy per bit, and the model's error.
"""
from __future__ import annotations

import sys
import time

import numpy as np

from pilark import channel, measure, pam4, tx
from pilark.bench import (BAUD_GBD, LEAD, MAX_LATENCY, MIN_CHECKED, N_SETTLE, N_SYMBOLS, SLICES,
                          T_EDGE, UI, VCM_TX, Codes, log)
from pilark.blocks import channel_loss_db, clkbuf_delay, frontend_ac, iir_bench, sampler_dc
from pilark.codepick import BASE_IIR, CTLE_SEARCH, pick_codes
from pilark.lanerun import (decision_times, lane_deck, lane_eyes, model_eyes, received_levels)
from pilark.spice import Corner, run


def main() -> int:
    t_start = time.time()
    c = Corner.from_env()
    wd = c.workdir
    chan = wd / "channel.sp"
    channel.write_spice(chan)
    loss = channel_loss_db(c, chan)
    log("channel loss at 8 GHz %.2f dB" % loss)

    fe = frontend_ac(c, chan, CTLE_SEARCH, Codes(**BASE_IIR))
    op = next(iter(fe.values()))[2]
    vcm_in = 0.5 * (op["v(xlane.xsa.sp)"] + op["v(xlane.xsa.sn)"])
    ct_cm = 0.5 * (op["v(xlane.ctp)"] + op["v(xlane.ctn)"]) if "v(xlane.ctn)" in op else op["v(xlane.ctp)"]
    log("front end: %d codes, summer output common mode %.3f V, CTLE output %.3f V"
        % (len(fe), vcm_in, ct_cm))
    samp = sampler_dc(c, vcm_in)
    log("sampler: w1 per tap code %s mV" % np.round(samp[0][1] * 1e3, 2))
    iir = iir_bench(c, ct_cm)
    log("iir: tau %.1f .. %.1f ps" % (iir[0].min() * 1e12, iir[0].max() * 1e12))
    d_clk = clkbuf_delay(c)
    log("clock buffer delay %.1f ps" % (d_clk * 1e12))
    picked = pick_codes(fe, samp, iir, tx.PRE_TAP)
    log("codes: " + picked.codes.describe())
    log("model: t_s %.1f ps, h0 %.1f mV, w1 %.2f mV, IIR %.2f mV / %.1f ps, eye estimate %.1f mV"
        % (picked.t_s * 1e12, picked.h0 * 1e3, picked.w1["a"] * 1e3, picked.a_iir * 1e3,
           picked.tau * 1e12, picked.model_eye_mv))

    n_tx = N_SYMBOLS
    txf = wd / "bench_tx.sp"
    sent = tx.write_bench_tx(txf, n_tx, vcm=VCM_TX, t0=0.0, ui=UI, t_edge=T_EDGE, idle_mid=True)[0]
    sent = np.asarray(sent)
    if not np.array_equal(sent, pam4.symbols(n_tx)):
        raise measure.SimulationError("bench transmitter's sequence differs from PRBS7 Gray PAM4")
    t0 = (picked.t_s - d_clk) % (4 * UI)
    t_stop = picked.t_s + (n_tx + 3) * UI
    deck = lane_deck(c, chan, txf, picked.codes, t0, t_stop)
    log("lane: %.2f ns of transient" % (t_stop * 1e9))
    t_lane = time.time()
    run(deck, "lane", wd)
    log("lane simulated in %.0f s" % (time.time() - t_lane))
    names = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    names += ["v(xlane.xs%s.sp)" % s for s in SLICES] + ["v(xlane.xs%s.sn)" % s for s in SLICES]
    names += ["i(vdd)"]
    wave = measure.read_wrdata(wd / "lane.txt", names, t_stop=t_stop)

    lead = LEAD
    last = n_tx - 1
    idx, t_dec = decision_times(picked.t_s, N_SETTLE - lead, last)
    received = received_levels(c, wave, idx, t_dec)
    cmp_ = measure.compare_symbols(sent[N_SETTLE:last + 1], received, max_latency=MAX_LATENCY,
                                   min_checked=MIN_CHECKED)
    eyes = lane_eyes(wave, sent, picked.t_s, N_SETTLE, last - 1, picked.w1)
    eye_h = min(e.height for e in eyes.values())
    eye_w = min(e.width for e in eyes.values())
    meyes = model_eyes(picked, sent, N_SETTLE, last - 1)
    m_h = min(e.height for e in meyes.values())
    t_a = N_SETTLE * UI + picked.t_s
    t_b = last * UI + picked.t_s
    e_bit = measure.energy_per_bit(wave["time"], -wave["i(vdd)"], c.vdd, t_a, t_b, UI)
    np.savez_compressed(wd / "eye_slice_a.npz", t=wave["time"],
                        v=wave["v(xlane.xsa.sp)"] - wave["v(xlane.xsa.sn)"], levels=sent,
                        t_s=picked.t_s, ui=UI, w1=picked.w1["a"], first=N_SETTLE, last=last - 1,
                        corner=c.name)
    err_pct = abs(m_h - eye_h) / abs(eye_h) * 100.0 if eye_h != 0 else float("inf")
    log("latency %d symbols; first error %s; %.0f s in all" % (cmp_.latency, cmp_.first_error,
                                                                time.time() - t_start))
    figures = [
        ("symbol_errors", cmp_.symbol_errors),
        ("bit_errors", cmp_.bit_errors),
        ("symbols_checked", cmp_.checked),
        ("bits_checked", 2 * cmp_.checked),
        ("latency_symbols", cmp_.latency),
        ("baud_gbd", BAUD_GBD),
        ("channel_loss_db", loss),
        ("eye_height_mv", eye_h * 1e3),
        ("eye_width_ui", eye_w),
        ("model_eye_height_mv", m_h * 1e3),
        ("model_eye_error_pct", err_pct),
        ("energy_pj_per_bit", e_bit * 1e12),
        ("codes_from_logic", 0),
        ("ctle_rd", picked.codes.rd), ("ctle_cd", picked.codes.cd),
        ("fir_tap_code", picked.codes.tap["a"]), ("iir_m_code", picked.codes.iir_m),
        ("iir_r_code", picked.codes.iir_r), ("iir_c_code", picked.codes.iir_c),
        ("threshold_code", picked.codes.th[("a", "3")]),
        ("fir_w1_mv", picked.w1["a"] * 1e3), ("iir_amplitude_mv", picked.a_iir * 1e3),
        ("iir_tau_ps", picked.tau * 1e12), ("sample_phase_ps", picked.t_s * 1e12),
    ]
    for s in SLICES:
        figures.append(("eye_height_%s_mv" % s, eyes[s].height * 1e3))
    for name, val in figures:
        print("%s = %.6g" % (name, val))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, measure.SimulationError, RuntimeError, ValueError, OSError) as e:
        print("lane failed: %s" % e, file=sys.stderr)
        sys.exit(1)
