"""Margins at the codes the logic trained to, at the lane's sampling phase.

The model bench's statistical eyes (pilark.model.stateye) are figures of the codes the logic settled
to on the model and of the instant where the lane bench samples, not of the model's own pick at
the phase that suits it best:

- The lane's sampling instant for a CTLE code is the main cursor's peak of that code's pulse
  response at the summer output, the transmitter's pre-tap applied (pilark.benches.codepick.
  main_cursor_phase, sampling_instants); pilark.benches.lanerun puts the bench's phase 0 at that instant
  less the clock buffer's delay, and the other seven phases UI / 2 apart from it, so that slice s
  decides symbol 4 m + s at t_s + (4 m + s) UI. `lane_instant` gives it; the lane runs the
  nominal channel at the pick's CTLE code (which the bench writes into the logic's register), and
  a channel the lane does not run (the 14 dB one) gets the same rule at its own pulse.
- The logic's training on that instant: decide.ModelParams.from_picked samples the pulse at the
  Picked's t_s, so a logic trained on the Picked of `pick_codes` was trained at the lane's instant.

`fork_call` runs a step in a child process (fork), so that its CPU time (the child's own and that
of every process it waited for: ngspice, the Verilator build and simulation) is measured apart
from the work beside it.

The rest serves the comparison of the trained codes with the pick (docs/logic.md, "Trained codes
against the model's pick"): `residuals` (the ISI left per cursor at the lane's instant, per
level), `votes` (the expected sign-sign votes of the data-instant tap rules at given codes, on
the PRBS7 stream or on independent symbols) and `mix` (a Picked with some codes of another).
Everything here is the model's, an estimate, not a measurement of the transistors.
"""
from __future__ import annotations

import dataclasses
import math
import multiprocessing
import os
import time
import traceback

import numpy as np
from scipy.special import erfc

from pilark.model import pam4, pulse, stated, stateye, tx
from pilark.logic import training
from pilark.benches import blocks, codepick, fixtures, frontend
from pilark.benches.codepick import main_cursor_phase
from pilark.benches.fixtures import logic_codes, TX_AMPLITUDE
from pilark.benches.spice import measures

UI = pulse.UI

# The CTLE codes searched on the 14 dB channel, cut to three to keep the bench short:
# pilark.model.stated's front end over 14 dB, all 64 codes through codepick.sampled_eye, ranked its best
# ten at cd = 6 or 7; the transistor front end's .ac over 14 dB at tt at rd 0, 3, 7 and cd 6, 7
# gave the pick's model eye 35.9 / 35.9, 37.5 / 38.0 and 38.7 / 39.0 mV (cd 6 / 7): cd 7 within
# 0.5 mV of cd 6 at each rd, and the pick (7, 7).
STAT_CTLE_SEARCH = [(rd, 7) for rd in (0, 3, 7)]


# ---------------------------------------------------------------------------------------------
# Where the lane samples

def lane_instant(fe, ctle, pre_tap) -> float:
    """The lane bench's sampling instant (s after a symbol's start at the transmitter) for CTLE
    code `ctle` = (rd, cd): the main cursor's peak of that code's pulse response with the
    transmitter's pre-tap (fe: pilark.benches.blocks.frontend_ac's {(rd, cd): (t, p1, op)}). Raises
    ValueError for a code the front-end bench did not run or a pulse with no positive peak."""
    key = (int(ctle[0]), int(ctle[1]))
    if key not in fe:
        raise ValueError("no pulse response for ctle rd=%d cd=%d" % key)
    t, p1 = np.asarray(fe[key][0], float), np.asarray(fe[key][1], float)
    if t.ndim != 1 or t.shape != p1.shape or len(t) < 16 or not np.all(np.isfinite(p1)):
        raise ValueError("the pulse response of ctle rd=%d cd=%d is garbled" % key)
    p = pulse.with_pre_tap(t, p1, pre_tap)
    t_s = main_cursor_phase(t, p)
    if not np.interp(t_s, t, p) > 0:
        raise ValueError("the pulse response of ctle rd=%d cd=%d has no positive peak" % key)
    return t_s


