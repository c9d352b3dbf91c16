"""The logic's loops closed around the model: pilark_logic in Verilator (cocotb), the samplers'
decisions from the NumPy model, one 1 GHz word at a time (docs/logic.md, "The model's side").

    from pilark.logic.training import train
    r = train(params, ctle=(7, 4), workdir="build/runs/x", words=100_000, seed=1)
    r.settle_us, r.flags, r.final, r.times_us, r.codes, r.names

Host side (`train`): builds pilark_logic from rtl/*.sv with cocotb's Verilator runner into
`workdir/sim_build` (or reuses a build made by `build`; `build` returns the build that `make all`
made in build/logic_sim when that was made from the same RTL bytes, build arguments, Verilator and
cocotb, by the digest it recorded, and builds anew otherwise, as under a patched RTL), writes the run's inputs into workdir
(train_in.json and train_params.npz), runs the cocotb test `closed_loop` of this module in the
simulator and reads back what it wrote (train_out.npz). No run reads another's results.

Simulator side (`closed_loop`): clk_1g_i (1 ns) and clk_i (2 ns) start together at t = 0 (both
toggled by cocotb's C++ clock), so every other rising edge of clk_1g_i is a rising edge of clk_i; rst_ni is held low for
`RESET_NS` and released on a falling edge of clk_1g_i (t = 0 of the trace). After reset the
CTLE code and any overrides are written through the register port, one write per clk_i cycle,
set up on clk_i's falling edge (the inputs are 0 until then: about 2 ns a write). Then, on
every falling edge of clk_1g_i (half a period from the capturing rising edge, so the inputs are
stable there), the loop reads the code outputs, asks the model for the next 16 symbols'
decisions at those codes and drives therm_i, err_i and edge_i, which the logic captures at the
next rising edge: the model's decisions lag the codes by the logic's own latency plus one word.
It records every code whenever one changes and every `record_every` words, with the status
(ports cal_done_o, fail_o, prbs_lock_o, prbs_err_o, and the registers of STATUS_REGS, read in
turn through the register port, one a word) and the share of ones of each sampler's decisions
since the last record. In the run's last words it reads every register of pilark.logic.regmap
(TrainResult.regs: trims, THER, causes). The run's count of words is fixed; nothing is timed.

With the clock recovery closed around the model (`cdr=CdrSetup(...)`; params a
pilark.model.phase.PhaseParams), the simulator side runs pilark.model.phase.PhaseLaneModel in place of
LaneModel: on every falling edge of clk_1g_i it reads dco_coarse_o and dco_fine_o beside the other
code outputs and passes the 14-bit code (coarse << 8) | fine to step() with the codes, so the
receiver's clock during a word's 16 symbols is the DCO's at the code read at that word's start
(the code outputs change on a clk_i edge, half a clk_1g_i period or more before that read). The
status gets the port cdr_lock_o and the registers CDR_STATUS and CDR_INTEG in the turn of
registers read (CDR_STATUS_REGS); each record adds the model's phase Phi (UI, unwrapped, of the
next symbol), its slips (skipped, repeated) and the DCO code (TrainResult.cdr, CDR_NAMES); and every
word adds its first symbol's phase, the DCO code it ran at and cdr_lock_o (TrainResult.word_phase,
word_code, word_lock; word w is at word_t0_us + w / 1000 us). Without `cdr` nothing of this is
read or recorded and the run is as before.

With the clock recovery the decisions of word w are driven DECISION_DELAY_WORDS words later (a
FIFO; zeros before the first), so that the loop's delay is the hardware's (the derivation is at
DECISION_DELAY_WORDS); the model still decides word w at the code read at w. CdrSetup also
carries a supply waveform on the oscillator's rail with its sensitivity and the slices' clock
skew (pilark.model.phase), and each word records the model's cumulative slips (word_slips), the
receiver's time at its start (word_t_rx, s: the sum of the oscillator's periods, 4 a word, at the
codes it ran at, supply included, from the first falling edge of clk_1g_i on) and the reference
clock's level driven there (word_refclk).

The reference clock: on every falling edge of clk_1g_i from the start of the clocks, the bench
sets pilark_logic's refclk_i (a write only where the level changes: the port holds it otherwise) (where the logic has the port; TrainResult.refclk_driven says
whether it did) to floor(2 f_ref t) mod 2 (pilark.model.phase.refclk_level), f_ref the stated 156.25
MHz (pilark.model.stated.REFCLK_HZ) times (1 + ppm / 1e6), t the receiver's time at that edge: with the
clock recovery the sum of the oscillator's periods as above (before the loop's first word, through
the reset and the writes, the same sum at the codes the logic puts out then), without it the
bench's 1 ns a word.
"""
from __future__ import annotations

import dataclasses
import importlib
import json
import logging
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pilark.model import phase, settle, stated
from pilark.logic.rtl import RTL_SOURCES

ROOT = Path(__file__).resolve().parents[2]
RTL_DIR = ROOT / "rtl"
TOP = "pilark_logic"
WRITE_WAIT_EDGES = 4            # clk_i rising edges after the release before the first write
RESET_NS = 20                    # rst_ni low for 20 clk_1g_i periods
IN_JSON, IN_PARAMS, OUT_NPZ = "train_in.json", "train_params.npz", "train_out.npz"

# Code columns of a trace, in order. th<q> is sampler q's signed threshold word (trim included).
CODE_NAMES = (["cal"] + [f"tap{s}" for s in range(4)] + [f"th{q}" for q in range(20)]
              + ["iir_m", "iir_r", "iir_c", "ctle_rd", "ctle_cd"])
# The error samplers (q = 5 s + 3) and the span over which a two-level run's error word is read
# as its two targets (TrainResult.settle_trace): a pair of background windows is 2 x 161 cycles
# at 500 MHz, 0.64 us; 1 us holds one at least with the records between.
ERR_SAMPLERS = tuple(5 * s + 3 for s in range(4))
PAIR_SPAN_US = 1.0
# Status columns: the ports, then the registers of STATUS_REGS as read (raw 16-bit words).
STATUS_NAMES = ["cal_done", "fail", "prbs_lock", "prbs_err",
                "STATUS", "FAIL", "SAT_SLICE", "CAL_TIME", "BUBBLES", "PRBS_ERR"]
# With the clock recovery (CdrSetup): the port cdr_lock_o after the other ports, and two more
# registers in the turn; per record the model's phase, slips and the DCO code (CDR_NAMES).
CDR_PORT_NAMES = ["cdr_lock"]
CDR_STATUS_REGS = ["CDR_STATUS", "CDR_INTEG", "CDR_FERR", "CDR_DSTAT"]
CDR_NAMES = ["phase_ui", "slips", "skipped", "repeated", "dco_coarse", "dco_fine"]
IN_CDR = "train_cdr.npz"

