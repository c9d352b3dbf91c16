"""The `model` and `lane` command benches: block benches, the model, the logic trained on it, and
the transistor lane on the codes the logic settled to.

Run by the sign-off tool once per corner, as `python -m pilark.benches.lane --bench model` or
`--bench lane`. It prints `name = number` lines and exits non-zero when a simulation fails or is
cut short. Benches share no results and write no cache: each runs its own block benches in its
own run folder. It reads as the order of the sign-off; each step lives in its own module:

1. pilark.benches.blocks, pilark.benches.frontend: the channel's insertion loss and the corner's block benches
   (front-end pulse response per CTLE code, sampler threshold and first-tap weight per code, IIR
   tap, clock buffer, the front end at full swing, the noise at the sampler input);
2. pilark.benches.codepick: the model picks the CTLE code (the specification adapts the taps, the
   thresholds and the offsets, not the CTLE), which the bench writes into the logic's register;
3. pilark.model.decide, pilark.logic.training: the model of every sampler's decisions at this corner, with
   the logic (SystemVerilog in Verilator) trained on it from reset: offset trim, thresholds, FIR
   and IIR taps; pilark.model.settle: the time until every code has settled;
   --bench model adds the model's statistical eye (pilark.model.stateye, an estimate with its assumed
   noise, jitter and offset) at the lane's sampling instant (pilark.benches.margins.lane_instant) of the
   nominal channel at the logic's settled codes, and of a 14 dB channel of the same construction
   at the codes the logic settles to on that channel's model (its own front-end .ac runs and its
   own training from reset, in a process beside the nominal training), with the model's own pick
   on it as a second figure, and stops there;
4. pilark.benches.lanerun: the transistor lane deck with the codes the logic settled to, PRBS7 through
   pads and channel, the levels read from the twelve data latches (the leading decisions read before
   the first compared symbol compared too), the DFE-conditioned eyes of the lane and of the model
   at the same codes with each eye centre's phase against its slice's clock, each data sampler's
   decision margin to its own threshold at its clock instant (pilark.benches.thresholds: one DC sweep of
   the sampler at the combined codes, run beside the transient after the side runs), and the
   energy per bit.

`--bench iir_order` runs, of step 1, only what the IIR bench needs (the channel, the front end's
operating point and .ac at the first coarse CTLE code, whose operating point gives the CTLE
output's common mode, as in step 1) and the IIR bench, and prints the measured time constant's
smallest step along the order the logic's time-constant loop steps through
(pilark.benches.blocks.tau_order_steps; the model bench prints the same figures from its own step 1): the
row iir_tau_order and its planted fault, at a few minutes a corner against the model bench's.
`--bench blocks` runs step 1 alone and prints the pick (a study run); `--loss-db L` puts a channel
of the nominal construction with L dB at 8 GHz in place of the specification's (make lane-25db);
the sign-off passes neither.

`--bench wireload` (the design's layout step; nothing analog is drawn on this kit) runs steps 1
to 3 once at nominal wire loads, then the transistor lane twice side by side on the codes the
logic settled to: once as the lane bench does, once with every `{cwire}` doubled (a copy of the
corner's header with the parameter doubled, nothing else changed). The logic is not trained
again on a model with doubled wires: the figure is the eye height that the doubled loads cost
at fixed codes.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilark.model import channel, decide, phase, stated, stateye, tx
from pilark.logic import regmap, training
from pilark.benches import (best_codes, cdr as cdr_bench, dco as dco_bench, deser as deser_bench,
                            frontend, logic as logic_bench, margins)
from pilark.benches.blocks import (channel_loss_db, clkbuf_delay, frontend_ac, iir_bench,
                                   sampler_dc, tau_order_steps)
from pilark.benches.codepick import (BASE_IIR, COARSE_SEARCH, code_eyes, fine_search, pick_codes,
                                     realise, sampling_instants)
from pilark.benches.fixtures import (Codes, command_main, log, logic_codes, print_figures, SAMPLERS,
                                     SLICES, step, UI)
from pilark.benches.lanerun import data_thresholds, transistor_lane
from pilark.benches.margins import STAT_CTLE_SEARCH
from pilark.benches.spice import Corner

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


def block_benches(c: Corner, loss_db=None) -> CornerBlocks:
    """The corner's block benches, each step logged with its wall and CPU seconds: the channel's
    loss; the front end's .ac at codepick.COARSE_SEARCH; the sampler, IIR and clock-buffer benches;
    the large-signal transients at frontend.FIT_CODES; the front end's .ac at the rest of the best
    coarse code's rd row (codepick.fine_search); the model's pick over the codes run; the .noise
    run at its CTLE code."""
    chan = c.workdir / "channel.sp"
    if loss_db is None:
        channel.write_spice(chan)
    else:       # a study run's longer channel of the same construction (--loss-db)
        channel.write_spice(chan, length=channel.length_for_loss(loss_db))
    with step("channel loss .ac"):
        loss = channel_loss_db(c, chan)
    log("channel loss at 8 GHz %.2f dB" % loss)
    with step("front-end .ac at %d coarse CTLE codes" % len(COARSE_SEARCH)):
        fe = frontend_ac(c, chan, COARSE_SEARCH, Codes(**BASE_IIR))
    op = next(iter(fe.values()))[2]
    vcm_in = 0.5 * (op["v(xlane.xsa.sp)"] + op["v(xlane.xsa.sn)"])
    ct_cm = 0.5 * (op["v(xlane.ctp)"] + op["v(xlane.ctn)"])
    log("front end: %d codes, summer output common mode %.3f V, CTLE output %.3f V"
        % (len(fe), vcm_in, ct_cm))
    with step("sampler DC bench"):
        samp = sampler_dc(c, vcm_in)
    log("sampler: w1 per tap code %s mV" % np.round(samp[0][1] * 1e3, 2))
    with step("IIR tap bench"):
        iir = iir_bench(c, ct_cm)
    log("iir: tau %.1f .. %.1f ps" % (iir[0].min() * 1e12, iir[0].max() * 1e12))
    with step("clock buffer delay"):
        d_clk = clkbuf_delay(c)
    log("clock buffer delay %.1f ps" % (d_clk * 1e12))
    # the front end at full swing: the model's large-signal term, fitted per code
    iir_cm = op["v(xlane.iirp)"]
    with step("large-signal transients and their .ac at %d codes" % len(frontend.FIT_CODES)):
        fits = frontend.large_signal_bench(c, chan, frontend.FIT_CODES, iir_cm,
                                           t_s=sampling_instants(fe, tx.PRE_TAP), d_clk=d_clk)
    for (rd, cd), f in sorted(fits.items()):
        log("large signal rd=%d cd=%d: v_sat %.3f V, gain %.4f (edge %.4f), %.1f %% compression at "
            "%.0f mV, fit rms %.2f mV (linear %.2f mV)"
            % (rd, cd, f["v_sat"], f["gain"], f["gain_edge"], f["compression_pct"],
               f["x_outer"] * 1e3, f["rms"] * 1e3, f["rms_linear"] * 1e3))
    ls = lambda rd, cd: frontend.interpolate(fits, rd, cd)
    # the code search's second stage: the rest of the best coarse code's rd row (codepick)
    fine = fine_search(code_eyes(fe, samp, iir, tx.PRE_TAP, ls))
    with step("front-end .ac at %d fine CTLE codes (rd = %d)" % (len(fine), fine[0][0] if fine else -1)):
        if fine:
            fe.update(frontend_ac(c, chan, fine, Codes(**BASE_IIR),
                                  nodeset=c.workdir / "fe_nodeset.inc"))
    picked = pick_codes(fe, samp, iir, tx.PRE_TAP, ls=ls)
    log("model's eye per CTLE code (mV): " + ", ".join(
        "%d/%d %.2f" % (rd, cd, e * 1e3) for (rd, cd), e in code_eyes(fe, samp, iir, tx.PRE_TAP, ls).items()))
    with step(".noise at the pick's CTLE code"):
        noise_in, _out, g_track = frontend.noise_rms(c, chan, picked.codes.rd, picked.codes.cd, iir_cm)
    log("noise at the sampler input %.3f mV rms (track gain %.2f)" % (noise_in * 1e3, g_track))
    log("model's pick: " + picked.codes.describe())
    return CornerBlocks(loss, chan, fe, samp, iir, d_clk, ls, noise_in, picked)


def iir_order(c: Corner) -> list:
    """--bench iir_order: the IIR bench as block_benches runs it (the CTLE output's common mode
    from the front end's operating point at the first coarse code, COARSE_SEARCH[0], on the same
    deck), and the figures of pilark.benches.blocks.tau_order_steps."""
    chan = c.workdir / "channel.sp"
    channel.write_spice(chan)
    with step("front-end .ac at the first coarse CTLE code"):
        fe = frontend_ac(c, chan, COARSE_SEARCH[:1], Codes(**BASE_IIR))
    op = next(iter(fe.values()))[2]
    ct_cm = 0.5 * (op["v(xlane.ctp)"] + op["v(xlane.ctn)"])
    log("front end: CTLE output %.3f V" % ct_cm)
    with step("IIR tap bench"):
        iir = iir_bench(c, ct_cm)
    step_min, falls = tau_order_steps(iir[0])
    log("iir: tau %.1f .. %.1f ps; along the time-constant loop's order: smallest step %.1f %%, "
        "%d steps that do not rise" % (iir[0].min() * 1e12, iir[0].max() * 1e12, step_min, falls))
    return [("ctle_cm_v", ct_cm), ("iir_tau_min_ps", iir[0].min() * 1e12),
            ("iir_tau_max_ps", iir[0].max() * 1e12), ("iir_tau_order_step_min_pct", step_min),
            ("iir_tau_order_falls", falls)]


def block_figures(b: CornerBlocks) -> list:
    """--bench blocks (a study run of the block benches alone, make lane-25db): the channel's
    loss, the noise and large-signal term at the pick, the pick's sampling instant, codes and the
    model's eye at them."""
    p = b.picked
    return [("channel_loss_db", b.loss_db), ("noise_rms_mv", b.noise_in * 1e3),
            ("ls_vsat_mv", p.ls_vsat * 1e3), ("ls_gain", p.ls_gain),
            ("pick_instant_ps", p.t_s * 1e12), ("clkbuf_delay_ps", b.d_clk * 1e12),
            ("pick_ctle_rd", p.codes.rd), ("pick_ctle_cd", p.codes.cd),
            ("pick_tap_a", p.codes.tap["a"]), ("pick_iir_m_code", p.codes.iir_m),
            ("pick_fir_w1_mv", p.w1["a"] * 1e3), ("pick_iir_amplitude_mv", p.a_iir * 1e3),
            ("pick_model_eye_mv", p.model_eye_mv)]