# ---------------------------------------------------------------------------------------------
# A step in its own process

def _cpu_seconds():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


class Forked:
    """A call running in a forked child; `result()` waits for it: (value, wall_s, cpu_s), wall_s
    from the start to the child's end (not to the collection), cpu_s the child's own CPU and
    that of the processes it waited for. Raises RuntimeError when the call raised (with its
    message) or the child died without an answer."""

    def __init__(self, fn, args, kw):
        ctx = multiprocessing.get_context("fork")
        self._rx, tx = ctx.Pipe(duplex=False)
        self._t0 = time.time()

        def child():
            self._rx.close()
            if getattr(fixtures, "_T0", None):              # log lines: CPU from the child's own 0
                fixtures._T0 = (fixtures._T0[0], 0.0)
            try:
                out = ("ok", fn(*args, **kw))
            except BaseException as e:                   # reported to the parent, which raises
                out = ("error", "%s: %s\n%s" % (type(e).__name__, e, traceback.format_exc()))
            try:
                tx.send((out, _cpu_seconds(), time.time()))
            except Exception as e:                       # e.g. a result that cannot be pickled
                tx.send((("error", "its result could not be sent back: %s" % e), _cpu_seconds(),
                         time.time()))
            tx.close()

        self._p = ctx.Process(target=child, daemon=True)
        self._p.start()
        tx.close()

    def result(self):
        try:
            (status, value), cpu, t_end = self._rx.recv()
        except EOFError:
            self._p.join()
            raise RuntimeError("the forked step died without an answer (exit code %s)"
                               % self._p.exitcode) from None
        finally:
            self._rx.close()
        self._p.join()
        wall = t_end - self._t0
        if status != "ok":
            raise RuntimeError("the forked step failed: %s" % value)
        return value, wall, cpu


def fork_call(fn, *args, **kw) -> Forked:
    """Start fn(*args, **kw) in a forked child process (see Forked)."""
    return Forked(fn, args, kw)


# ---------------------------------------------------------------------------------------------
# The comparison of two code sets

def mix(base, other, fields):
    """A Picked like `base` with `fields` taken from `other` (names of pilark.benches.codepick.Picked:
    'w1', 'a_iir', 'tau', ...), for the eye at a mixture of two code sets. Raises ValueError for
    a field that a Picked does not have."""
    names = {f.name for f in dataclasses.fields(base)}
    bad = [f for f in fields if f not in names]
    if bad:
        raise ValueError("a Picked has no field %s" % ", ".join(bad))
    return dataclasses.replace(base, **{f: getattr(other, f) for f in fields})


def cursors_at(picked, phase=0.0, k_pre=4, k_post=100, ui=UI):
    """(k, h, q): the pulse's cursors h_k = p(t_s + phase + k UI), k = -k_pre .. k_post, and the
    IIR tap's waveform q at the same instants (pilark.model.pulse.iir_response)."""
    k = np.arange(-k_pre, k_post + 1)
    tk = picked.t_s + phase + k * ui
    h = np.interp(tk, np.asarray(picked.t, float), np.asarray(picked.p, float), left=0.0, right=0.0)
    q = pulse.iir_response(tk, picked.a_iir, picked.tau, picked.t_s, ui)
    return k, h, q


def residuals(picked, phase=0.0, slice_="a", k_post=100, ui=UI):
    """The ISI left at the sampler per cursor, as pilark.model.stateye has it (first order about each
    level's mean): r_{L,k} = F'(h_0 a_L) h_k - 3 w1 [k = 1] - q_k for the four levels L.
    Returns (k, r) with r of shape (4, len(k)), k != 0 only, in volts."""
    k, h, q = cursors_at(picked, phase, k_post=k_post, ui=ui)
    v_sat = getattr(picked, "ls_vsat", math.inf)
    gain = getattr(picked, "ls_gain", 1.0)
    h0 = float(h[k == 0][0])
    slope = pulse.large_signal_slope(h0 * np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0]), v_sat, gain)
    w1 = float(picked.w1[slice_])
    r = slope[:, None] * h[None, :] - q[None, :] - np.where(k == 1, 3.0 * w1, 0.0)[None, :]
    keep = k != 0
    return k[keep], r[:, keep]


