"""The no-corner parameter set of the lane model (pilark.model.decide) for the logic's bench.

No ngspice runs here: the channel is the model's own (pilark.model.channel, the scikit-rf RLGC line,
its length set for the loss asked at 8 GHz, with the 150 fF pads), and each block is a stated
figure of the schematic at tt, from the header comments of its netlist or from the lane bench's
printout of the last whole sign-off, as cited beside each constant. The set is meant for the
logic's loops (offset trim, tap and threshold adaptation, saturation and time-out cases), not for
a figure of the lane: those come from pilark.model.decide.ModelParams.from_blocks at a corner.

The front end, pad to summer output (differential):
    H(f) = TX_AMPLITUDE * H_ch(f) * H_ctle(f; rd, cd) * H_sum(f)
- H_ch: pilark.model.channel.end_to_end_transfer (50 ohm source, 100 ohm termination = 50 ohm a side,
  150 fF pads at both ends) of a line of length channel.length_for_loss(loss_db);
- H_ctle: a source-degenerated pair (circuits/ctle.sp header), as a pole-zero transfer:
      H_ctle = A_HF * (1 + s R C) / (1 + s R C + gm R / 2) / (1 + s / w_out)
  gm = 18.4 mS and A_HF = gm RL = 1.2 (header); the degeneration conductance 1/R rises linearly
  with rd (the R DAC is binary in conductance) from the header's dc gains -8.6 dB (rd = 0) to
  -2.5 dB (rd = 7); C = 36 fF per cd code (the C DAC, between the sources); the output pole w_out
  from "with cd = 0 the gain is 1 dB below dc at 33 GHz" (65 GHz). This gives 7.3 dB of peaking at
  8 GHz for rd = 0, cd = 7, where the header states 6.8 dB: the stated CTLE peaks a little more.
- H_sum: the summer, gain 1.00 and a 64.5 GHz pole (circuits/summer.sp header, tt).
- Large-signal term (pilark.model.pulse.large_signal, g V tanh(x / V) at the summer output): V per rd
  and g from the front end's large-signal bench (pilark.benches.frontend, slice a's samplers clocked) at
  tt on the nominal channel, in the lane bench's run of 2026-12-19 on the schematics as committed
  then: V = 0.312 V (rd = 0), 0.286 V (rd = 3), 0.272 V (rd = 7), 1/V interpolated linearly in rd
  (VSAT_TT); g = 1.064 at the data instants and 1.041 at the edge instants (rd = 7; 1.062 to
  1.066 over rd). At the nominal channel's full-swing outer level this compresses 2.2 % (rd = 0)
  to 10.0 % (rd = 7); the headers' clean-step figures are 3.6 % pad to summer at rd = 0 and 17 %
  for the CTLE alone at rd = 7.
Sampler DACs: the lane bench's own sampler_dc block bench (DC, track mode) at tt on the reworked
two-stage cml_sampler (run: signoff sim of the model bench at tt, 2026-12-19, schematic): first
tap 7.74, 13.03, 19.59, 23.45, 25.99, 29.11, 30.86 mV of input-referred weight per unit of 2L-3 at
codes 4, 8, 16, 24, 32, 48, 63 (each FIR pair's tail limiter compresses it); threshold 4.95, 9.86,
19.65, 29.41, 39.18, 58.77, 78.36, 97.28, 114.29, 139.27 mV at codes 2, 4, 8, 12, 16, 24, 32, 40,
48, 63, mirrored by the sign bit (-19.75 and -79.84 mV at codes -8 and -32 in the same run).
IIR tap: tau(r, c) = R(r) * C(c) with R(r) the mux header's tt table (451 .. 1153 ohm) and
C(c) = 56 fF + 28 fF * c (its effective 56 fF at c = 0: tau(0, 0) = 25.4 ps, and its binary
28 / 56 / 112 fF DAC; the reworked mux halves every R and doubles every C, which keeps tau within
1.4 % at tt); amplitude at the summer output A(r, m) = A_MAX * tanh(k m R(r) / A_MAX), with
A_MAX = 102 mV the asymptote of a fit to the lane bench's iir_bench at tt on the reworked mux and
summer (the summer's 24-fin IIR pair on a 52-fin tail; run of 2026-12-19, schematic: 0.76 mV rms,
2.2 mV worst over 48 points) and k set so that A(7, 63) = 70.9 mV, the top of that table.
Noise and jitter: NOISE_RMS and JITTER_RMS below, with their sources.
Offsets: none, or the twenty given; `offsets="random"` draws them with `seed` from
OFFSET_SIGMA (the specification's mismatch figure for the sampler's 24-fin input pair).
"""
from __future__ import annotations