CDR_LOCK_REF_US = 10.0      # the lock phase: the circular mean over the training's last 10 us


@dataclass
class CdrLock:
    """Where the logic's clock recovery held the phase at the end of the training on the model:
    phase_ui, the circular mean of the receiver's phase over the run's last CDR_LOCK_REF_US
    (pilark.benches.logic.lock_phase; UI, late positive, from the pick's instant); locked, cdr_lock_o
    at the end; slips over the whole run; wander_ui, the rms of the phase about phase_ui over the
    same span."""
    phase_ui: float
    locked: int
    slips: int
    wander_ui: float

    def instant(self, t_s: float) -> float:
        """The lane's sampling instant: the pick's t_s moved by the lock phase."""
        return t_s + self.phase_ui * UI


def cdr_lock(r) -> CdrLock:
    """The CdrLock of a training run with the clock recovery (raises without it, or when the
    phases of the last span hold no one phase: a loop that did not lock)."""
    if not r.has_cdr:
        raise ValueError("the training ran without the clock recovery")
    t = r.word_times_us()
    sel = t >= t[-1] - CDR_LOCK_REF_US
    ph = r.word_phase[sel]
    phi = logic_bench.lock_phase(ph)
    wander = float(np.sqrt(np.mean(logic_bench.wrap_ui(ph - phi) ** 2)))
    return CdrLock(phi, int(r.word_lock[-1]), int(r.cdr_col("slips")[-1]), wander)