def _q(x):
    return 0.5 * erfc(np.asarray(x, float) / math.sqrt(2.0))


def sampler_inputs(picked, levels, phase=0.0, ui=UI):
    """y_n at the data instant for a symbol stream `levels` (periodic: the stream is taken to
    repeat), the decisions fed back taken as right: F(sum_k h_k a_(n-k)) - IIR - 3 w1_s a_(n-1),
    w1_s of slice s = n mod 4 (pilark.model.decide's data samplers without noise or offset)."""
    lv = np.asarray(levels, int)
    if lv.ndim != 1 or len(lv) < 8 or lv.min() < 0 or lv.max() > 3:
        raise ValueError("levels must be a stream of at least 8 PAM4 levels 0..3")
    a = pam4.level_to_amplitude(lv)
    k, h, _q_ = cursors_at(picked, phase, k_post=min(100, len(lv) - 5), ui=ui)
    n = np.arange(len(a))
    idx = (n[:, None] - k[None, :]) % len(a)
    x = (a[idx] * h[None, :]).sum(axis=1)
    g = pulse.iir_kernel(k, picked.a_iir, picked.tau, ui)
    w1 = np.array([float(picked.w1[s]) for s in "abcd"])[n % 4]
    fb = (a[idx] * g[None, :]).sum(axis=1) + 3.0 * w1 * a[(n - 1) % len(a)]
    return pulse.large_signal(x, getattr(picked, "ls_vsat", math.inf),
                              getattr(picked, "ls_gain", 1.0)) - fb


def votes(picked, noise_rms, levels=None, phase=0.0, ui=UI):
    """The data-instant tap rules' expected votes (docs/logic.md, "Tap rules") at the codes of
    `picked`, per level-3 symbol: E[(2e - 1) sgn(D-k)] over the symbols decided as level 3, for
    k = 1 (FIR), 2 (IIR amplitude), 3 (IIR time constant); e = [y + noise > THER], THER at the
    median of the level-3 samples (where the threshold loop holds it: P(e = 1) = 1/2 over them),
    sgn +1 for a level >= 2. Decisions taken as right. levels: the stream (default: PRBS7, one
    period, as the bench sends it, repeated four times so that each slice sees every symbol).
    Returns {'fir': v1, 'm': v2, 'tau': v3, 'ther': THER (V), 'fir_by_slice': {slice: v1 over
    that slice's level-3 symbols (its own loop's vote)}}; a positive vote means too little tap."""
    sigma = float(noise_rms)
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError("noise_rms must be a positive number")
    if levels is None:
        levels = np.tile(pam4.symbols(pam4.PRBS7_PERIOD), 4)
    lv = np.asarray(levels, int)
    y = sampler_inputs(picked, lv, phase, ui)
    top = lv == 3
    if top.sum() < 4:
        raise ValueError("too few level-3 symbols in the stream")
    yt = y[top]
    lo, hi = float(yt.min()) - 10 * sigma, float(yt.max()) + 10 * sigma
    for _ in range(80):                               # THER: the median, by bisection
        mid = 0.5 * (lo + hi)
        if np.mean(_q((mid - yt) / sigma)) > 0.5:
            lo = mid
        else:
            hi = mid
    ther = 0.5 * (lo + hi)
    pe = _q((ther - yt) / sigma)                      # P(e = 1) per level-3 symbol
    n = np.nonzero(top)[0]
    out = {"ther": ther}
    for name, kk in (("fir", 1), ("m", 2), ("tau", 3)):
        sgn = np.where(lv[(n - kk) % len(lv)] >= 2, 1.0, -1.0)
        out[name] = float(np.mean((2.0 * pe - 1.0) * sgn))
        if kk == 1:
            out["fir_by_slice"] = {s: float(np.mean(((2.0 * pe - 1.0) * sgn)[n % 4 == i]))
                                   for i, s in enumerate("abcd") if np.any(n % 4 == i)}
    return out