import math

import numpy as np

from pilark.model import channel, pulse as pulse_model, tx
from pilark.model.decide import ModelParams, N_SAMPLERS

TX_AMPLITUDE = 0.6              # differential EMF of a unit symbol (pilark.benches.fixtures)
AC_DF = 50e6                    # frequency grid of the pulse response (as the lane bench's .ac)
AC_FMAX = 64e9

# CTLE (circuits/ctle.sp header, tt)
CTLE_GM = 18.4e-3               # input pair gm
CTLE_A_HF = 1.2                 # gm * RL
CTLE_DC_DB = (-8.6, -2.5)       # dc gain at rd = 0 and rd = 7
CTLE_C_LSB = 36e-15             # C DAC LSB between the sources
CTLE_F_OUT = 65e9               # output pole: 1 dB down at 33 GHz with cd = 0
# summer (circuits/summer.sp header, tt)
SUM_GAIN = 1.0
SUM_F3DB = 64.5e9
# large-signal term at tt (pilark.benches.frontend's bench in the lane bench, 2026-12-19)
VSAT_TT = {0: 0.312, 3: 0.286, 7: 0.272}
LS_GAIN = 1.064
LS_GAIN_EDGE = 1.041
# sampler DACs (sampler_dc at tt on the two-stage cml_sampler, 2026-12-19)
FIR_POINTS = ((0, 0.0), (4, 7.74e-3), (8, 13.03e-3), (16, 19.59e-3), (24, 23.45e-3),
              (32, 25.99e-3), (48, 29.11e-3), (63, 30.86e-3))
VTH_POINTS = ((0, 0.0), (2, 4.95e-3), (4, 9.86e-3), (8, 19.65e-3), (12, 29.41e-3), (16, 39.18e-3),
              (24, 58.77e-3), (32, 78.36e-3), (40, 97.28e-3), (48, 114.29e-3), (63, 139.27e-3))
# IIR (circuits/iir_mux.sp header, tt)
IIR_R = (451.0, 494.0, 546.0, 610.0, 692.0, 798.0, 943.0, 1153.0)
IIR_C0 = 56e-15
IIR_C_LSB = 28e-15
IIR_A_MAX = 102e-3
IIR_CAL = (7, 63, 70.9e-3)      # (r, m, amplitude at the summer output)

# Noise and jitter the stated set assumes
# NOISE_RMS: input-referred noise at the sampler, of the front end and sampler together; the
# figure of the .noise block bench (pilark.benches.frontend.noise_rms) at tt, rounded up: see
# NOISE_SOURCE. JITTER_RMS: random jitter of each sampling clock, an assumption (the bench's
# clock phases are ideal-edged sources with no jitter in ngspice).
NOISE_RMS = 1.7e-3
NOISE_SOURCE = ("pilark.benches.frontend.noise_rms at tt, CTLE rd = 7, cd = 4, nominal channel: 1.63 mV rms "
                "at the sampler input (2.52 mV at the sampler output over a track gain of 1.55, "
                "1 MHz to 200 GHz), run of 2026-12-19 on the schematics then committed; rounded up. "
                "The same bench gave 1.97 mV at ss and 1.49 mV at ff.")