# The tap rules by number, their names in the figures and the CTRL fields that select them:
# 0 data-instant, 1 edge-based (CTRL.edge_mode), 2 two-level (CTRL.two_level with edge_mode 0).
RULES = {0: "data", 1: "edge", 2: "two"}
RULE_CTRL = {0: {"edge_mode": 0, "two_level": 0}, 1: {"edge_mode": 1, "two_level": 0},
             2: {"edge_mode": 0, "two_level": 1}}


def default_edge_mode() -> int:
    """The tap rules the lane trains with, by CTRL's reset values (pilark.logic.regmap): 1 where
    edge_mode resets to 1, else 2 where two_level does, else 0 (RULES)."""
    ctrl = regmap.register("CTRL")
    if int(ctrl.field("edge_mode").reset):
        return 1
    return 2 if int(ctrl.field("two_level").reset) else 0


def settle_figure(r, run_us: float) -> tuple[float, str]:
    """The settling time a training run shows, and why it is the run's length when it is: the codes'
    settling time (r.settle_us) when they settled within the run and the sequencer ended with
    cal_done 1 and fail_o 0; else run_us (a lower bound: not settled), with the reason. A sequencer
    that gives up holds its codes, so the codes' settling alone would read a failed training as
    settled (docs/failures.md, "Planted faults: the IIR C-DAC fault's settle row met while the
    logic flagged a failure")."""
    if not (math.isfinite(run_us) and run_us > 0):
        raise ValueError("settle_figure: the run's length %r us" % (run_us,))
    cal, fail = r.flags.get("cal_done"), r.flags.get("fail")
    if cal is None or fail is None:
        raise ValueError("settle_figure: the run's flags lack cal_done or fail: %r" % (r.flags,))
    if not math.isfinite(r.settle_us):
        return run_us, "the codes did not settle: %s" % r.settle_note
    if not cal or fail:
        return run_us, "the sequencer ended with cal_done %d, fail %d" % (int(cal), int(fail))
    return float(r.settle_us), ""


def train_model(c: Corner, workdir: Path, picked, samp, iir, noise_in: float, words: int,
                edge_mode=None, what: str = "", tag: str = "lane", build_dir=None):
    """The logic trained from reset on the model of `picked` (its pulse at its instant), at the
    pick's CTLE code, with its clock recovery closed around the model (pilark.model.phase.PhaseLaneModel:
    the transmitter at 0 ppm, the oscillator on the corner's stated table and with the stated
    period jitter, the registers of pilark.benches.cdr.lane_cdr: its LANE_START) and CTRL.edge_mode
    written as given (0:
    the data-instant tap rules, 1: the edge rules, 2: the two-level rules, each written as both
    CTRL fields of RULE_CTRL; None: not written, the reset's rules, which the lane trains with:
    default_edge_mode). Returns the run, its settling
    time, whether it trained (cal_done, no failure, settled, the clock recovery locked at the end)
    and its CdrLock. build_dir: a Verilator build of pilark_logic to reuse (training.build), else
    one is made in workdir."""
    if edge_mode is not None and edge_mode not in RULES:
        raise ValueError("edge_mode %r is none of the rules %s" % (edge_mode, sorted(RULES)))
    rd, cd = picked.codes.rd, picked.codes.cd
    params = phase.PhaseParams.from_picked(picked, samp, iir, noise_rms=noise_in,
                                           jitter_rms=stated.JITTER_RMS)
    table, ovr = cdr_bench.lane_cdr(c.name)
    jit = stated.dco_period_jitter(c.name)
    setup = training.CdrSetup(table, ppm=0.0, phase0_ui=0.0, dco_jitter_s=jit)
    if edge_mode is not None:
        ovr["CTRL"] = dict(RULE_CTRL[int(edge_mode)])
    mode = default_edge_mode() if edge_mode is None else int(edge_mode)
    log("training the logic on the model%s: ctle rd=%d cd=%d, %d words, noise %.2f mV rms, "
        "jitter %.2f ps rms, edge_mode %d; the clock recovery closed (0 ppm, oscillator jitter "
        "%.0f fs rms, %s)" % (what, rd, cd, words, noise_in * 1e3, stated.JITTER_RMS * 1e12,
                              mode, jit * 1e15, ovr), tag)
    with step("training%s (Verilator build and %d words)" % (what, words), tag):
        r = training.train(params, ctle=(rd, cd), workdir=workdir, words=words,
                           seed=TRAIN_SEED, jobs=JOBS, overrides=ovr, cdr=setup,
                           build_dir=build_dir)
    r.save(workdir / "train_result.npz")
    lock = cdr_lock(r)
    run_us = words * 1e-3
    settle, why = settle_figure(r, run_us)
    if why:
        log("the logic did not settle within the run (%s): settle_us printed as the run's %.0f us, "
            "a lower bound" % (why, run_us), tag)
    ok = (bool(r.flags.get("cal_done")) and not r.flags.get("fail") and math.isfinite(r.settle_us)
          and bool(lock.locked))
    log("logic%s: settle %.1f us, cal_done %s, fail %s, final %s"
        % (what, settle, r.flags.get("cal_done"), r.flags.get("fail"), r.final), tag)
    log("clock recovery%s: locked %d at the end, phase %+.4f UI from the pick's instant (the last "
        "%.0f us), wander %.4f UI rms, %d slips in the run"
        % (what, lock.locked, lock.phase_ui, CDR_LOCK_REF_US, lock.wander_ui, lock.slips), tag)
    return r, settle, ok, lock


def train_logic(c: Corner, b: CornerBlocks, edge_mode=None, build_dir=None):
    """train_model on the nominal channel's pick: with the reset's tap rules in c.workdir / train
    (edge_mode None), or with the rules given written, in train_data or train_edge."""
    wd = c.workdir / ("train" if edge_mode is None else "train_" + RULES[edge_mode])
    what = "" if edge_mode is None else " (%s rules)" % RULES[edge_mode]
    return train_model(c, wd, b.picked, b.samp, b.iir, b.noise_in, TRAIN_WORDS, edge_mode,
                       what, build_dir=build_dir)