# ---------------------------------------------------------------------------------------------
# A model bench's run folder read again (for the comparison, offline)

def _noise_from_files(wd, rd, cd):
    g = measures(wd / ("noise_r%dc%d.log" % (rd, cd)), ["gtrk0"])["gtrk0"]
    data = np.loadtxt(wd / ("noise_spectrum_r%dc%d.txt" % (rd, cd)))
    if data.ndim != 2 or data.shape[0] < 4 or not g > 0.1:
        raise ValueError("the noise bench's files in %s are garbled" % wd)
    return frontend.integrated_noise(data[:, 0], data[:, 1]) / g


def _fe_from_files(wd, ctle_codes):
    """pilark.benches.blocks.frontend_ac_from_files, with the frequency grid read from the files
    themselves (a run made with another .ac span reads as it was run). A folder that lists its
    codes (blocks.FE_CODES_FILE) names its files by code (blocks.fe_tag) and is read for the codes
    it lists; an older one names them by the index of the code in `ctle_codes`. Returns
    ({(rd, cd): (t, p1, op)}, the .ac's top frequency)."""
    listed = hasattr(blocks, "FE_CODES_FILE") and (wd / blocks.FE_CODES_FILE).is_file()
    if listed:
        ctle_codes = blocks.frontend_codes_run(wd)
    out = {}
    for i, (rd, cd) in enumerate(ctle_codes):
        stem = blocks.fe_tag(rd, cd) if listed else "fe_%d" % i
        op = measures(wd / (stem + ".log"), blocks.FE_OP)
        data = np.loadtxt(wd / (stem + ".txt"))
        if data.ndim != 2 or data.shape[0] < 64 or data.shape[1] < 4:
            raise ValueError("front-end .ac file fe_%d.txt in %s is garbled" % (i, wd))
        f = data[:, 0]
        df = np.diff(f)
        if not (f[0] > 0 and np.allclose(df, f[0], rtol=1e-6)):
            raise ValueError("front-end .ac file fe_%d.txt: not a linear grid from df" % i)
        h = data[:, 1] + 1j * data[:, 3]
        f = np.concatenate([[0.0], f])
        h = np.concatenate([[h[0].real + 0j], h])
        t, p1 = pulse.pulse_from_ac(f, h, TX_AMPLITUDE)
        out[(rd, cd)] = (t, p1, op)
        f_top = float(f[-1])
    return out, f_top


def tables_from_files(wd):
    """The nominal channel's tables of a model bench's run folder, read again from its
    simulators' files (nothing is simulated): (fe, samp, iir, ls, fits), the front end at the
    CTLE codes it ran, the sampler and IIR tables, the large-signal term ls(rd, cd) and its fits.
    Raises OSError or ValueError for a file missing or garbled."""
    from pathlib import Path
    wd = Path(wd)
    fe, f_top = _fe_from_files(wd, codepick.CTLE_SEARCH)
    samp = blocks.sampler_dc_from_log(wd / "sampler_dc.log")
    iir = blocks.iir_bench_from_log(wd / "iir_bench.log")
    t_s = codepick.sampling_instants(fe, tx.PRE_TAP)
    # the large-signal fit reads its .ac files on frontend's own grid: set it to the run's (the
    # front-end files' top frequency), for this read only
    saved = frontend.AC_FMAX
    try:
        frontend.AC_FMAX = f_top
        fits = frontend.fit_from_files(wd, frontend.FIT_CODES, "ls",
                                       {k: t_s[k] for k in frontend.FIT_CODES})
    finally:
        frontend.AC_FMAX = saved
    ls = lambda rd, cd: frontend.interpolate(fits, rd, cd)
    return fe, samp, iir, ls, fits