JITTER_RMS = 0.5e-12
# The lane's own oscillator (circuits/dco.sp with its regulator circuits/dco_reg.sp): period
# jitter, used by the model with the sampling phase as a state (pilark.model.phase, "The DCO's own
# jitter"), per corner. Source: `make clock-jitter` (pilark.benches.clock's jitter run, tt and ss side
# by side, 2026-12-21, schematic; "Pilark clock", section "Clock phases and jitter"): every device of the dco and
# the clkbufs with its own seeded noise current from its .noise (white and, on the ring's stages,
# flicker; the inverters' density following their gate voltage, the on switches' own), 114
# periods read after 40 skipped, each rms known to about 7 %: 162.1 fs rms at tt and 204.9 fs at
# ss at the ring's output. Not run at ff: ff takes the tt figure (an assumption, stated; a faster
# corner's ring has more current per edge). The first estimate (95.2 fs at tt, white noise at the
# trip point on the eight phase nodes only, no flicker) is superseded.
DCO_PERIOD_JITTER_BY_CORNER = {"tt": 162.1e-15, "ss": 204.9e-15, "ff": 162.1e-15}
DCO_PERIOD_JITTER = DCO_PERIOD_JITTER_BY_CORNER["tt"]
DCO_JITTER_SOURCE = ("make clock-jitter (pilark.benches.clock, tt and ss, 2026-12-21, schematic): "
                     "every device's own seeded noise current from its .noise, white and flicker, "
                     "114 periods: 162.1 fs rms at tt, 204.9 fs at ss; ff not run, the tt figure "
                     "taken there")


def dco_period_jitter(corner):
    """The oscillator's stated period jitter at a corner (s rms; DCO_PERIOD_JITTER_BY_CORNER)."""
    c = str(corner).strip().lower()
    if c not in DCO_PERIOD_JITTER_BY_CORNER:
        raise ValueError("no stated oscillator jitter for corner %r" % (corner,))
    return DCO_PERIOD_JITTER_BY_CORNER[c]

# Mismatch (the specification: 20 mV threshold sigma for two fins, falling as 1/sqrt(fins)):
# the sampler's input pair (NA1/NA2, the summing stage ahead of the latch) has 24 fins a device
# (circuits/cml_sampler.sp), so each device has 20 mV * sqrt(2/24) = 5.8 mV, and the pair's input
# offset sqrt(2) times that; the latch stage's own offset, divided by the first stage's gain, is
# left out of this stated figure.
TRACK_PAIR_FINS = 24
OFFSET_SIGMA = math.sqrt(2) * 20e-3 * math.sqrt(2.0 / TRACK_PAIR_FINS)

# ---- The lane's trained codes at the data samplers, for the mismatch bench -----------------------
# ONE place to retype: the codes that the mismatch bench (pilark.benches.mismatch, its residual at
# the outer codes) sets its data samplers to, as the lane holds them; the benches share no results,
# so these are stated figures. Per corner: the FIR tap code of slices a, b, c, d, and the threshold
# words of the bottom ("1"), middle ("2") and top ("3") data samplers, taken for all four slices.
# Typed from the lane bench's runs of 2026-12-22 (signoff sim of the lane bench at tt, ss and ff,
# 11:12 to 11:23 UTC, schematic, the landed cml_sampler with the model's tables swept symmetric
# about the summer's common mode): taps a b c d and slice a's thresholds bottom/middle/top as the
# logic settled them on the model (trims included, which are about 0 on the schematic).
LANE_OUTER_CODES_RUN = ("lane bench, signoff sim at tt, ss and ff, 2026-12-22 11:12 to 11:23 UTC, "
                        "schematic: taps a b c d and slice a's data thresholds as the logic settled "
                        "them on the model")
LANE_OUTER_CODES = {
    "tt": {"tap": (5, 5, 5, 5), "th": {"1": -28, "2": +1, "3": +30}},
    "ss": {"tap": (3, 3, 3, 4), "th": {"1": -28, "2": +1, "3": +30}},
    "ff": {"tap": (5, 6, 6, 6), "th": {"1": -28, "2": +1, "3": +30}},
}