def code_figures(prefix: str, codes: Codes):
    out = [(prefix + "ctle_rd", codes.rd), (prefix + "ctle_cd", codes.cd),
           (prefix + "iir_m_code", codes.iir_m), (prefix + "iir_r_code", codes.iir_r),
           (prefix + "iir_c_code", codes.iir_c)]
    for s in SLICES:
        out.append((prefix + "tap_%s" % s, codes.tap[s]))
        for w in SAMPLERS:
            out.append((prefix + "th_%s%s" % (s, w), codes.th[(s, w)]))
    return out


WIRE_PARAM = re.compile(r"^\.param[ \t]+cwire[ \t]*=[ \t]*(\S+)[ \t]*$", re.I | re.M)


def scaled_wire_header(text: str, factor: float) -> str:
    """The corner's header with its one `.param cwire=` line scaled by `factor`, nothing else
    changed. Raises ValueError unless there is exactly one such line with a number."""
    found = WIRE_PARAM.findall(text)
    if len(found) != 1:
        raise ValueError("the corner's header has %d .param cwire lines, not one" % len(found))
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError("the corner's cwire is not a number: %r" % found[0]) from None
    if not value > 0:
        raise ValueError("the corner's cwire is not positive: %r" % found[0])
    return WIRE_PARAM.sub(".param cwire=%.6g" % (value * factor), text)


def eye_height_loss_pct(nominal_mv: float, loaded_mv: float) -> float:
    """Loss of eye height as a share of the nominal height (positive when the height falls)."""
    if not (math.isfinite(nominal_mv) and math.isfinite(loaded_mv)) or nominal_mv <= 0:
        raise ValueError("eye heights %r, %r: the nominal eye must be open" % (nominal_mv, loaded_mv))
    return (nominal_mv - loaded_mv) / nominal_mv * 100.0


DESERS = 20                 # deser4 blocks of the lane, one per latch
DESER_RATE = 4e9            # decisions per second into each deser4 (one per quarter-rate period)
WORDCLKS = 1                # the word-clock divider that the twenty deser4 share (circuits/wordclk.sp)
WORD_RATE = 1e9             # its periods per second: one a word of the logic (clk_1g_i)
LANE_RATE = 2 * 16e9        # lane bits per second (2 bits a symbol at 16 GBd)
DCOS = 1                    # the lane's own oscillator (circuits/dco.sp), one a lane


def energy_per_lane_bit(lane_pj: float, deser_pj_per_input_bit: float,
                        divider_pj_per_word: float, dco_w: float) -> float:
    """The energy row: the lane's supply energy per lane bit plus the twenty deser4, each taking
    DESER_RATE decisions a second at its bench's energy per decision, plus the one shared divider,
    WORD_RATE periods a second at its bench's energy per period, plus the oscillator's supply power
    dco_w (W), all shared over LANE_RATE."""
    for v in (lane_pj, deser_pj_per_input_bit, divider_pj_per_word, dco_w):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError("energy %r is not a positive number" % (v,))
    return lane_pj + (DESERS * DESER_RATE * deser_pj_per_input_bit
                      + WORDCLKS * WORD_RATE * divider_pj_per_word) / LANE_RATE \
        + DCOS * dco_w / LANE_RATE * 1e12


def energy_figures(lane_pj: float, des, dco, vdd: float) -> list:
    """The energy row and its parts; `des` is the deser bench's run beside the lane
    (deser_bench.deser_run: energy per deser4 decision and per divider period), `dco` the
    oscillator's power run beside it (dco_bench.power_run: the current idd that its regulator and
    ring draw from the lane's rail `vdd` at the corner's code nearest 4 GHz, and its frequency f). The deser run's bit and word checks are printed beside them (the `deser` bench
    judges them; this bench only sums the energy). energy_deser4_pj_per_bit is the deserialisers'
    whole share: twenty deser4 and the divider; energy_wordclk_pj_per_bit the divider's part of
    it; energy_dco_pj_per_bit the oscillator's."""
    if des.bit_errors != 0 or des.words_misaligned != 0:
        log("deser bench beside the lane: %d bit errors of %d, %d misaligned words of %d"
            % (des.bit_errors, des.bits_checked, des.words_misaligned, des.words_checked))
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError("supply %r V is not a positive number" % (vdd,))
    dco_w = dco.idd * vdd
    total = energy_per_lane_bit(lane_pj, des.energy_pj_per_bit, des.divider_pj_per_word, dco_w)
    divider = WORDCLKS * WORD_RATE * des.divider_pj_per_word / LANE_RATE
    deser = (DESERS * DESER_RATE * des.energy_pj_per_bit) / LANE_RATE + divider
    e_dco = DCOS * dco_w / LANE_RATE * 1e12
    log("energy: lane %.4f pJ/bit + 20 deser4 at %.2f fJ each per decision + the divider at %.2f fJ "
        "per word + the oscillator's %.1f uW (%.4f GHz, code %d/%d) = %.4f pJ per lane bit"
        % (lane_pj, des.energy_pj_per_bit * 1e3, des.divider_pj_per_word * 1e3, dco_w * 1e6,
           dco.f / 1e9, dco.coarse, dco.fine, total))
    return [("deser_energy_fj_per_bit", des.energy_pj_per_bit * 1e3),
            ("wordclk_energy_fj_per_word", des.divider_pj_per_word * 1e3),
            ("energy_wordclk_pj_per_bit", divider),
            ("energy_deser4_pj_per_bit", deser),
            ("dco_power_uw", dco_w * 1e6), ("dco_f_ghz", dco.f / 1e9),
            ("dco_coarse", dco.coarse), ("dco_fine", dco.fine),
            ("energy_dco_pj_per_bit", e_dco),
            ("deser_bit_errors", des.bit_errors), ("deser_bits_checked", des.bits_checked),
            ("deser_words_misaligned", des.words_misaligned),
            ("deser_words_checked", des.words_checked),
            ("energy_pj_per_bit", total)]