def run_from_folder(wd):
    """What a model bench's run folder holds, read again from its simulators' files (nothing is
    simulated): the nominal channel's front end, sampler and IIR tables, large-signal fits,
    the pick and its noise, the logic's trained codes (train_result.npz); the 14 dB channel's
    front end, pick, noise and (where the run trained on it) codes, from ch14/. Returns a
    SimpleNamespace. Raises OSError or ValueError for a file missing or garbled."""
    from types import SimpleNamespace
    from pathlib import Path
    wd = Path(wd)
    fe, samp, iir, ls, fits = tables_from_files(wd)
    picked = codepick.pick_codes(fe, samp, iir, tx.PRE_TAP, ls=ls)
    rd, cd = picked.codes.rd, picked.codes.cd
    out = SimpleNamespace(wd=wd, fe=fe, samp=samp, iir=iir, ls=ls, fits=fits, picked=picked,
                          noise_in=_noise_from_files(wd, rd, cd))
    out.train = training.TrainResult.load(wd / "train_result.npz")
    out.codes = logic_codes(out.train.final, rd, cd)
    w14 = wd / "ch14"
    out.fe14 = _fe_from_files(w14, STAT_CTLE_SEARCH)[0]
    out.picked14 = codepick.pick_codes(out.fe14, samp, iir, tx.PRE_TAP, ls=ls)
    r14, c14 = out.picked14.codes.rd, out.picked14.codes.cd
    out.noise14 = _noise_from_files(w14, r14, c14)
    out.train14 = None
    out.codes14 = None
    if (w14 / "train_result.npz").is_file():
        out.train14 = training.TrainResult.load(w14 / "train_result.npz")
        out.codes14 = logic_codes(out.train14.final, r14, c14)
    return out


def _eye_pair(p, noise, jitter, offset, rate):
    eyes = stateye.slice_eyes(p, noise_rms=noise, jitter_rms=jitter, offset=offset, rates=(rate,))
    h_lane = min(e.height_at(rate, 0.0)[0] for e in eyes.values())
    w_lane = min(e.width_at(rate, 0.0)[0] for e in eyes.values())
    h_best = min(e.height(rate)[0] for e in eyes.values())
    s, e = stateye.worst_slice_at(eyes, rate, 0.0)
    return dict(h_lane=h_lane, w_lane=w_lane, h_best=h_best, heights_lane=e.heights_at(rate, 0.0),
                slice=s)


def variants(logic, pick):
    """The code sets compared: the logic's (L), the pick's (P) and their mixtures, as
    (name, Picked)."""
    return [
        ("logic", logic),
        ("pick", pick),
        ("pick, the logic's IIR (amplitude and tau)", mix(pick, logic, ("a_iir", "tau"))),
        ("logic, the pick's IIR (amplitude and tau)", mix(logic, pick, ("a_iir", "tau"))),
        ("logic, the pick's IIR amplitude only", mix(logic, pick, ("a_iir",))),
        ("logic, the pick's IIR tau only", mix(logic, pick, ("tau",))),
    ]


def compare(logic, pick, noise, jitter, offset, rate=1e-6, k_show=8, seed=11):
    """Rows of the comparison of two code sets at the lane's instant: per variant the worst eye
    at `rate` at the lane's instant and at its best phase, the residual ISI per cursor of the
    outer (level 3) and an inner (level 2) level, the tail's peak distortion (k >= 4), and the
    expected data-instant votes on PRBS7 and on independent symbols. The residuals and the
    first-tap weight shown are those of the worst slice at the lane's instant."""
    rng = np.random.default_rng(seed)
    iid = rng.integers(0, 4, 40_000)
    rows = []
    for name, p in variants(logic, pick):
        row = dict(name=name, a_iir=float(p.a_iir), tau=float(p.tau))
        row.update(_eye_pair(p, noise, jitter, offset, rate))
        row["w1"] = float(p.w1[row["slice"]])
        k, r = residuals(p, slice_=row["slice"])
        sel = (k >= -2) & (k <= k_show)
        row["k"] = k[sel]
        row["r_outer"] = r[3, sel]
        row["r_inner"] = r[2, sel]
        row["tail_outer"] = float(np.abs(r[3, k >= 4]).sum())
        row["tail_inner"] = float(np.abs(r[2, k >= 4]).sum())
        row["pd_outer"] = float(np.abs(r[3]).sum())
        row["pd_inner"] = float(np.abs(r[2]).sum())
        row["votes_prbs7"] = votes(p, noise)
        row["votes_iid"] = votes(p, noise, levels=iid)
        rows.append(row)
    return rows