# ---- Where a data sampler's latch decides, for the lane bench's decision margin -----------------
# The lane bench (pilark.benches.lanerun, LatchModel) reads each data sampler's margin at its aperture
# instant, less the latch-edge shift after an own opposite decision and the residual offset at the
# outer codes; the benches share no results, so these are stated figures of the benches that
# measure them, each from the run named, on the landed cml_sampler (schematic):
# - SAMPLER_APERTURE_PS: the aperture bench's aperture_offset_ps (its impulse sensitivity's peak
#   less its clkp crossing, lane configuration: tap 4, threshold +32, level 3), signoff sim of the
#   aperture bench at tt, ss and ff, 2026-12-22, 11:27 to 11:31 UTC; the bench's row
#   sampler_aperture_stated holds this table to its measurement within 0.5 ps.
# - SAMPLER_LATCH_SHIFT_MV: {sampler: (rise, fall)}, sampler_tran's smallest input past the DC
#   threshold decided right after an opposite full-scale decision or with the next symbol at the
#   opposite full scale (the larger of the two), deciding high after low (rise) and low after high
#   (fall), bottom (1), middle (2), top (3) sampler at tap 6 and thresholds -33/0/+33 (the lane's
#   order of codes), bisection to 0.3125 mV; signoff sim of benches/sampler_tran.toml at tt, ss and
#   ff, 2026-12-22, 11:16 to 11:31 UTC.
# - SAMPLER_RESIDUAL_OUTER_MV: the mismatch bench's residual_outer_mv (residual after trim at
#   LANE_OUTER_CODES, worst of the data samplers, levels and seeds), signoff sim of the mismatch
#   bench at tt, ss and ff, 2026-12-22, 11:39 to 11:47 UTC.
SAMPLER_APERTURE_PS = {"tt": +0.150, "ss": +0.814, "ff": +0.014}
SAMPLER_LATCH_SHIFT_MV = {
    "tt": {"1": (3.4375, 0.3125), "2": (0.625, 0.9375), "3": (1.25, 0.625)},
    "ss": {"1": (10.9375, 0.3125), "2": (0.9375, 0.9375), "3": (2.1875, 0.3125)},
    "ff": {"1": (1.875, 0.3125), "2": (0.9375, 0.9375), "3": (0.9375, 0.9375)},
}
SAMPLER_RESIDUAL_OUTER_MV = {"tt": 11.89, "ss": 20.86, "ff": 13.33}

# ---- Residual offsets after trim, for the model bench's best-code search ---------------------
# The statistical eye takes the specification's 8 mV as every comparator's residual offset; the
# model bench also reads its eyes at the residuals the mismatch bench measured (benches share no
# results, so they are stated here): per corner (residual_offset_mv, residual_outer_mv) of the
# mismatch bench in the clean-clone CI run of 62ad49d (2026-12-22, 18:34 to 19:08 UTC,
# schematic): the worst of the 20 samplers after trim at code 0 over its two seeds, and the worst
# of the trimmed data samplers at the lane's trained outer codes, their four levels and the seeds.
# tests/cases/mismatch_62ad49d.txt holds the lines that run printed; a test holds this table to it.
RESIDUAL_OFFSETS_RUN = ("mismatch bench, clean-clone CI run of 62ad49d, 2026-12-22, 18:34 to "
                        "19:08 UTC, schematic: residual_offset_mv, residual_outer_mv")
RESIDUAL_OFFSETS_MV = {"tt": (2.4848, 11.8875), "ss": (3.2265, 20.8583), "ff": (2.1508, 13.3323)}


def residual_offsets(corner):
    """(offset at code 0, offset at the outer codes) in volts of RESIDUAL_OFFSETS_MV at a corner.
    Raises ValueError for a corner the table does not hold or an entry that is not two finite
    values above 0."""
    c = str(corner).strip().lower()
    if c not in RESIDUAL_OFFSETS_MV:
        raise ValueError("no stated residual offsets for corner %r (have %s)"
                         % (corner, ", ".join(sorted(RESIDUAL_OFFSETS_MV))))
    e = tuple(float(v) for v in RESIDUAL_OFFSETS_MV[c])
    if len(e) != 2 or not all(math.isfinite(v) and v > 0 for v in e):
        raise ValueError("stated residual offsets of %s: two values above 0, got %r" % (c, e))
    return e[0] * 1e-3, e[1] * 1e-3