def wireload(c: Corner, b: CornerBlocks, codes: Codes, t_s: float):
    """The lane at nominal and at doubled wire loads, side by side, on the same codes, sampled at
    the instant t_s (the clock recovery's lock on the model)."""
    runs = {}
    for tag, factor in (("nominal", 1.0), ("wire2x", 2.0)):
        wd = c.workdir / tag
        wd.mkdir(parents=True, exist_ok=True)
        hdr = wd / "header.spice"
        hdr.write_text(scaled_wire_header(c.header.read_text(), factor))
        runs[tag] = dataclasses.replace(c, header=hdr, workdir=wd)
    with step("two lane transients side by side (nominal, wire loads doubled)"), \
            ThreadPoolExecutor(max_workers=2) as pool:
        futs = {tag: pool.submit(transistor_lane, cc, b, codes, t_s) for tag, cc in runs.items()}
        res = {tag: dict(f.result()) for tag, f in futs.items()}
    nom, dbl = res["nominal"]["eye_height_mv"], res["wire2x"]["eye_height_mv"]
    log("wire loads doubled: eye height %.2f mV against %.2f mV nominal" % (dbl, nom))
    figures = [("eye_height_loss_pct", eye_height_loss_pct(nom, dbl))]
    for tag in ("nominal", "wire2x"):
        for k in ("eye_height_mv", "eye_width_ui", "symbol_errors", "symbols_checked",
                  "lane_energy_pj_per_bit"):
            figures.append(("%s_%s" % (tag, k), res[tag][k]))
    return figures


# The model bench's statistical eyes (pilark.model.stateye): error rates and the 14 dB channel
STAT_RATES = (1e-6, 1e-12)
STAT_LOSS_DB = 14.0


# The logic's run on the 14 dB channel's model (in its own process beside the nominal training):
# 100 000 words (100 us) from reset, a third of the nominal run's. The figure stands on it because
# the codes settle long before its end and pilark.model.settle asks them to hold over the last tenth of
# the run (10 us): the logic bench's 14 dB case (pilark.model.stated) settled in 8.9 us, and the
# sequencer's time-outs add up to 59.8 us (docs/logic.md, "The sequencer"), so every phase of the
# first pass has ended, done or timed out, 40 us before the run does. The bench prints its
# settling time (eye14_settle_us) and flags with the figure.
TRAIN14_WORDS = 100_000


@dataclass
class Channel14:
    """The 14 dB channel's benches and the logic's training on its model."""
    loss_db: float
    fe: dict
    picked: object          # the model's pick on this channel (its t_s: the lane's instant)
    noise_in: float
    train: object           # pilark.logic.training.TrainResult of the logic's run from reset
    settle_us: float        # the run's settling time (NaN: not settled within the run)
    ok: bool                # cal_done, no failure flag, settled, the clock recovery locked
    lock: object = None     # its CdrLock (the lock phase on this channel's model)
    other: object = None    # the same training with each of the other tap rules than the
                            # reset's: {rule's name: (run, settle, ok, CdrLock)}
    wall_s: float = float("nan")   # the whole step (benches and training), measured by main
    cpu_s: float = float("nan")


def channel_14db(c: Corner, b: CornerBlocks) -> Channel14:
    """The 14 dB channel, in its own folder ch14: the channel of the nominal one's construction at
    length_for_loss(14), its loss, the front-end .ac at STAT_CTLE_SEARCH, pick_codes with the
    nominal channel's sampler, IIR and large-signal benches, the .noise run at the pick's CTLE
    code; then the logic trained from reset (Verilator, pilark.logic.training, TRAIN14_WORDS words) on
    the model of this channel at the corner (train_model: the pick's pulse, sampled at the lane's
    instant for that CTLE code, margins.lane_instant, with the clock recovery closed), the CTLE
    code of the pick written into its register as the nominal bench does, once with each tap
    rule set (RULES; the reset's first, then the others in turn)."""
    c14 = dataclasses.replace(c, workdir=c.workdir / "ch14")
    c14.workdir.mkdir(parents=True, exist_ok=True)
    chan = c14.workdir / "channel_14db.sp"
    channel.write_spice(chan, length=channel.length_for_loss(STAT_LOSS_DB))
    with step("14 dB channel: loss, front-end .ac at %d CTLE codes, .noise" % len(STAT_CTLE_SEARCH),
              "lane14"):
        loss = channel_loss_db(c14, chan)
        fe = frontend_ac(c14, chan, STAT_CTLE_SEARCH, Codes(**BASE_IIR))
        picked = pick_codes(fe, b.samp, b.iir, tx.PRE_TAP, ls=b.ls)
        rd, cd = picked.codes.rd, picked.codes.cd
        op = fe[(rd, cd)][2]
        noise_in, _out, _g = frontend.noise_rms(c14, chan, rd, cd, op["v(xlane.iirp)"])
    t_lane = margins.lane_instant(fe, (rd, cd), tx.PRE_TAP)
    if not math.isclose(t_lane, picked.t_s, rel_tol=0.0, abs_tol=1e-15):
        raise ValueError("14 dB channel: the pick's instant %.3f ps is not the lane's %.3f ps"
                         % (picked.t_s * 1e12, t_lane * 1e12))
    log("14 dB channel: loss at 8 GHz %.2f dB; the model's pick %s; noise at the sampler input "
        "%.3f mV rms; the lane's instant %.2f ps" % (loss, picked.codes.describe(), noise_in * 1e3,
                                                     t_lane * 1e12), "lane14")
    with step("14 dB channel: the logic's Verilator build", "lane14"):
        bdir = training.build(c14.workdir / "sim_build", jobs=JOBS)
    r, _settle, ok, lock = train_model(c14, c14.workdir / "train", picked, b.samp, b.iir, noise_in,
                                       TRAIN14_WORDS, None, " (14 dB)", "lane14", bdir)
    alt = {RULES[m]: train_model(c14, c14.workdir / ("train_" + RULES[m]), picked, b.samp, b.iir,
                                 noise_in, TRAIN14_WORDS, m, " (14 dB, %s rules)" % RULES[m],
                                 "lane14", bdir)
           for m in RULES if m != default_edge_mode()}
    return Channel14(loss, fe, picked, noise_in, r, r.settle_us, ok, lock, alt)