def describe_rows(rows, rate):
    lines = []
    for r in rows:
        lines.append("%s: worst slice %s, its w1 %.2f mV; IIR %.2f mV, %.1f ps"
                     % (r["name"], r["slice"], r["w1"] * 1e3, r["a_iir"] * 1e3, r["tau"] * 1e12))
        lines.append("  eye at %g: %.2f mV / %.3f UI at the lane's instant (three eyes %s mV), "
                     "%.2f mV at its best phase" % (rate, r["h_lane"] * 1e3, r["w_lane"],
                                                    np.round(r["heights_lane"] * 1e3, 2),
                                                    r["h_best"] * 1e3))
        lines.append("  residual per cursor k = %s: outer %s mV, inner %s mV"
                     % ([int(x) for x in r["k"]], np.round(r["r_outer"] * 1e3, 2).tolist(),
                        np.round(r["r_inner"] * 1e3, 2).tolist()))
        lines.append("  sum |r_k|: k >= 4 outer %.2f, inner %.2f mV; all k outer %.2f, inner %.2f mV"
                     % (r["tail_outer"] * 1e3, r["tail_inner"] * 1e3, r["pd_outer"] * 1e3,
                        r["pd_inner"] * 1e3))
        for tag in ("prbs7", "iid"):
            v = r["votes_" + tag]
            lines.append("  votes (%s): FIR %+.3f (slice %s's own %+.3f), IIR amplitude %+.3f, IIR "
                         "tau %+.3f; THER %.2f mV"
                         % (tag, v["fir"], r["slice"], v["fir_by_slice"][r["slice"]], v["m"],
                            v["tau"], v["ther"] * 1e3))
    return "\n".join(lines)


def scan(codes, fe, samp, iir, ls, t_s, noise, jitter, offset, rate=1e-6, taps=(), iir_set=()):
    """The worst eye at `rate` at the lane's instant and the expected PRBS7 votes over code sets
    near `codes` (pilark.benches.fixtures.Codes): each tap code of `taps` (every slice alike) at the IIR
    codes of `codes`, then each (m, r, c) of `iir_set` at the taps of `codes`. Returns rows
    (what, code, eye height, which eye, votes, residual outer / inner at k = 1, 2, 3)."""
    import copy
    rows = []

    def one(what, key, cc):
        p = codepick.realise(cc, fe, samp, iir, tx.PRE_TAP, ls=ls, t_s=t_s)
        e = _eye_pair(p, noise, jitter, offset, rate)
        k, r = residuals(p, slice_=e["slice"])
        pick3 = [int(np.nonzero(k == kk)[0][0]) for kk in (1, 2, 3)]
        rows.append(dict(what=what, code=key, h_lane=e["h_lane"],
                         eye=int(np.argmin(e["heights_lane"])), votes=votes(p, noise),
                         r_outer=r[3, pick3], r_inner=r[2, pick3], w1=p.w1[e["slice"]],
                         a_iir=p.a_iir, tau=p.tau))

    for t in taps:
        cc = copy.deepcopy(codes)
        for s_ in cc.tap:
            cc.tap[s_] = int(t)
        one("tap", int(t), cc)
    for m, r_, c_ in iir_set:
        cc = copy.deepcopy(codes)
        cc.iir_m, cc.iir_r, cc.iir_c = int(m), int(r_), int(c_)
        one("iir", (int(m), int(r_), int(c_)), cc)
    return rows