def lane_outer_codes(corner):
    """(taps of slices a..d, {"1", "2", "3": threshold word}) of LANE_OUTER_CODES at a corner,
    checked: taps 0..63, words -63..63, bottom below middle below top. Raises ValueError for a
    corner the table does not hold or a garbled entry."""
    c = str(corner).strip().lower()
    if c not in LANE_OUTER_CODES:
        raise ValueError("no stated lane codes for corner %r (have %s)"
                         % (corner, ", ".join(sorted(LANE_OUTER_CODES))))
    e = LANE_OUTER_CODES[c]
    taps = tuple(int(t) for t in e["tap"])
    th = {k: int(v) for k, v in e["th"].items()}
    if len(taps) != 4 or any(not 0 <= t <= 63 for t in taps):
        raise ValueError("stated lane codes of %s: four taps 0..63, got %s" % (c, e["tap"]))
    if sorted(th) != ["1", "2", "3"] or any(abs(v) > 63 for v in th.values()):
        raise ValueError("stated lane codes of %s: words of samplers 1, 2, 3 within -63..63, got %s"
                         % (c, e["th"]))
    if not th["1"] < th["2"] < th["3"]:
        raise ValueError("stated lane codes of %s: bottom, middle, top not in order: %s" % (c, th))
    return taps, th


def ctle_transfer(f, rd, cd):
    """H_ctle(f) of the stated pole-zero CTLE at codes (rd, cd)."""
    rd = int(rd)
    cd = int(cd)
    if not (0 <= rd <= 7 and 0 <= cd <= 7):
        raise ValueError("CTLE codes (%r, %r) outside 0..7" % (rd, cd))
    a0, a7 = (10 ** (x / 20) for x in CTLE_DC_DB)
    g0 = CTLE_GM / (2 * (CTLE_A_HF / a0 - 1))       # degeneration conductance at rd = 0
    g7 = CTLE_GM / (2 * (CTLE_A_HF / a7 - 1))
    g = g0 + (g7 - g0) * rd / 7.0
    r = 1.0 / g
    c = CTLE_C_LSB * cd
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return CTLE_A_HF * (1 + s * r * c) / (1 + s * r * c + CTLE_GM * r / 2) / (1 + s / (2 * math.pi * CTLE_F_OUT))


def summer_transfer(f):
    return SUM_GAIN / (1 + 1j * np.asarray(f, dtype=float) / SUM_F3DB)


def frontend_transfer(f, loss_db, rd, cd):
    length = channel.length_for_loss(loss_db)
    return channel.end_to_end_transfer(f, length=length) * ctle_transfer(f, rd, cd) * summer_transfer(f)


def vsat_for(rd):
    """v_sat of the stated large-signal term at CTLE code rd (1/v_sat linear in rd)."""
    rd = int(rd)
    if not 0 <= rd <= 7:
        raise ValueError("rd %r outside 0..7" % rd)
    k = sorted(VSAT_TT)
    return 1.0 / float(np.interp(rd, k, [1.0 / VSAT_TT[x] for x in k]))


def _table(points):
    codes = np.array([c for c, _ in points], float)
    vals = np.array([v for _, v in points], float)
    return np.interp(np.arange(64), codes, vals)


def fir_table():
    return _table(FIR_POINTS)


def vth_table():
    vp = _table(VTH_POINTS)
    return np.concatenate([-vp[:0:-1], vp])


def iir_tables():
    r_ = np.array(IIR_R)
    c_ = IIR_C0 + IIR_C_LSB * np.arange(8)
    tau = r_[:, None] * c_[None, :]
    rc, mc, ac = IIR_CAL
    k = IIR_A_MAX * math.atanh(ac / IIR_A_MAX) / (mc * r_[rc])
    amp = IIR_A_MAX * np.tanh(k * np.arange(64)[None, :] * r_[:, None] / IIR_A_MAX)
    return amp, tau