# The words by which the bench holds the model's decisions back before it drives them (with the
# clock recovery), so that the loop's delay is the hardware's. The bench asks the model for word
# w at the code it reads on clk_1g_i's falling edge and drives the decisions at once, for the
# logic's next rising edge: the word's 16 symbols, which span the 1 ns after that read in the
# receiver's time tau, reach the logic at tau + 0.5 ns. In the hardware each decision passes its
# sampler, its cml2cmos latch and its deser4; the deser bench (pilark/benches/deser.py, clean-clone
# CI run of a96b1f9, 2026-12-20, tt, schematic) finds every word at latency 3: the word captured
# at a rising edge of clk_1g_i holds its latch's decisions 3 to 6 decisions (0.75 to 1.5 ns) before
# that edge, plus up to one decision of the edges' phase on the decisions' grid (word_index), so
# a word's symbols spanning tau .. tau + 1 ns reach the logic at tau + 1.5 to 1.75 ns (its outputs
# change 0.46 to 0.68 ns after an edge in the lane's load, lane_q_after_clk1g, well inside the next
# word: the latency is the same at every start state). The decisions path is so 1.0 to 1.25 ns
# longer in the hardware. The code path: the logic's dco_coarse_o / dco_fine_o are its flops
# straight to the ring's switch gates (circuits/dco.sp has no code latch of its own: static CMOS
# bits), so a code acts about a clock-to-q after its clk_i edge, where the bench lets it act from
# the next falling edge of clk_1g_i, 0.5 ns after that edge (0.4 ns later than the hardware).
# One word on the decisions makes the bench's loop 0.0 to 0.4 ns (under half a word) longer than
# the hardware's; two would make it 1.0 to 1.4 ns longer, none 0.6 to 1.25 ns shorter.
DECISION_DELAY_WORDS = 1


def status_names(cdr=False):
    """The status columns of a run: STATUS_NAMES, with the clock recovery's port and registers
    when `cdr` (the port after the other ports, the registers after the others)."""
    if not cdr:
        return list(STATUS_NAMES)
    return STATUS_NAMES[:4] + CDR_PORT_NAMES + STATUS_NAMES[4:] + CDR_STATUS_REGS


@dataclass
class CdrSetup:
    """The clock recovery closed around the model (pilark.model.phase.PhaseLaneModel's arguments):
    table: a pilark.model.phase.DcoTable (the DCO's frequency at every 14-bit code); ppm: the
    transmitter's offset from 4 GHz; phase0_ui: the receiver's phase at the first symbol (UI);
    sj_uipp, sj_hz, sj_theta: the transmitter's sinusoidal jitter (UI peak to peak, Hz, phase in
    rad at the first symbol); dco_jitter_s: the DCO's period jitter (s rms, pilark.model.phase's walk
    of the receiver's phase); no_data: the bench drives constant decisions (every therm, error
    and edge bit 0: level 0 at every symbol, the edges below 0) in place of the model's, which
    still runs (its phase and slips are recorded as in any run); idle_words: (first, end), the
    same constant decisions in words first .. end - 1 only (an idle link whose data returns);
    noise_seed: an int, a dead input whose samplers toggle on noise in place of the model's
    decisions: the input at 0, between the outer data samplers' thresholds, so that the bottom
    data sampler reads 1 and the top and error samplers 0, and the middle data sampler and the
    edge sampler each an independent fair draw a symbol (numpy's generator seeded by it)."""
    table: object
    ppm: float = 0.0
    phase0_ui: float = 0.0
    sj_uipp: float = 0.0
    sj_hz: float = 0.0
    sj_theta: float = 0.0
    dco_jitter_s: float = 0.0
    refclk_ppm: float = 0.0
    supply: object = None           # a pilark.model.phase.SupplyWave on the DCO's rail, or None
    supply_sens: object = None      # its pilark.model.phase.SupplySensitivity (with supply)
    slice_skew_ui: tuple = (0.0, 0.0, 0.0, 0.0)
    decision_delay: int = DECISION_DELAY_WORDS
    no_data: bool = False
    idle_words: tuple = ()
    noise_seed: object = None

    FIELDS = ("ppm", "phase0_ui", "sj_uipp", "sj_hz", "sj_theta", "dco_jitter_s", "refclk_ppm")

    def __post_init__(self):
        if not isinstance(self.table, phase.DcoTable):
            raise TypeError("CdrSetup.table must be a pilark.model.phase.DcoTable")
        if (self.supply is None) != (self.supply_sens is None):
            raise TypeError("CdrSetup: a supply waveform needs its sensitivity and the other way")
        if self.supply is not None and not (isinstance(self.supply, phase.SupplyWave) and
                                            isinstance(self.supply_sens, phase.SupplySensitivity)):
            raise TypeError("CdrSetup.supply must be a SupplyWave, supply_sens a "
                            "SupplySensitivity")
        sk = np.asarray(self.slice_skew_ui, dtype=float)
        if sk.shape != (4,) or not np.all(np.isfinite(sk)) or np.any(np.abs(sk) >= 0.5):
            raise ValueError("CdrSetup.slice_skew_ui: four finite skews within half a UI")
        self.slice_skew_ui = tuple(float(x) for x in sk)
        if not isinstance(self.no_data, bool):
            raise TypeError("CdrSetup.no_data must be True or False")
        iw = tuple(self.idle_words)
        if iw and (len(iw) != 2 or any(isinstance(x, bool) or not isinstance(x, (int, np.integer))
                                       for x in iw) or not 0 < iw[0] < iw[1]):
            raise ValueError("CdrSetup.idle_words: () or (first, end) words, 0 < first < end")
        self.idle_words = tuple(int(x) for x in iw)
        if self.noise_seed is not None and (isinstance(self.noise_seed, bool) or
                                            not isinstance(self.noise_seed, (int, np.integer))):
            raise TypeError("CdrSetup.noise_seed must be None or an int")
        if (isinstance(self.decision_delay, bool) or not isinstance(self.decision_delay, int)
                or not 0 <= self.decision_delay <= 16):
            raise ValueError("CdrSetup.decision_delay: a count of words 0..16")
        for name in self.FIELDS:
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)):
                raise TypeError(f"CdrSetup.{name} must be a number, got {v!r}")
            if not np.isfinite(v):
                raise ValueError(f"CdrSetup.{name} must be finite, got {v!r}")
            setattr(self, name, float(v))
        if self.sj_uipp < 0 or self.sj_hz < 0 or self.dco_jitter_s < 0:
            raise ValueError("CdrSetup: jitter amplitudes and the SJ frequency must be >= 0")

    def spec(self):
        """The scalars for the run's JSON (the table goes into its own file)."""
        out = {k: getattr(self, k) for k in self.FIELDS}
        out["slice_skew_ui"] = list(self.slice_skew_ui)
        out["decision_delay"] = self.decision_delay
        out["no_data"] = self.no_data
        if self.idle_words:
            out["idle_words"] = list(self.idle_words)
        if self.noise_seed is not None:
            out["noise_seed"] = int(self.noise_seed)
        if self.supply is not None:
            out["supply"] = self.supply.spec()
            out["supply_sens"] = [list(map(float, self.supply_sens.freqs)),
                                  list(map(float, self.supply_sens.ppm_per_mv))]
        return out