def _eye_log(what, eyes, rate, phase):
    s, e = (stateye.worst_slice(eyes, rate) if phase is None
            else stateye.worst_slice_at(eyes, rate, phase))
    if phase is None:
        (h, jh), (w, jw), hh = e.height(rate), e.width(rate), e.eye_heights(rate)
    else:
        (h, jh), (w, jw), hh = e.height_at(rate, phase), e.width_at(rate, phase), e.heights_at(rate, phase)
    log("  %s at %g: height %.2f mV (slice %s, eye %d), width %.3f UI (eye %d); heights of the "
        "three eyes %s mV" % (what, rate, h * 1e3, s, jh, w, jw, np.round(hh * 1e3, 2)))
    return s, e


def _picked_record(prefix, p):
    out = {prefix + "t": p.t, prefix + "p": p.p, prefix + "t_s": p.t_s,
           prefix + "w1": np.array([p.w1[s] for s in SLICES]), prefix + "a_iir": p.a_iir,
           prefix + "tau": p.tau, prefix + "ls_vsat": p.ls_vsat, prefix + "ls_gain": p.ls_gain}
    cd = p.codes
    out[prefix + "codes"] = np.array([cd.rd, cd.cd, cd.iir_m, cd.iir_r, cd.iir_c]
                                     + [cd.tap[s] for s in SLICES])
    return out


STAT_LANE_PHASE = 0.0     # the eyes' phase offset from the lane's instant: at the lane's instant


def stat_eye_figures(c: Corner, b: CornerBlocks, codes: Codes, ch14: Channel14,
                     lock: CdrLock) -> list:
    """The model's statistical eyes (estimates), each at the codes the logic trained to and at
    the lane's sampling instant: margins.lane_instant (the pick's) moved by the clock recovery's
    lock phase on the channel's model (lock; ch14.lock):
    - the nominal channel at 1e-6 and 1e-12 (eye_1e6_*, eye_1e12_*), saved with its bathtub and
      contour in stateye_nominal.npz; the same eyes at their best phase beside them
      (eye_1e6_best_*);
    - the 14 dB channel at 1e-6 (eye14_*, the stretch rows), the codes of the logic's own run on
      that channel's model; the model's pick on it at its best phase (eye14_pick_*, the figure
      the stretch rows first took) and at the lane's instant (eye14_pick_lane_*).
    The eyes' Pickeds go into margins_eyes.npz (a record for inspection; nothing reads it)."""
    t0 = time.time()
    jit = stated.JITTER_RMS
    off = stateye.OFFSET_TRIMMED
    ph = STAT_LANE_PHASE
    t_lane = lock.instant(margins.lane_instant(b.fe, (codes.rd, codes.cd), tx.PRE_TAP))
    at = realise(codes, b.fe, b.samp, b.iir, tx.PRE_TAP, ls=b.ls, t_s=t_lane)
    nom = stateye.slice_eyes(at, noise_rms=b.noise_in, jitter_rms=jit, offset=off, rates=STAT_RATES)
    log("statistical eye, nominal channel (%.2f dB), the logic's codes at the lane's instant "
        "(%.2f ps): %s" % (b.loss_db, t_lane * 1e12,
                           stateye.Assumptions(b.noise_in, jit, off).describe()))
    figs = []
    for rate, tag in zip(STAT_RATES, ("eye_1e6", "eye_1e12")):
        figs += stateye.figures(nom, rate, tag, phase=ph)
        _eye_log("estimate, lane's instant,", nom, rate, ph)
        figs += stateye.figures(nom, rate, tag + "_best")
        _eye_log("estimate, best phase,", nom, rate, None)
    lb = stateye.link_budget(at)
    log("link budget at the logic's codes (model, phase 0): main cursor %.2f mV, level spacing "
        "%.2f mV, residual ISI after the DFE %.2f mV (sum of magnitudes)"
        % (lb["main_cursor"] * 1e3, lb["level_spacing"] * 1e3, lb["residual_isi"] * 1e3))
    figs += [("main_cursor_mv", lb["main_cursor"] * 1e3), ("level_spacing_mv", lb["level_spacing"] * 1e3),
             ("residual_isi_mv", lb["residual_isi"] * 1e3), ("stateye_jitter_ps", jit * 1e12),
             ("stateye_offset_mv", off * 1e3)]
    s, e = stateye.worst_slice_at(nom, STAT_RATES[0], ph)
    stateye.save(c.workdir / "stateye_nominal.npz", e, corner=c.name, slice=s, loss_db=b.loss_db,
                 what="model estimate: nominal channel, the logic's settled codes, phase from the "
                      "lane's instant")
    # the 14 dB channel: the logic's codes from its own run, then the pick
    p14 = ch14.picked
    r14 = ch14.train
    codes14 = logic_codes(r14.final, p14.codes.rd, p14.codes.cd)
    t14 = ch14.lock.instant(p14.t_s)
    at14 = realise(codes14, ch14.fe, b.samp, b.iir, tx.PRE_TAP, ls=b.ls, t_s=t14)
    log("statistical eye, 14 dB channel (%.2f dB), the codes the logic trained to on it %s, at "
        "the clock recovery's instant on it (%.2f ps): %s"
        % (ch14.loss_db, codes14.describe(), t14 * 1e12,
           stateye.Assumptions(ch14.noise_in, jit, off).describe()))
    e14 = stateye.slice_eyes(at14, noise_rms=ch14.noise_in, jitter_rms=jit, offset=off,
                             rates=STAT_RATES[:1])
    f14 = stateye.figures(e14, STAT_RATES[0], "eye14", phase=ph)
    s, e = _eye_log("estimate, the logic's codes, lane's instant,", e14, STAT_RATES[0], ph)
    stateye.save(c.workdir / "stateye_14db.npz", e, corner=c.name, slice=s, loss_db=ch14.loss_db,
                 what="model estimate: 14 dB channel, the codes the logic trained to on it, phase "
                      "from the lane's instant")
    ep = stateye.slice_eyes(p14, noise_rms=ch14.noise_in, jitter_rms=jit, offset=off,
                            rates=STAT_RATES[:1])
    f14 += stateye.figures(ep, STAT_RATES[0], "eye14_pick")
    _eye_log("estimate, the model's pick %s, best phase," % p14.codes.describe(), ep,
             STAT_RATES[0], None)
    f14 += stateye.figures(ep, STAT_RATES[0], "eye14_pick_lane", phase=ph)
    _eye_log("estimate, the model's pick, lane's instant,", ep, STAT_RATES[0], ph)
    run14_us = r14.words * 1e-3
    settle14 = ch14.settle_us if math.isfinite(ch14.settle_us) else run14_us
    if not math.isfinite(ch14.settle_us):
        log("14 dB channel: the codes did not settle within the run (%s): eye14_settle_us printed "
            "as the run's %.0f us, a lower bound" % (r14.settle_note, run14_us))
    f14 += [("eye14_settle_us", settle14), ("eye14_train_us", run14_us),
            ("eye14_cal_done", int(bool(r14.flags.get("cal_done")))),
            ("eye14_logic_fail", int(bool(r14.flags.get("fail")))),
            ("eye14_codes_ok", 1 if ch14.ok else 0),
            ("eye14_ctle_rd", codes14.rd), ("eye14_ctle_cd", codes14.cd),
            ("eye14_iir_m_code", codes14.iir_m), ("eye14_iir_r_code", codes14.iir_r),
            ("eye14_iir_c_code", codes14.iir_c)]
    f14 += [("eye14_tap_%s" % s, codes14.tap[s]) for s in SLICES]
    f14 += [("eye14_step_wall_s", ch14.wall_s), ("eye14_step_cpu_s", ch14.cpu_s)]
    np.savez_compressed(c.workdir / "margins_eyes.npz", corner=c.name, noise_in=b.noise_in,
                        noise14=ch14.noise_in, jitter=jit, offset=off,
                        **_picked_record("pick_", b.picked), **_picked_record("logic_", at),
                        **_picked_record("pick14_", p14), **_picked_record("logic14_", at14))
    log("statistical eyes: the 14 dB step (benches and training, its own process) %.0f s wall, "
        "%.0f s CPU beside the nominal training; %.1f s of eye estimates"
        % (ch14.wall_s, ch14.cpu_s, time.time() - t0))
    return f14 + figs + [("channel14_loss_db", ch14.loss_db), ("noise14_rms_mv", ch14.noise_in * 1e3)]