def random_offsets(seed, sigma=OFFSET_SIGMA):
    """Twenty sampler offsets (V), Gaussian of rms sigma, from numpy's generator seeded by seed."""
    return np.random.default_rng(int(seed)).standard_normal(N_SAMPLERS) * float(sigma)


def pulse(loss_db=channel.TARGET_LOSS_DB, ctle=(7, 4), pre_tap=tx.PRE_TAP):
    """(t, p, t_s): the stated front end's pulse response with the transmitter's pre-tap, and its
    sampling instant (the main cursor's peak)."""
    loss_db = float(loss_db)
    if not (math.isfinite(loss_db) and 0 < loss_db < 80):
        raise ValueError("loss_db %r out of range" % loss_db)
    rd, cd = ctle
    f = np.arange(0, AC_FMAX + AC_DF / 2, AC_DF)
    h = frontend_transfer(f, loss_db, rd, cd)
    t, p1 = pulse_model.pulse_from_ac(f, h, TX_AMPLITUDE)
    p = pulse_model.with_pre_tap(t, p1, pre_tap)
    i = int(np.argmax(p[: len(p) * 3 // 4]))
    return t, p, float(t[i])


def params(loss_db=channel.TARGET_LOSS_DB, ctle=(7, 4), offsets=None, seed=1, **kw) -> ModelParams:
    """The stated ModelParams for a channel of loss_db at 8 GHz and CTLE codes ctle = (rd, cd).

    offsets: None (all zero), an array of 20 volts, or "random" (random_offsets(seed)). Other
    keywords go to ModelParams (noise_rms, jitter_rms, err_stuck ...)."""
    rd, cd = ctle
    t, p, t_s = pulse(loss_db, (rd, cd))
    if isinstance(offsets, str):
        if offsets != "random":
            raise ValueError("offsets must be None, 20 volts or 'random'")
        offsets = random_offsets(seed)
    amp, tau = iir_tables()
    v_sat = vsat_for(rd)
    kw.setdefault("ls_gain", LS_GAIN)
    kw.setdefault("ls_gain_edge", LS_GAIN_EDGE)
    kw.setdefault("noise_rms", NOISE_RMS)
    kw.setdefault("jitter_rms", JITTER_RMS)
    return ModelParams.from_pulse(t, p, t_s, fir_w1=fir_table(), vth=vth_table(), iir_amp=amp,
                                  iir_tau=tau, offsets=offsets, ls_vsat=v_sat,
                                  source="stated: %.1f dB, ctle rd=%d cd=%d" % (loss_db, rd, cd),
                                  **kw)


def needed_codes(p: ModelParams, taus=None):
    """What the stated blocks would need for a pulse response, unclipped: the FIR tap code that
    cancels h1 (h1 / 3 over the tap LSB), the IIR amplitude and time constant of the best fit to
    h2.. (pilark.model.pulse.fit_iir over the stated tau table), and the largest IIR amplitude the
    stated table reaches. A FIR code above 63 or an IIR amplitude above the largest one is a
    channel that saturates the taps."""
    amp, tau = iir_tables()
    if taus is None:
        taus = sorted({float(x) for x in tau.ravel()})
    k = np.arange(len(p.h)) - p.n_pre
    a_fit, tau_fit, res = pulse_model.fit_iir(k, p.h, taus)
    fir = fir_table()
    w1 = p.cursor(1) / 3.0
    code = float(np.interp(w1, fir, np.arange(64))) if w1 <= fir[-1] else 63.0 + (w1 - fir[-1]) / (fir[-1] - fir[-2])
    return {"fir_code": code, "fir_w1": w1, "fir_w1_max": float(fir[-1]), "iir_amplitude": a_fit,
            "iir_tau": tau_fit, "iir_fit_rms": res, "iir_amplitude_max": float(amp.max())}


# A channel that saturates the taps (for the logic's saturation case): at 34 dB and CTLE
# rd = 7, cd = 4 the IIR tail needs about 85 mV with a time constant at the top of the table
# (291 ps), against the 70.9 mV that the IIR tap gives at r = 7, m = 63 (needed_codes; at 30 dB
# it needs 77 mV, too close to the top to be sure of it). The FIR tap cannot saturate on this
# channel family: the weight h1 / 3 it needs peaks near 13 mV (14 to 16 dB) and falls with more
# loss, against the 30.9 mV of code 63.
SATURATING_LOSS_DB = 34.0


# ---- The oscillator (circuits/dco.sp) at each corner, for the clock recovery's benches ----------
# ONE place to retype when the ring changes: the frequencies of the `dco` bench's runs (GHz at
# (coarse, fine)), its supply sensitivity, and the reference clock. Source of every figure below:
# the `dco` command bench (signoff sim, 2026-12-21, tt and ss from 06:49 UTC, ff from 07:05 UTC,
# schematic, transistors; "Pilark clock", section "Oscillator (DCO)") on the ring with its two-stage output
# buffers on its regulator with the reference held against the rail (circuits/dco.sp,
# circuits/dco_reg.sp), each corner's run log: the fastest code (coarse 0, fine 0), the slowest
# (63, 255), the regulator's calibration code at fine 128 (tt coarse 20, ss 9, ff 32; the point
# from a 1 ps run from the calibrated state), the coarse code nearest 4 GHz (tt 20, ss 10, ff 32)
# at fine 0, 128 and 255, and its neighbour(s) at fine 128. The rail's sensitivity from the rail
# moved by -10 and +10 mV at that code (dc) and from one run with 40 and 200 MHz sines on the
# rail; 10 MHz not run on this regulator.
DCO_RUN = ("dco bench (pilark/benches/dco.py), signoff sim at tt, ss and ff, 2026-12-21 from 06:49 "
           "UTC, schematic of circuits/dco.sp (two-stage output buffers) on its regulator "
           "circuits/dco_reg.sp (its reference held against the rail)")
DCO_POINTS_GHZ = {
    "tt": {(0, 0): 7.0629, (63, 255): 2.0489, (20, 0): 4.0617, (20, 128): 4.0053,
           (20, 255): 3.9507, (21, 128): 3.9127},
    "ss": {(0, 0): 5.7827, (63, 255): 1.4868, (9, 128): 4.1047, (10, 0): 4.0690,
           (10, 128): 3.9875, (10, 255): 3.9094, (11, 128): 3.8552},
    "ff": {(0, 0): 7.9821, (63, 255): 2.6479, (31, 128): 4.0272, (32, 0): 4.0297,
           (32, 128): 3.9900, (32, 255): 3.9513, (33, 128): 3.9238},
}
DCO_COARSE_4GHZ = {"tt": 20, "ss": 10, "ff": 32}     # the bench's coarse code nearest 4 GHz
# The ring these figures are of: the device lines (M or N) of the dco subcircuit in the netlist
# that run simulated (its cells.spice; circuits/dco.sp with its two-stage output buffers and code
# inverters on the regulated supply), 24 ports. The cdr bench reads the netlist it is given and
# prints whether its dco has this count (a changed ring has another: retype the figures above
# from its dco bench run, and this count).
DCO_TABLE_DEVICES = 218
DCO_PORTS = 24
# Sensitivity of the frequency to the lane's rail (the regulator's input), ppm per mV, at dc, 10,
# 40 and 200 MHz of a disturbance on the rail (the dco bench's figures: dc +0.75 / +24.08 / +2.90,
# 40 MHz 7.15 / 26.12 / 6.78, 200 MHz 52.32 / 54.50 / 48.16 at tt / ss / ff). The 10 MHz entry is
# the dc and 40 MHz figures interpolated linearly in frequency at every corner (not measured on
# this regulator). The 40 and 200 MHz figures are the modulation's size; their sign is taken as
# the dc figure's (the phase of the regulator's response is not stated).
DCO_SUPPLY_FREQS_HZ = (0.0, 10e6, 40e6, 200e6)
DCO_SUPPLY_PPM_PER_MV = {
    "tt": (0.75, 2.35, 7.15, 52.32),
    "ss": (24.08, 24.59, 26.12, 54.50),
    "ff": (2.90, 3.87, 6.78, 48.16),
}
DCO_SUPPLY_SOURCE = (DCO_RUN + ": dc from the rail moved -10 / +10 mV at the coarse code nearest "
                     "4 GHz, fine 128; 40 and 200 MHz from one run with both sines on the rail; "
                     "10 MHz interpolated between dc and 40 MHz (not run on this regulator)")
# The reference clock of the frequency acquisition (pilark_logic's refclk_i): 156.25 MHz, with an
# offset of its own (ppm, 0 unless a case states one).
REFCLK_HZ = 156.25e6
REFCLK_PPM = 0.0
CORNERS = ("tt", "ss", "ff")


def dco_corner(corner):
    """The corner's name checked against the stated oscillator tables (tt, ss, ff)."""
    c = str(corner).strip().lower()
    if c not in DCO_POINTS_GHZ:
        raise ValueError("no stated oscillator table for corner %r (have %s)"
                         % (corner, ", ".join(sorted(DCO_POINTS_GHZ))))
    return c


def dco_grid(corner):
    """(coarse codes, fine codes (0, 255), f[coarse, fine] in Hz): the grid that
    pilark.model.phase.DcoTable.from_grid interpolates (the period linear between rows and between fine
    0 and 255), from the corner's DCO_POINTS_GHZ. The coarse code nearest 4 GHz, cn, was run at
    fine 0, 128 and 255: its row is measured, and its fine bank's span in period,
    dP = 1/f(cn, 255) - 1/f(cn, 0), is what the other rows are derived with (a derived row, not a
    measurement):
    - a code run at fine 128 only: that point scaled by cn's own ratios f(cn, 0) / f(cn, 128) and
      f(cn, 255) / f(cn, 128), so that the coarse step there is the measured one;
    - the fastest code, run at fine 0 only: its fine 255 at the period 1/f(0, 0) + dP; the
      slowest, run at fine 255 only: its fine 0 at 1/f(63, 255) - dP (the fine bank adds the same
      capacitance, hence about the same period, at every coarse code).
    cn's point at fine 128 is not on the grid: it checks the fine interpolation
    (tests/test_phase.py)."""
    c = dco_corner(corner)
    pts = DCO_POINTS_GHZ[c]
    cn = DCO_COARSE_4GHZ[c]
    need = [(cn, 0), (cn, 128), (cn, 255), (0, 0), (63, 255)]
    if any(k not in pts for k in need):
        raise ValueError("stated oscillator table of %s: needs the points %s" % (corner, need))
    dp = 1.0 / pts[(cn, 255)] - 1.0 / pts[(cn, 0)]
    if not dp > 0:
        raise ValueError("stated oscillator table of %s: the fine bank does not lower the "
                         "frequency at coarse %d" % (corner, cn))
    rows = {cn: (pts[(cn, 0)], pts[(cn, 255)])}
    rows[0] = (pts[(0, 0)], 1.0 / (1.0 / pts[(0, 0)] + dp))
    rows[63] = (1.0 / (1.0 / pts[(63, 255)] - dp), pts[(63, 255)])
    for (k, f), ghz in pts.items():
        if k in rows:
            continue
        if f != 128 or (k, 0) in pts or (k, 255) in pts:
            raise ValueError("stated oscillator table of %s: coarse %d is neither a measured "
                             "row nor a fine-128 point" % (corner, k))
        rows[k] = (ghz * pts[(cn, 0)] / pts[(cn, 128)], ghz * pts[(cn, 255)] / pts[(cn, 128)])
    coarse = sorted(rows)
    f = np.array([rows[k] for k in coarse]) * 1e9
    if np.any(np.diff(f[:, 0]) >= 0) or np.any(np.diff(f[:, 1]) >= 0):
        raise ValueError("stated oscillator table of %s: the frequency does not fall with the "
                         "coarse code" % corner)
    return np.array(coarse), np.array([0, 255]), f


def dco_supply(corner):
    """(frequencies Hz, ppm per mV): the corner's supply sensitivity table (DCO_SUPPLY_*)."""
    return DCO_SUPPLY_FREQS_HZ, DCO_SUPPLY_PPM_PER_MV[dco_corner(corner)]