# ---------------------------------------------------------------------------------------------
# Port packing (docs/logic.md): pure functions, shared by both sides and tested on their own.

def noise_word(rng, n=16):
    """(therm, err, edge) of n symbols of a dead input whose samplers toggle on noise (CdrSetup
    .noise_seed): u1 = 1, u3 = 0 and the error bit 0 at every symbol, u2 and the edge bit each an
    independent fair draw from rng (numpy Generator)."""
    u2 = rng.integers(0, 2, n)
    e = rng.integers(0, 2, n)
    therm = sum((1 | (int(u2[i]) << 1)) << (3 * i) for i in range(n))
    edge = sum(int(e[i]) << i for i in range(n))
    return therm, 0, edge


def unpack_codes(cal, tap, th_sign, th_mag, iir_m, iir_r, iir_c):
    """Integers read from the code ports -> (cal, [4 taps], [20 signed thresholds], m, r, c)."""
    taps = [(tap >> (6 * s)) & 0x3F for s in range(4)]
    th = []
    for q in range(20):
        mag = (th_mag >> (6 * q)) & 0x3F
        th.append(mag if (th_sign >> q) & 1 else -mag)
    return int(cal) & 1, taps, th, int(iir_m), int(iir_r), int(iir_c)


def _sampler_masks():
    """(port, bit mask) of each sampler q = 5 s + w: w = 0..2 the data samplers (therm bit
    3 i + w), 3 the error, 4 the edge sampler, over the symbols i = s, s + 4, s + 8, s + 12 of
    slice s (port 0 therm, 1 err, 2 edge)."""
    out = []
    for s in range(4):
        syms = range(s, 16, 4)
        for w in range(3):
            out.append((0, sum(1 << (3 * i + w) for i in syms)))
        out.append((1, sum(1 << i for i in syms)))
        out.append((2, sum(1 << i for i in syms)))
    return tuple(out)


_SAMPLER_MASKS = _sampler_masks()


def decision_shares(words):
    """Share of ones of each sampler q = 5 s + w over a block of words.

    words: sequence of (therm, err, edge) integers as driven (48, 16, 16 bits). Returns 20
    floats: w = 0..2 the data samplers (therm bit 3 i + w), 3 the error, 4 the edge sampler,
    each over the symbols i of its slice s = i mod 4: the count of ones over the block's
    words divided by 4 times the words (an exact count, one rounding: what the mean of the
    bits gives)."""
    if len(words) == 0:
        raise ValueError("decision_shares: no words")
    ports = [[int(t), int(e), int(g)] for t, e, g in words]
    n = 4 * len(ports)
    out = np.empty(20)
    for q, (k, mask) in enumerate(_SAMPLER_MASKS):
        out[q] = sum((w[k] & mask).bit_count() for w in ports) / n
    return out


# ---------------------------------------------------------------------------------------------
# Results