RULE_CMP_RATE = 1e-12       # the rules' comparison: the statistical eye at 1e-12 ...
RULE_CMP_OFFSETS = (0.0, stateye.OFFSET_TRIMMED)    # ... with no offset and the specification's 8 mV


def rule_eye_mv(fe, samp, iir, ls, codes: Codes, t_s: float, noise_in: float, offset: float,
                rate: float = RULE_CMP_RATE) -> float:
    """The model's eye height at `rate` (RULE_CMP_RATE unless given) at `codes` sampled at t_s:
    the worst slice's height at that instant (mV; negative when closed), the stated random
    jitter."""
    at = realise(codes, fe, samp, iir, tx.PRE_TAP, ls=ls, t_s=t_s)
    eyes = stateye.slice_eyes(at, noise_rms=noise_in, jitter_rms=stated.JITTER_RMS, offset=offset,
                              rates=(rate,))
    _s, e = stateye.worst_slice_at(eyes, rate, 0.0)
    return float(e.height_at(rate, 0.0)[0] * 1e3)


def rule_figures(tag: str, fe, samp, iir, ls, picked, noise_in: float, runs: dict,
                 rules=("data", "edge", "two")) -> list:
    """The tap rules side by side on one channel (the model bench's comparison): for each of
    `rules` in runs {"data": (run, settle, ok, CdrLock), "edge": ..., "two": ...}, trained from
    reset with the clock recovery closed, whether it trained, its lock phase, its codes, and the
    model's eye at 1e-12 at its codes and its lock instant with no offset and with 8 mV
    (rule_eye_mv), and, where the two-level rules are among them, each at 1e-6 with 8 mV
    (rules_TAG_RULE_eye_1e6_off8_mv). Printed as rules_TAG_RULE_*;
    rules_TAG_edge_minus_data_mv the edge rules' eye less the data-instant rules' (8 mV case), at
    least 0 where the edge rules are at least as good; rules_TAG_two_minus_data_mv and
    rules_TAG_two_minus_data_1e6_mv the same for the two-level rules, at 1e-12 and 1e-6. A rule
    missing from runs raises KeyError."""
    out, eye8, eye6 = [], {}, {}
    for rule in rules:
        r, settle, ok, lock = runs[rule]
        k = k_of(tag, rule)
        codes = logic_codes(r.final, picked.codes.rd, picked.codes.cd)
        t_s = lock.instant(picked.t_s)
        h0, h8 = (rule_eye_mv(fe, samp, iir, ls, codes, t_s, noise_in, off) for off in RULE_CMP_OFFSETS)
        eye8[rule] = h8
        if "two" in rules:
            eye6[rule] = rule_eye_mv(fe, samp, iir, ls, codes, t_s, noise_in, RULE_CMP_OFFSETS[1],
                                     rate=1e-6)
            out.append((k + "eye_1e6_off8_mv", eye6[rule]))
        out += [(k + "trained", int(bool(ok))), (k + "settle_us", settle),
                (k + "cdr_phase_ui", lock.phase_ui), (k + "eye_1e12_mv", h0),
                (k + "eye_1e12_off8_mv", h8), (k + "tap_a", codes.tap["a"]),
                (k + "iir_m", codes.iir_m), (k + "iir_r", codes.iir_r), (k + "iir_c", codes.iir_c)]
        log("tap rules, %s, %s: trained %d, settle %.1f us, lock %+.4f UI, %s; eye at 1e-12 "
            "%.2f mV (no offset), %.2f mV (8 mV)" % (tag, rule, int(bool(ok)), settle, lock.phase_ui,
                                                    codes.describe(), h0, h8))
    out.append(("rules_%s_edge_minus_data_mv" % tag, eye8["edge"] - eye8["data"]))
    if "two" in rules:
        out.append(("rules_%s_two_minus_data_mv" % tag, eye8["two"] - eye8["data"]))
        out.append(("rules_%s_two_minus_data_1e6_mv" % tag, eye6["two"] - eye6["data"]))
    return out