def describe_scan(rows):
    out = []
    for r in rows:
        v = r["votes"]
        out.append("%s %s: w1 %.2f mV, IIR %.2f mV %.1f ps; eye %.2f mV (eye %d); votes FIR %+.3f "
                   "m %+.3f tau %+.3f; residual k=1..3 outer %s inner %s mV"
                   % (r["what"], r["code"], r["w1"] * 1e3, r["a_iir"] * 1e3, r["tau"] * 1e12,
                      r["h_lane"] * 1e3, r["eye"], v["fir"], v["m"], v["tau"],
                      np.round(r["r_outer"] * 1e3, 2).tolist(), np.round(r["r_inner"] * 1e3, 2).tolist()))
    return "\n".join(out)


def main(argv=None) -> int:
    """python -m pilark.benches.margins RUN_FOLDER: the comparison of the logic's codes with the model's
    pick on a model bench's run folder (the nominal channel, and the 14 dB channel where the run
    trained the logic on it). Prints text; simulates nothing."""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("run", help="the model bench's run folder (spec/model/CORNER of signoff sim)")
    ap.add_argument("--rate", type=float, default=1e-6)
    ap.add_argument("--scan", action="store_true",
                    help="also scan the tap codes and the IIR codes about the logic's codes: "
                         "nominal channel taps 0..12, m 4..60 at every r = 7 pair and the pick's "
                         "r; 14 dB channel taps 3..11, m 4..60 at every r = 7 pair (slow: tens "
                         "of CPU-minutes)")
    args = ap.parse_args(argv)
    run = run_from_folder(args.run)
    jit, off = stated.JITTER_RMS, stateye.OFFSET_TRIMMED
    print("run folder %s; %s" % (run.wd, stateye.Assumptions(run.noise_in, jit, off).describe()))
    t_lane = lane_instant(run.fe, (run.codes.rd, run.codes.cd), tx.PRE_TAP)
    logic = codepick.realise(run.codes, run.fe, run.samp, run.iir, tx.PRE_TAP, ls=run.ls, t_s=t_lane)
    print("nominal channel: the logic's codes %s; the pick %s; the lane's instant %.2f ps"
          % (run.codes.describe(), run.picked.codes.describe(), t_lane * 1e12))
    print(describe_rows(compare(logic, run.picked, run.noise_in, jit, off, args.rate), args.rate))
    if args.scan:
        pc = run.picked.codes
        iir_set = [(m, 7, c) for c in range(8) for m in range(4, 64, 4)]
        iir_set += [(m, pc.iir_r, c) for c in range(8) for m in range(4, 64, 4)]
        print(describe_scan(scan(run.codes, run.fe, run.samp, run.iir, run.ls, t_lane,
                                 run.noise_in, jit, off, args.rate, taps=range(0, 13),
                                 iir_set=iir_set)))
    if run.codes14 is not None:
        t14 = lane_instant(run.fe14, (run.codes14.rd, run.codes14.cd), tx.PRE_TAP)
        logic14 = codepick.realise(run.codes14, run.fe14, run.samp, run.iir, tx.PRE_TAP, ls=run.ls,
                                   t_s=t14)
        print("14 dB channel: the logic's codes %s; the pick %s; the lane's instant %.2f ps; "
              "noise %.3f mV rms" % (run.codes14.describe(), run.picked14.codes.describe(),
                                     t14 * 1e12, run.noise14 * 1e3))
        print(describe_rows(compare(logic14, run.picked14, run.noise14, jit, off, args.rate),
                            args.rate))
        if args.scan:
            iir_set = [(m, 7, c) for c in range(8) for m in range(4, 64, 4)]
            print(describe_scan(scan(run.codes14, run.fe14, run.samp, run.iir, run.ls, t14,
                                     run.noise14, jit, off, args.rate, taps=range(3, 12),
                                     iir_set=iir_set)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