@dataclass
class TrainResult:
    """A closed-loop run. times_us: record times from the release of reset; codes: records x
    len(names) integers; status: records x len(status_names); shares: records x 20 share of
    ones of each sampler since the previous record; final, flags: the last record by name;
    settle_us: pilark.model.settle.settle_us over every code (NaN with settle_note when it did not
    settle); words: 1 GHz words run; wall_s: the simulator's wall time; regs: every register
    read through the register port in the run's last words, {'NAME' or 'NAME[i]': word}.
    With the clock recovery (CdrSetup), else empty: cdr_names, cdr (records x len(cdr_names):
    the model's phase in UI, slips, the DCO code, at each record); word_phase (the phase of every
    word's first symbol, UI), word_code (the DCO code each word ran at), word_lock (cdr_lock_o
    read at each word), word_t0_us (the time of word 0: word w is at word_t0_us + w / 1000)."""
    times_us: np.ndarray
    names: list
    codes: np.ndarray
    status_names: list
    status: np.ndarray
    shares: np.ndarray
    words: int
    wall_s: float
    settle_us: float = float("nan")
    settle_note: str = ""
    final: dict = field(default_factory=dict)
    flags: dict = field(default_factory=dict)
    regs: dict = field(default_factory=dict)
    cdr_names: list = field(default_factory=list)
    cdr: np.ndarray = field(default_factory=lambda: np.zeros((0, 0)))
    word_phase: np.ndarray = field(default_factory=lambda: np.zeros(0))
    word_code: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.int64))
    word_lock: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.int64))
    word_t0_us: float = float("nan")
    word_slips: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.int64))
    word_refclk: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.int64))
    word_t_rx: np.ndarray = field(default_factory=lambda: np.zeros(0))
    refclk_driven: int = -1

    @property
    def has_cdr(self):
        return bool(self.cdr_names)

    def code(self, name):
        return self.codes[:, self.names.index(name)]

    def stat(self, name):
        return self.status[:, self.status_names.index(name)]

    def cdr_col(self, name):
        """A column of the clock recovery's records (CDR_NAMES); KeyError without the clock
        recovery or for another name."""
        if name not in self.cdr_names:
            raise KeyError(f"no clock-recovery column {name!r} in this run ({self.cdr_names})")
        return self.cdr[:, self.cdr_names.index(name)]

    def word_times_us(self):
        """The time of every word of the per-word arrays (us from the release of reset)."""
        if not self.has_cdr:
            raise KeyError("no per-word clock-recovery record in this run")
        return self.word_t0_us + np.arange(self.word_phase.size) * 1e-3

    def save(self, path):
        extra = {}
        if self.has_cdr:
            extra = dict(cdr_names=np.array(self.cdr_names), cdr=self.cdr,
                         word_phase=self.word_phase, word_code=self.word_code,
                         word_lock=self.word_lock, word_t0_us=self.word_t0_us,
                         word_slips=self.word_slips, word_refclk=self.word_refclk,
                         word_t_rx=self.word_t_rx)
        np.savez(path, times_us=self.times_us, names=np.array(self.names), codes=self.codes,
                 status_names=np.array(self.status_names), status=self.status,
                 shares=self.shares, words=self.words, wall_s=self.wall_s,
                 settle_us=self.settle_us, settle_note=self.settle_note,
                 reg_names=np.array(list(self.regs)), reg_values=np.array(list(self.regs.values())),
                 refclk_driven=self.refclk_driven, **extra)

    @classmethod
    def load(cls, path):
        with np.load(path, allow_pickle=False) as z:
            r = cls(times_us=z["times_us"], names=[str(n) for n in z["names"]],
                    codes=z["codes"], status_names=[str(n) for n in z["status_names"]],
                    status=z["status"], shares=z["shares"], words=int(z["words"]),
                    wall_s=float(z["wall_s"]))
            r.regs = {str(n): int(v) for n, v in zip(z["reg_names"], z["reg_values"])}
            if "settle_us" in z:
                r.settle_us = float(z["settle_us"])
                r.settle_note = str(z["settle_note"])
            if "cdr_names" in z:
                r.cdr_names = [str(n) for n in z["cdr_names"]]
                r.cdr = np.array(z["cdr"], dtype=float)
                r.word_phase = np.array(z["word_phase"], dtype=float)
                r.word_code = np.array(z["word_code"], dtype=np.int64)
                r.word_lock = np.array(z["word_lock"], dtype=np.int64)
                r.word_t0_us = float(z["word_t0_us"])
                if "word_slips" in z:
                    r.word_slips = np.array(z["word_slips"], dtype=np.int64)
                    r.word_refclk = np.array(z["word_refclk"], dtype=np.int64)
                    r.word_t_rx = np.array(z["word_t_rx"], dtype=float)
            if "refclk_driven" in z:
                r.refclk_driven = int(z["refclk_driven"])
        r._finish()
        return r

    def _finish(self):
        if self.codes.ndim != 2 or self.codes.shape != (self.times_us.size, len(self.names)):
            raise ValueError("training trace: codes do not match the time axis")
        if self.times_us.size < 2:
            raise ValueError("training trace: fewer than two records")
        if self.status.shape != (self.times_us.size, len(self.status_names)):
            raise ValueError("training trace: status does not match the time axis")
        if self.has_cdr:
            if self.cdr.shape != (self.times_us.size, len(self.cdr_names)):
                raise ValueError("training trace: clock-recovery records do not match the time "
                                 "axis")
            n = self.word_phase.size
            if n < 2 or self.word_code.shape != (n,) or self.word_lock.shape != (n,):
                raise ValueError("training trace: per-word clock-recovery arrays missing or of "
                                 "unequal length")
            if not (np.all(np.isfinite(self.word_phase)) and np.isfinite(self.word_t0_us)):
                raise ValueError("training trace: a phase that is not finite")
            if any(x.size not in (0, n) for x in (self.word_slips, self.word_refclk,
                                                  self.word_t_rx)):
                raise ValueError("training trace: per-word slips or reference clock of another "
                                 "length")
        self.final = {n: int(v) for n, v in zip(self.names, self.codes[-1])}
        self.flags = {n: int(v) for n, v in zip(self.status_names, self.status[-1])}
        if self.two_level():
            _t, env, names = self.settle_trace()
            for q in ERR_SAMPLERS:
                self.final[f"th{q}"] = int(env[-1, names.index(f"th{q}")])

    def two_level(self) -> bool:
        """Whether the run ended under the two-level rules (the CTRL word of the registers read
        at the end: two_level 1, edge_mode 0); False for a run without that read."""
        if "CTRL" not in self.regs:
            return False
        reg = _regmap().register("CTRL")
        v = int(self.regs["CTRL"])
        bit = lambda name: (v >> reg.field(name).lsb) & 1
        return bool(bit("two_level")) and not bit("edge_mode")

    def settle_trace(self):
        """(times_us, codes, names) that the settling time is measured on: the recorded codes,
        but under the two-level rules each error sampler's word, which the sequencer steps
        between THER (outer windows) and the inner target (inner windows) every window, as two
        codes: its largest (THER's word, named thQ) and its smallest value (the inner target's,
        thQ_inner) over the last PAIR_SPAN_US of records, so that the alternation by design
        does not read as an unsettled code while each target is judged on its own."""
        if not self.two_level():
            return self.times_us, self.codes, list(self.names)
        t = self.times_us
        hi_cols, lo_cols = [], []
        for q in ERR_SAMPLERS:
            col = self.codes[:, self.names.index(f"th{q}")]
            lo = np.searchsorted(t, t - PAIR_SPAN_US, side="left")
            hi_cols.append(np.array([col[a:i + 1].max() for i, a in enumerate(lo)]))
            lo_cols.append(np.array([col[a:i + 1].min() for i, a in enumerate(lo)]))
        codes = self.codes.copy()
        names = list(self.names)
        for q, h in zip(ERR_SAMPLERS, hi_cols):
            codes[:, names.index(f"th{q}")] = h
        codes = np.column_stack([codes] + lo_cols)
        names += [f"th{q}_inner" for q in ERR_SAMPLERS]
        return t, codes, names


# ---------------------------------------------------------------------------------------------
# Host side

def _params_to_files(params, workdir):
    """ModelParams (a dataclass of scalars, arrays and None) -> NPZ plus the JSON field spec."""
    if not dataclasses.is_dataclass(params):
        raise TypeError(f"model parameters must be a dataclass, not {type(params).__name__}")
    arrays, spec = {}, {}
    for f in dataclasses.fields(params):
        v = getattr(params, f.name)
        if v is None:
            spec[f.name] = "none"
        elif isinstance(v, (bool, int, float, str)):
            spec[f.name] = {"bool": "bool", "int": "int", "float": "float", "str": "str"}[
                type(v).__name__]
            arrays[f.name] = np.asarray(v)
        elif isinstance(v, (tuple, list)) and not any(dataclasses.is_dataclass(x) for x in v):
            spec[f.name] = type(v).__name__
            arrays[f.name] = np.asarray(v)
        elif isinstance(v, np.ndarray):
            spec[f.name] = "array"
            arrays[f.name] = v
        else:
            raise TypeError(f"model parameter {f.name!r} of type {type(v).__name__} cannot be "
                            "written to the run's files")
    np.savez(Path(workdir) / IN_PARAMS, **arrays)
    return spec


def _params_from_files(cls, spec, path):
    kw = {}
    with np.load(path, allow_pickle=False) as z:
        for name, kind in spec.items():
            if kind == "none":
                kw[name] = None
            elif kind in ("bool", "int", "float", "str"):
                kw[name] = {"bool": bool, "int": int, "float": float, "str": str}[kind](
                    z[name].item())
            elif kind == "tuple":
                kw[name] = tuple(z[name].tolist())
            elif kind == "list":
                kw[name] = z[name].tolist()
            else:
                kw[name] = np.array(z[name])
    return cls(**kw)