def k_of(tag: str, rule: str) -> str:
    """The figures' prefix of one rule set on one channel: rules_TAG_RULE_."""
    return "rules_%s_%s_" % (tag, rule)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Pilark model, lane and wireload benches (run by signoff)")
    ap.add_argument("--bench", choices=("model", "lane", "wireload", "blocks", "iir_order"),
                    required=True)
    ap.add_argument("--loss-db", type=float, default=None,
                    help="a study run: a channel of the nominal construction with this loss at "
                         "8 GHz in place of the specification's (make lane-25db); the sign-off "
                         "never passes it")
    args = ap.parse_args(argv)
    t_start = time.time()
    c = Corner.from_env()
    if args.bench == "iir_order":
        print_figures(iir_order(c))
        return 0
    with step("block benches"):
        b = block_benches(c, args.loss_db)
    if args.bench == "blocks":
        print_figures(block_figures(b))
        return 0
    if args.bench == "model":
        # the 14 dB channel's benches and the logic's training on its model run beside the
        # nominal training, in a forked process of their own (margins.fork_call), so that their
        # wall and CPU time are measured apart
        job14 = margins.fork_call(channel_14db, c, b)
        with step("the logic's Verilator build"):
            bdir = training.build(c.workdir / "sim_build", jobs=JOBS)
        others = [m for m in RULES if m != default_edge_mode()]
        with ThreadPoolExecutor(max_workers=1) as pool:     # the other rules' trainings beside,
            # one after the other
            f_other = {RULES[m]: pool.submit(train_logic, c, b, m, bdir) for m in others}
            r, settle, ok, lock = train_logic(c, b, None, bdir)
            other_run = {k: f.result() for k, f in f_other.items()}
        ch14, wall14, cpu14 = job14.result()
        ch14 = dataclasses.replace(ch14, wall_s=wall14, cpu_s=cpu14)
        log("14 dB step (its own process): %.0f s wall, %.0f s CPU" % (wall14, cpu14))
    else:
        r, settle, ok, lock = train_logic(c, b)
    codes = logic_codes(r.final, b.picked.codes.rd, b.picked.codes.cd)
    t_s = lock.instant(b.picked.t_s)
    figures = [("channel_loss_db", b.loss_db), ("noise_rms_mv", b.noise_in * 1e3),
               ("ls_vsat_mv", b.picked.ls_vsat * 1e3), ("ls_gain", b.picked.ls_gain),
               ("settle_us", settle), ("cal_done", int(bool(r.flags.get("cal_done")))),
               ("logic_fail", int(bool(r.flags.get("fail")))),
               ("cdr_locked", lock.locked), ("cdr_phase_ui", lock.phase_ui),
               ("cdr_wander_ui", lock.wander_ui), ("cdr_slips", lock.slips),
               ("pick_instant_ps", b.picked.t_s * 1e12), ("lane_instant_ps", t_s * 1e12)]
    figures += code_figures("", codes)
    if args.bench == "model":
        step_min, falls = tau_order_steps(b.iir[0])
        log("iir: the measured tau along the time-constant loop's order: smallest step %.1f %%, "
            "%d steps that do not rise" % (step_min, falls))
        figures += [("iir_tau_order_step_min_pct", step_min), ("iir_tau_order_falls", falls)]
        figures += stat_eye_figures(c, b, codes, ch14, lock)
        # the best codes on the model at the same instants (pilark.benches.best_codes)
        codes14 = logic_codes(ch14.train.final, ch14.picked.codes.rd, ch14.picked.codes.cd)
        with step("best codes: the search on both channels, side by side"):
            figures += best_codes.bench_figures(
                c.name, [("nominal", b.fe, b.noise_in, codes, lock.phase_ui),
                         ("14db", ch14.fe, ch14.noise_in, codes14, ch14.lock.phase_ui)],
                b.samp, b.iir, b.ls)
        dflt = RULES[default_edge_mode()]
        figures += rule_figures("nominal", b.fe, b.samp, b.iir, b.ls, b.picked, b.noise_in,
                                dict(other_run, **{dflt: (r, settle, ok, lock)}))
        figures += rule_figures("14db", ch14.fe, b.samp, b.iir, b.ls, ch14.picked, ch14.noise_in,
                                dict(ch14.other, **{dflt: (ch14.train, ch14.settle_us, ch14.ok,
                                                           ch14.lock)}))
        figures.append(("rules_default_edge_mode", default_edge_mode()))
    if args.bench == "wireload":
        figures = wireload(c, b, codes, t_s) + [("codes_from_logic", 1 if ok else 0)]
    elif args.bench == "lane":
        # the deser bench (the twenty deser4 are outside the lane run: it carries their first
        # stages on their own supply) runs beside the lane transient, in its own folder
        # and the oscillator's power run (the dco bench's decks: the regulator and the ring from the
        # lane's rail at the corner's coarse code nearest 4 GHz, fine 128) after the deser bench,
        # on the same thread
        def side_runs():
            des = deser_bench.deser_run(c, c.workdir / "deser")
            return des, dco_bench.power_run(dataclasses.replace(c, workdir=c.workdir / "dco"))

        with step("lane transient, with the deser bench and the oscillator's power run beside it"), \
                ThreadPoolExecutor(max_workers=2) as pool:
            f_side = pool.submit(side_runs)
            # the data samplers' threshold sweep, queued behind the side runs on their thread
            # (so that no more than two simulations run at once); the lane reads it after its
            # transient
            vth = {}
            f_lane = pool.submit(transistor_lane, c, b, codes, t_s, lambda: vth["f"].result())
            vth["f"] = pool.submit(data_thresholds, c, b, codes)
            (des, dco), lane_figs = f_side.result(), f_lane.result()
        figures += lane_figs
        figures += energy_figures(dict(lane_figs)["lane_energy_pj_per_bit"], des, dco, c.vdd)
        figures.append(("codes_from_logic", 1 if ok else 0))
        if not ok:
            log("the logic did not settle cleanly on the model: the lane ran on its last codes, "
                "and codes_from_logic = 0")
    log("%.0f s in all" % (time.time() - t_start))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    command_main(main, "lane")