def prbs_errors_after(r, t_us):
    """PRBS7 errors counted (prbs_err_o) from the record at or after t_us to the end."""
    e = r.stat("prbs_err")
    i = int(np.searchsorted(r.times_us, t_us))
    if i >= len(e):
        raise ValueError("no record after the settling time")
    return int(e[-1] - e[i])


def rtl_sources(rtl_dir=RTL_DIR):
    """The RTL sources in RTL_SOURCES' order (packages first, each before its users: pilark_pkg
    reads pilark_tables_pkg)."""
    src = [Path(rtl_dir) / f for f in RTL_SOURCES]
    missing = [str(p) for p in src if not p.is_file()]
    if missing or not any(p.stem == TOP for p in src):
        raise FileNotFoundError(f"RTL sources missing in {rtl_dir}: {missing or TOP}")
    return src


def _runner(jobs):
    from cocotb_tools import runner as cr
    cr.MAX_PARALLEL_BUILD_JOBS = int(jobs)          # make -j (the CPU share of this work)
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    return cr.get_runner("verilator")


def _quiet_env():
    os.environ["OBJCACHE"] = ""                     # no compiler cache
    os.environ.setdefault("PYTHONDONTWRITEBYTECODE", "1")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))


PREBUILT_DIR = ROOT / "build" / "logic_sim"    # `make all` builds pilark_logic here once
DIGEST_FILE = "sources.sha256"
BUILD_ARGS = ["-Wno-fatal", "-Wno-lint", "-Wno-style", "--no-public-flat-rw"]
# Verilator's configuration file in the RTL folder (read after the arguments above): with it only
# the top module's signals are VPI-visible (rtl/pilark_logic.vlt). cocotb's runner asks for
# --public-flat-rw, every signal of every instance writable through VPI, which keeps Verilator from
# optimising them; the benches read and write pilark_logic's ports only. Measured on the cdr bench's
# case lock_p200_00 at tt alone (2026-12-22, perf sampling of the whole run): the Verilated model's
# share of the case's CPU from 27 % to 11 %, every figure and every array of the run the same.
VLT_FILE = "pilark_logic.vlt"


def sources_digest(rtl_dir=RTL_DIR) -> str:
    """SHA-256 over what a build of pilark_logic is made from: each RTL source's name and bytes
    (rtl_sources' order) and the Verilator configuration file's (VLT_FILE), the build's
    arguments, Verilator's version and cocotb's version. A build whose recorded digest equals this
    one was made from the same sources by the same tools."""
    import hashlib
    import subprocess
    import cocotb
    h = hashlib.sha256()
    for p in rtl_sources(rtl_dir) + [Path(rtl_dir) / VLT_FILE]:
        data = p.read_bytes()
        h.update(f"{p.name}\0{len(data)}\0".encode())
        h.update(data)
    ver = subprocess.run(["verilator", "--version"], capture_output=True, text=True, check=True)
    h.update(("\0".join([TOP, *BUILD_ARGS, ver.stdout.strip(), cocotb.__version__])).encode())
    return h.hexdigest()


def prebuilt(rtl_dir=RTL_DIR, prebuilt_dir=PREBUILT_DIR):
    """The build that `make all` made (prebuilt_dir), when its recorded digest equals
    sources_digest(rtl_dir) and its executable is there; else None (a patched or edited RTL, a
    missing or garbled digest file: the caller builds its own)."""
    d = Path(prebuilt_dir)
    f = d / DIGEST_FILE
    if not (f.is_file() and (d / TOP).is_file()):
        return None
    try:
        rec = f.read_text().split()
    except (OSError, UnicodeDecodeError):
        return None
    if len(rec) != 1 or rec[0] != sources_digest(rtl_dir):
        return None
    return d.resolve()


def build(build_dir, rtl_dir=RTL_DIR, jobs=2, reuse=True):
    """A Verilator build of pilark_logic from rtl_dir: the one `make all` made (`prebuilt`) when it
    was made from the same sources and tools and `reuse` is set, else a new build into build_dir
    (its log in build_dir/build.log). Returns the build's folder. Raises RuntimeError when the
    build fails."""
    _quiet_env()
    if reuse:
        pre = prebuilt(rtl_dir)
        if pre is not None:
            print(f"training: the logic's build of `make all` ({pre}), made from these sources",
                  flush=True)
            return pre
    bdir = Path(build_dir).resolve()
    bdir.mkdir(parents=True, exist_ok=True)
    try:
        _runner(jobs).build(sources=rtl_sources(rtl_dir), hdl_toplevel=TOP, build_dir=bdir,
                            always=True, timescale=("1ns", "1ps"),
                            build_args=list(BUILD_ARGS) + [str(Path(rtl_dir).resolve() / VLT_FILE)],
                            log_file=bdir / "build.log")
    except (RuntimeError, SystemExit) as e:
        raise RuntimeError(f"Verilator build of {TOP} failed ({e}); see {bdir / 'build.log'}")
    if not (bdir / TOP).is_file():
        raise RuntimeError(f"Verilator build left no {TOP} executable in {bdir}")
    return bdir


def make_prebuilt(out=PREBUILT_DIR, rtl_dir=RTL_DIR, jobs=2) -> Path:
    """`make all`'s build: a new build into out, then its digest (written last, so an interrupted
    build is never taken for a finished one)."""
    out = Path(out)
    (out / DIGEST_FILE).unlink(missing_ok=True)
    digest = sources_digest(rtl_dir)
    build(out, rtl_dir, jobs, reuse=False)
    (out / DIGEST_FILE).write_text(digest + "\n")
    return out


def run_cocotb(build_dir, module, testcase, workdir, env, seed=1, jobs=2):
    """Run cocotb test `testcase` of `module` (importable from sys.path) on the build in
    build_dir, in workdir (sim.log, results.xml there). Raises RuntimeError unless exactly that
    one test ran and passed."""
    _quiet_env()
    wd = Path(workdir).resolve()
    xml = wd / "results.xml"
    xml.unlink(missing_ok=True)
    try:
        _runner(jobs).test(test_module=module, hdl_toplevel=TOP, testcase=testcase,
                           hdl_toplevel_lang="verilog", build_dir=Path(build_dir).resolve(),
                           test_dir=wd, results_xml=str(xml), seed=int(seed),
                           extra_env=dict(env), log_file=wd / "sim.log",
                           timescale=("1ns", "1ps"))
    except SystemExit as e:
        raise RuntimeError(f"simulation of {TOP} failed (exit {e.code}); see {wd / 'sim.log'}")
    from cocotb_tools.check_results import get_results
    ntests, nfail = get_results(xml)
    if ntests != 1 or nfail != 0:
        raise RuntimeError(f"cocotb test {module}.{testcase}: {nfail} of {ntests} failed; "
                           f"see {wd / 'sim.log'}")


def train(params, ctle, workdir, words, seed, overrides=None, *, build_dir=None,
          record_every=16, hold_us=None, jobs=2, rtl_dir=RTL_DIR, regmap=None, cdr=None,
          refclk_hz=None, refclk_ppm=None, writes_at=None):
    """Run the logic closed around the model for `words` 1 GHz words from reset.

    params: pilark.model.decide.ModelParams (or a stand-in: the model class is taken from the module
    that defines type(params)); ctle: (rd, cd) written to the CTLE register after reset;
    workdir: this run's folder; seed: the model's seed; overrides: {register name: value}
    written after the CTLE code (names of pilark.logic.regmap); build_dir: a folder made by `build`
    (else the run builds into workdir/sim_build); cdr: a CdrSetup to close the clock recovery
    around pilark.model.phase.PhaseLaneModel (params then a pilark.model.phase.PhaseParams; the module's
    docstring); refclk_hz, refclk_ppm: the reference clock (pilark.model.stated's unless given; with
    `cdr` its refclk_ppm is used); writes_at: register writes during the run, [(word, {register:
    {field: value}})] (as `overrides`; each at that word, as software would make it, held over
    two words so that one clk_i edge takes it; the register turn's reads of those words are
    skipped). Returns a TrainResult; raises RuntimeError when the simulation crashes or did not
    run all its words."""

    refclk_hz = stated.REFCLK_HZ if refclk_hz is None else float(refclk_hz)
    refclk_ppm = stated.REFCLK_PPM if refclk_ppm is None else float(refclk_ppm)
    if not (np.isfinite(refclk_hz) and refclk_hz > 0 and np.isfinite(refclk_ppm)):
        raise ValueError("train: the reference clock needs a frequency > 0 and a finite ppm")
    words = int(words)
    if words < 2 * record_every:
        raise ValueError(f"train: {words} words is too short a run")
    rd, cd = (int(x) for x in ctle)
    if not (0 <= rd < 8 and 0 <= cd < 8):
        raise ValueError(f"train: CTLE code {ctle} outside 0..7")
    model_params = params
    if cdr is not None:
        if not isinstance(cdr, CdrSetup):
            raise TypeError("train: cdr must be a CdrSetup")
        if not isinstance(params, phase.PhaseParams):
            raise TypeError("train: with the clock recovery the parameters must be a "
                            "pilark.model.phase.PhaseParams (the model with its pulse response)")
        model_params = params.model
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    for f in (OUT_NPZ, "results.xml", IN_CDR):
        (wd / f).unlink(missing_ok=True)
    writes = register_writes(rd, cd, overrides or {}, regmap)
    late = []
    for w, ovr in (writes_at or ()):
        w = int(w)
        if not 0 < w < words // 2:
            raise ValueError(f"train: a write at word {w} outside the run's first half")
        for addr, data in register_writes(rd, cd, ovr, regmap)[1:]:
            late.append((w, addr, data))
    late.sort()
    if any(b[0] - a[0] < 3 for a, b in zip(late, late[1:])):
        raise ValueError("train: writes during the run need at least 3 words between them")
    cfg = {"model_module": type(model_params).__module__,
           "model_class": type(model_params).__name__,
           "params": _params_to_files(model_params, wd), "seed": int(seed), "words": words,
           "record_every": int(record_every), "reset_ns": RESET_NS, "writes": writes,
           "status_addrs": status_addresses(regmap), "dump": all_registers(regmap),
           "refclk_hz": float(refclk_hz), "refclk_ppm": float(refclk_ppm), "writes_at": late}
    if cdr is not None:
        cfg["cdr"] = cdr.spec()
        cfg["status_addrs"] = status_addresses(regmap, cdr=True)
        np.savez(wd / IN_CDR, t=params.t, p=params.p, dco_f=cdr.table.f)
    (wd / IN_JSON).write_text(json.dumps(cfg, indent=1))
    bdir = build(wd / "sim_build", rtl_dir, jobs) if build_dir is None else Path(build_dir).resolve()
    t0 = time.time()
    run_cocotb(bdir, "pilark.logic.training", "closed_loop", wd, {"PILARK_TRAIN_DIR": str(wd)},
               seed, jobs)
    if not (wd / OUT_NPZ).is_file():
        raise RuntimeError(f"closed-loop run wrote no {OUT_NPZ}; see {wd / 'sim.log'}")
    r = TrainResult.load(wd / OUT_NPZ)
    if r.words != words or r.times_us[-1] * 1e3 < words:
        raise RuntimeError(f"closed-loop run ended at {r.times_us[-1]} us, not after {words} "
                           "words")
    if (cdr is not None) != r.has_cdr or (cdr is not None and r.word_phase.size != words):
        raise RuntimeError("closed-loop run: the clock recovery's record is missing or short")
    r.wall_s = time.time() - t0
    st, sc, sn = r.settle_trace()
    try:
        r.settle_us = settle.settle_us(st, sc, hold_us=hold_us)
    except settle.NotSettledError as e:
        r.settle_us = float("nan")
        r.settle_note = str(e).replace(f"code {e.code} ", f"code {e.code} ({sn[e.code]}) ", 1)
    r.save(wd / "train_result.npz")
    return r


# ---------------------------------------------------------------------------------------------
# The register map (pilark.logic.regmap, generated into rtl/pilark_regmap_pkg.sv)

# Registers read back in turn through the register port, one a word (reads are combinational:
# the address is set on a falling edge of clk_1g_i and the word read on the next one).
STATUS_REGS = ["STATUS", "FAIL", "SAT_SLICE", "CAL_TIME", "BUBBLES", "PRBS_ERR"]
SIGNED_FIELDS = {("TRIM", "trim"), ("TH", "word")}


def _regmap(regmap=None):
    return importlib.import_module(regmap or "pilark.logic.regmap")


def _split_name(key):
    """'TH[7]' -> ('TH', 7); 'OVR' -> ('OVR', 0)."""
    key = str(key).strip()
    if key.endswith("]") and "[" in key:
        name, idx = key[:-1].split("[", 1)
        return name.strip(), int(idx)
    return key, 0


def register_writes(rd, cd, overrides, regmap=None):
    """[(address, data)]: the CTLE code, then each override in order.

    overrides: {register: {field: value}} (or a list of such pairs), register 'NAME' or
    'NAME[i]' for an array. Fields not named keep their reset value where they are 'rw', and
    are 0 otherwise; TRIM.trim and TH.word take signed values (-63..63)."""
    rm = _regmap(regmap)
    out = [(rm.address("CTLE"), rm.encode("CTLE", rd=int(rd), cd=int(cd)))]
    items = overrides.items() if isinstance(overrides, dict) else list(overrides)
    for key, fields in items:
        name, idx = _split_name(key)
        reg = rm.register(name)
        vals = {f.name: f.reset for f in reg.fields if f.access == "rw"}
        for fname, v in dict(fields).items():
            f = reg.field(fname)
            v = int(v)
            if (name, fname) in SIGNED_FIELDS:
                if not -63 <= v <= 63:
                    raise ValueError(f"{key}.{fname} = {v} outside -63..63")
                v &= (1 << f.width) - 1
            vals[fname] = v
        out.append((rm.address(name, idx), rm.encode(name, **vals)))
    return [(int(a), int(d)) for a, d in out]


def status_addresses(regmap=None, cdr=False):
    """Addresses of the registers read in turn: STATUS_REGS, then CDR_STATUS_REGS when `cdr`."""
    rm = _regmap(regmap)
    return [int(rm.address(n)) for n in STATUS_REGS + (CDR_STATUS_REGS if cdr else [])]


def all_registers(regmap=None):
    """[(label, address)] of every register, 'NAME' or 'NAME[i]' for an array."""
    rm = _regmap(regmap)
    out = []
    for r in rm.REGISTERS:
        for i in range(r.count):
            out.append((r.name if r.count == 1 else f"{r.name}[{i}]", int(r.offset + i)))
    return out


# ---------------------------------------------------------------------------------------------
# Simulator side

try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.simtime import get_sim_time
    from cocotb.triggers import FallingEdge, RisingEdge
except ImportError:                                    # the host side needs no cocotb import
    cocotb = None


def _uint(h):
    """A port's value as an unsigned integer; raises ValueError on X or Z (or any bit that is
    not 0 or 1). Read as the handle's own value getter reads it (the simulator's binary string,
    most significant bit first), without building cocotb's LogicArray on every word."""
    return int(h._handle.get_signal_val_binstr(), 2)


if cocotb is not None:
    @cocotb.test()
    async def closed_loop(dut):
        wd = Path(os.environ["PILARK_TRAIN_DIR"])
        cfg = json.loads((wd / IN_JSON).read_text())
        mod = importlib.import_module(cfg["model_module"])
        params = _params_from_files(getattr(mod, cfg["model_class"]), cfg["params"],
                                    wd / IN_PARAMS)
        ccfg = cfg.get("cdr")
        if ccfg is None:
            model = mod.LaneModel(params, seed=cfg["seed"])
        else:
            with np.load(wd / IN_CDR, allow_pickle=False) as z:
                pp = phase.PhaseParams(params, z["t"], z["p"])
                table = phase.DcoTable(z["dco_f"])
            sup = sens = None
            if "supply" in ccfg:
                sup = phase.SupplyWave.from_spec(ccfg["supply"])
                sens = phase.SupplySensitivity(*ccfg["supply_sens"])
            model = phase.PhaseLaneModel(pp, table, ppm=ccfg["ppm"], sj_uipp=ccfg["sj_uipp"],
                                         sj_hz=ccfg["sj_hz"], phase0_ui=ccfg["phase0_ui"],
                                         seed=cfg["seed"], sj_theta=ccfg["sj_theta"],
                                         dco_jitter_s=ccfg["dco_jitter_s"], supply=sup,
                                         supply_sens=sens,
                                         slice_skew_ui=ccfg["slice_skew_ui"])
        CodeWord = mod.CodeWord
        nwords, every = cfg["words"], cfg["record_every"]

        dut.rst_ni.value = 0
        dut.therm_i.value = 0
        dut.err_i.value = 0
        dut.edge_i.value = 0
        dut.reg_we_i.value = 0
        sa = cfg["status_addrs"]
        dut.reg_addr_i.value = sa[0]
        dut.reg_wdata_i.value = 0
        # The reference clock (refclk_i, where the logic has it): floor(2 f_ref t) mod 2 set on
        # every falling edge of clk_1g_i, t the receiver's time at that edge: with the clock
        # recovery the sum of the DCO's periods (4 a word at the code read at each edge, its
        # supply term included: the model's t_rx once the loop below runs, and the same sum
        # here before it), without it the bench's 1 ns a word.
        try:
            refclk = dut.refclk_i
        except AttributeError:
            refclk = None
        f_ref = cfg["refclk_hz"] * (1 + (ccfg["refclk_ppm"] if ccfg else cfg["refclk_ppm"]) / 1e6)
        # "lvl": the level last written (a write of the same level again is left out: the port
        # holds it)
        rc_state = {"t": 0.0, "main": False, "lvl": 0}
        if refclk is not None:
            refclk.value = 0

        async def refclk_before_loop():
            while True:
                await FallingEdge(dut.clk_1g_i)
                if rc_state["main"]:
                    return
                if refclk is not None:
                    lvl = phase.refclk_level(rc_state["t"], f_ref)
                    if lvl != rc_state["lvl"]:
                        refclk.value = lvl
                        rc_state["lvl"] = lvl
                if ccfg is None:
                    rc_state["t"] += 1e-9
                else:
                    f = model.dco.freq((_uint(dut.dco_coarse_o) << 8) | _uint(dut.dco_fine_o))
                    if model.supply is not None:
                        f *= 1.0 + model.supply.frac(rc_state["t"], model.supply_sens)
                    rc_state["t"] += 4.0 / f

        cocotb.start_soon(refclk_before_loop())
        # the clocks toggled by the simulator interface (impl "gpi", cocotb's C++ clock) rather
        # than by a Python task: the same edges at the same times, without three Python task
        # resumptions a word
        Clock(dut.clk_1g_i, 1, unit="ns", impl="gpi").start(start_high=True)
        Clock(dut.clk_i, 2, unit="ns", impl="gpi").start(start_high=True)
        for _ in range(cfg["reset_ns"]):
            await FallingEdge(dut.clk_1g_i)
        dut.rst_ni.value = 1
        t_rst = get_sim_time(unit="ns")
        # The reset synchronisers (pilark_rst_sync, two flops a clock) hold the register block
        # in reset through the first clk_i edges after the release: a write taken on the first
        # edge is lost (docs/logic.md, "Clocks and reset"). Let WRITE_WAIT_EDGES pass first.
        for _ in range(WRITE_WAIT_EDGES):
            await RisingEdge(dut.clk_i)

        # register writes: set up on clk_i's falling edge, taken on its next rising edge
        for addr, data in cfg["writes"]:
            await FallingEdge(dut.clk_i)
            dut.reg_we_i.value = 1
            dut.reg_addr_i.value = addr
            dut.reg_wdata_i.value = data
            await RisingEdge(dut.clk_i)
        await FallingEdge(dut.clk_i)
        dut.reg_we_i.value = 0
        dut.reg_addr_i.value = sa[0]

        h = [dut.cal_o, dut.tap_o, dut.th_sign_o, dut.th_mag_o, dut.iir_m_o, dut.iir_r_o,
             dut.iir_c_o]
        hx = [dut.ctle_rd_o, dut.ctle_cd_o]
        hs = [dut.cal_done_o, dut.fail_o, dut.prbs_lock_o, dut.prbs_err_o]
        if ccfg is not None:
            hs.append(dut.cdr_lock_o)
            hd = [dut.dco_coarse_o, dut.dco_fine_o]
            wph = np.zeros(nwords)
            wcode = np.zeros(nwords, dtype=np.int64)
            wlock = np.zeros(nwords, dtype=np.int64)
            wslip = np.zeros(nwords, dtype=np.int64)
            wref = np.zeros(nwords, dtype=np.int64)
            wtrx = np.zeros(nwords)
            cdr_rec = []
            t_w0 = None
            fifo = [(0, 0, 0)] * int(ccfg["decision_delay"])   # DECISION_DELAY_WORDS
        rdata = dut.reg_rdata_o
        regs = [0] * len(sa)
        k_reg = 0
        dump = cfg["dump"]                     # every register, read in the last words
        w_dump = nwords - len(dump)
        if w_dump < nwords // 2:
            raise ValueError(f"{nwords} words leave no room to read {len(dump)} registers")
        dump_val = []
        late = {int(w): (int(a), int(d)) for w, a, d in cfg.get("writes_at", [])}
        writing = 0                            # words left of a write in progress
        no_data = bool(ccfg.get("no_data", False)) if ccfg is not None else False
        idle0, idle1 = (ccfg.get("idle_words") or (0, 0)) if ccfg is not None else (0, 0)
        noise = None
        if ccfg is not None and ccfg.get("noise_seed") is not None:
            noise = np.random.default_rng(int(ccfg["noise_seed"]))
        t_rec, c_rec, s_rec, sh_rec = [], [], [], []
        block = []
        last_raw, cw, row = None, None, None
        clk1g = FallingEdge(dut.clk_1g_i)
        # the ports the loop drives and reads every word, looked up once
        therm_h, err_h, edge_h = dut.therm_i, dut.err_i, dut.edge_i
        we_h, addr_h, wdata_h = dut.reg_we_i, dut.reg_addr_i, dut.reg_wdata_i
        lock_h = dut.cdr_lock_o if ccfg is not None else None
        h_bin = [x._handle.get_signal_val_binstr for x in h]
        rc_state["main"] = True
        for w in range(nwords):
            await clk1g
            if w == 0 and ccfg is not None:
                model.t_rx = rc_state["t"]
            t_now = model.t_rx if ccfg is not None else rc_state["t"] + w * 1e-9
            lvl = phase.refclk_level(t_now, f_ref)
            if refclk is not None and lvl != rc_state["lvl"]:
                refclk.value = lvl
                rc_state["lvl"] = lvl
            raw = tuple([int(f(), 2) for f in h_bin])     # as _uint, each code port
            changed = raw != last_raw
            if changed:
                cal, taps, th, m, r, c = unpack_codes(*raw)
                cw = CodeWord(cal=cal, tap=taps, th=th, iir_m=m, iir_r=r, iir_c=c)
                row = [cal] + taps + th + [m, r, c] + [_uint(x) for x in hx]
                last_raw = raw
            if ccfg is None:
                therm, err, edge = model.step(cw)
            else:
                coarse, fine = _uint(hd[0]), _uint(hd[1])
                dco = (coarse << 8) | fine
                fifo.append(model.step(cw, dco))
                therm, err, edge = fifo.pop(0)
                if no_data or idle0 <= w < idle1:
                    therm = err = edge = 0
                elif noise is not None:
                    therm, err, edge = noise_word(noise)
                wph[w] = model.last_phases[0]
                wcode[w] = dco
                wslip[w] = model.slips
                wref[w] = lvl
                wtrx[w] = t_now
                wlock[w] = _uint(lock_h)
                if t_w0 is None:
                    t_w0 = (get_sim_time(unit="ns") - t_rst) * 1e-3
            therm_h.value = int(therm)
            err_h.value = int(err)
            edge_h.value = int(edge)
            block.append((therm, err, edge))
            if w in late:
                # a write during the run: set up on this falling edge of clk_1g_i and held two
                # words, so that exactly one rising edge of clk_i takes it
                we_h.value = 1
                addr_h.value, wdata_h.value = late[w]
                writing = 2
            elif writing:
                writing -= 1
                if writing == 0:
                    we_h.value = 0
                    addr_h.value = sa[k_reg]   # read again a word later
            elif w < w_dump:
                regs[k_reg] = _uint(rdata)             # the register addressed a word ago
                k_reg = (k_reg + 1) % len(sa)
                addr_h.value = sa[k_reg] if w + 1 < w_dump else dump[0][1]
            else:                                      # dump[w - w_dump] was addressed
                dump_val.append(_uint(rdata))
                k = w - w_dump + 1
                if k < len(dump):
                    addr_h.value = dump[k][1]
            if changed or (w + 1) % every == 0 or w == nwords - 1:
                t_rec.append((get_sim_time(unit="ns") - t_rst) * 1e-3)
                c_rec.append(list(row))
                s_rec.append([_uint(x) for x in hs] + regs)
                sh_rec.append(decision_shares(block))
                block = []
                if ccfg is not None:
                    cdr_rec.append([model.phase_ui, model.slips, model.skipped, model.repeated,
                                    coarse, fine])
        extra = {}
        if ccfg is not None:
            extra = dict(cdr_names=np.array(CDR_NAMES), cdr=np.array(cdr_rec, dtype=float),
                         word_phase=wph, word_code=wcode, word_lock=wlock, word_t0_us=t_w0,
                         word_slips=wslip, word_refclk=wref, word_t_rx=wtrx)
        np.savez(wd / OUT_NPZ, times_us=np.array(t_rec), names=np.array(CODE_NAMES),
                 codes=np.array(c_rec, dtype=np.int64),
                 status_names=np.array(status_names(ccfg is not None)),
                 status=np.array(s_rec, dtype=np.int64),
                 shares=np.array(sh_rec), words=nwords, wall_s=0.0,
                 reg_names=np.array([d[0] for d in dump]), reg_values=np.array(dump_val),
                 refclk_driven=int(refclk is not None), **extra)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Build pilark_logic's Verilator simulator once "
                                 "(make all), with the digest of its sources")
    ap.add_argument("--prebuild", default=str(PREBUILT_DIR), help="the build's folder")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    out = make_prebuilt(a.prebuild, jobs=a.jobs)
    print(f"training: built {TOP} into {out} ({(out / DIGEST_FILE).read_text().strip()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
