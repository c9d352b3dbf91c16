"""The `mismatch` command bench: twenty samplers with drawn thresholds, trimmed by the logic's own
offset trim, decision by decision on the transistors.

Run by the sign-off tool once per corner (`python -m pilark.benches.mismatch`). For each seed of
SEEDS:

1. The draws. NumPy's generator with that seed draws one `delvtrand` (BSIM-CMG's instance
   threshold shift) for every transistor of the lane, sigma = `sigma_vt(nfin)`: the
   specification's 20 mV for two fins, falling as 1/sqrt(nfin/2). ASAP7 has no mismatch models,
   so the bench writes a per-instance copy of the netlists (the corner's $SIGNOFF_NETLIST,
   circuits/rx_slice.sp, circuits/rx_lane.sp): one subcircuit per instance, each device line as
   in the schematic with `delvtrand=VALUE` added; devices keep their names (`instance_copies`).
   Within a seed, every fin-count group of at least MATCH_MIN devices is centred and scaled to a
   unit sample deviation before the sigma is applied (moment matching), so that each seed
   realises the specification's sigma exactly where a sample deviation means something: a plain
   draw's sample deviation of the 245 two-fin devices scatters by about 4.5 % around 20 mV and
   would put the drawn mismatch under the specification's in about half of all seeds. Smaller
   groups (the CTLE's and summers' large devices) are plain draws.
2. The deck (`trim_deck`): the whole lane (termination, CTLE with `cal` high so that its inputs
   are shorted to their common mode, four summers with their twenty samplers and latches, the
   IIR mux, eight clkbufs, bias), FIR taps and IIR amplitude 0, every threshold word equal to the
   sampler's trim code (the adapted thresholds are 0 during the trim: rtl/pilark_trim.sv,
   rtl/pilark_seq.sv), the pads held at their rest voltage (from an .op of the lane without
   mismatch) by the bench's source through 50 ohm, no data; the eight clock phases from bench
   sources through 50 ohm as in the lane deck; each latch output loaded by its deser4's first
   stage as in the lane deck (bench.deser_loads; those devices get no draws, see trim_deck).
3. The trim: rtl/pilark_trim.sv in Icarus (`RtlTrim`), replayed from reset with the decision
   history so far. Each window of the RTL asks for a code set (twenty signed trim codes); the
   bench simulates the transistors at those codes for DECISIONS decisions of every sampler,
   reads the twenty latches and feeds the counts back as the RTL's `ones_i`. ngspice's
   transient is noiseless, so every decision at one code is the same: the counts of the
   DECISIONS simulated decisions are repeated over the RTL's 256-decision window (8 decisions a
   sampler in each 500 MHz cycle). The bench checks at every window that the RTL's replay asks
   for the codes it simulated before, and raises when it does not.
4. The figures, in mV at the sampler input (the summer output), from the transistors: the
   threshold DAC's transfer is measured in this bench at this corner (pilark.benches.blocks.sampler_dc,
   on one sampler without mismatch); a sampler's decision flips between two adjacent codes
   (bracketed by the trim's own windows, `bracket`; where they leave a sampler unbracketed, the
   bench simulates windows of its own at the neighbour code, at most MAX_WINDOWS in all):
   the offset before trim is minus the DAC's shift at the bracket's middle, and the residual after
   trim is bounded by the DAC step across the bracket (`residual_bound`): the flip lies inside
   the bracket and the trimmed code is one end of it. The residual printed is that bound, not an
   interpolation.
5. The offset at the lane's outer codes (`outer_sweep`). The trim sets every sampler at threshold
   code 0 with the taps at 0; a data sampler decides at its trained word, where the part of its
   offset that follows the codes (the threshold DAC's and the FIR tap DAC's devices against the
   input pair's tails, their current ratio) is not trimmed. After its trim, each seed runs one DC
   sweep in its own folder (pilark.benches.thresholds.sweep_deck, track mode, the input swept symmetric
   about the common mode of slice a's summer output in the bench's .op of the lane without
   mismatch, nominal_op; the FIR pairs at static CML levels) holding the twelve data samplers'
   drawn copies (instance_copies' subcircuits, cml_sampler__xs<slice>_xd<k>, with this seed's
   values) and the undrawn cml_sampler, at the lane's codes: the slice's tap code and the word of
   the sampler's place (bottom, middle, top; pilark.model.stated.LANE_OUTER_CODES, typed from a lane run:
   the benches share no results) plus the sampler's trimmed code (outer_word; the sign port high
   for a positive word, as pilark.benches.fixtures.Codes ties it), at previous levels 0..3; and the drawn
   copies at their trim codes with tap 0, the undrawn one at code 0 with tap 0. Of each data
   sampler, at each level L,
       d(L) = [vth_drawn(word, L) - vth_undrawn(outer, L)] - [vth_drawn(trim, tap 0) - vth_undrawn(0, tap 0)]
   is the offset that the outer code adds to the one left at code 0 (`outer_shifts`), and the
   residual at the outer code is bounded by residual_bound at the trim code plus max |d| over
   the levels (`outer_figures`). The word set is the one the logic's threshold-word engine sends:
   the code nearest the sum of the two codes' ROM values (rtl/pilark_thword.sv, `logic_word`; the
   ROM is the stated tt table at every corner, as in the logic); the log names each sampler where
   the plain sum of the codes differs. The drawn copies
   sit on the sweep's undrawn bias block (the lane's drawn bias and summers are not in the deck);
   the reference cancels what is common to both codes. d also holds the DAC's own curve: where the
   DAC compresses, the trim's codes step less at a large word than at code 0; the log gives that
   part from sampler_dc's table at tap 0 (`dac_curve_part`), and the largest |d| less it.

Cost, and the choice of one ngspice run a window. Each window is its own run from an operating
point at that window's codes (tied to the rails as in the lane deck), clocked until every
sampler has made DECISIONS decisions after SKIP_EDGES valid edges (read_instants): 1.07 ns of
transient. Measured on this machine (2026-12-19, tt, seed 1, shared with other work): the
lane's .op takes 4 to 9 s and its transient about 40 to 70 s per ns; with 0.82 ns a window (no
skipped edge) the seven windows took 287 s. The continuous alternative was timed on the same
seven windows' codes written as PWL code sources (15 ps edges) into one 5.25 ns transient, 0.75
ns a window with decisions read from 150 ps after each code change: 203 s. But in its last three
windows (codes within a few LSB of the flips) 11 of 60 sampler verdicts differed from the runs
from an operating point, whose decisions stayed the same over 3.2 ns (11 to 12 decisions each;
an experiment beside the bench, not part of it): after a code step, 150 ps is not enough
for a sampler within an LSB of its flip, and a longer settle per window takes back most of the
30 %. It would also need ngspice driven interactively (`stop`, `alter`, `resume`) to set codes
that the RTL chooses during the run, with ideal steps on the code nets. So the bench runs one
deck per window. With 1.07 ns a window, two seeds side by side (JOBS = 2) took 5.6 / 4.7 min at
tt / ss (signoff sim, 2026-12-19; 7 windows of about 40 s, after the .op and DC bench), and ff
with one process (PILARK_JOBS=1) 10.9 min: inside the 12 minutes a corner aimed at for this
bench (those runs had the latches loaded by 0.5 fF; with the deser4 first stages, tt took 8.5 min
beside other benches, residual 2.52 mV, before trim 48.5 mV). A third seed would need a third ngspice process or another round of seven windows, so
the seed list holds two. The windows' transients run on KLU (pilark.benches.spice.KLU): at tt the whole
bench on KLU asked and read the same codes and decisions in all 14 windows and printed the same
figures in 1305 CPU seconds against 1467 (signoff sim, 2026-12-19, beside other work). One
decision a window (0.82 ns in place of 1.07 ns) was not taken: at tt seed 2 split two windows (a
sampler read one of its two decisions high), so a shorter window would change what the trim sees
near a flip.
A window whose run on KLU fails (at ff, seed 1, window 1 of the clean-clone CI run of d5a1c89,
its operating point) is run once more on the default solver in files of its own
(`simulate_window`), and logged; a failure there fails the bench.
The sweep at the outer codes (step 5) is one DC run a seed after its trim, beside the other seed's
last windows: 85 sampler instances with the stated codes (the twelve copies at four levels and at
their trim codes, 25 undrawn combinations). On circuits/cml_sampler.sp with its steered threshold
DAC (signoff sim, 2026-12-22, beside other work) it took 30 and 17 s of wall at tt and 12 and
12 s at ss (seeds 1 and 2), and the bench ended 20 s (tt) and 12 s (ss) later than its last
trim window: 285 s of wall and 546 CPU seconds in all at tt, 311 s and 591 at ss. Most of the
sweep is its first operating point (the noopiter note in outer_deck).

It prints, in `name = number` lines: residual_offset_mv, offset_before_trim_mv (worst of 20
samplers over all seeds), samplers_trimmed (samplers drawn and trimmed in every seed with no
saturation), sigma_2fin_mv (np.std of the two-fin values written into the netlists), seeds,
residual_outer_mv (step 5's residual at the outer codes, worst of the trimmed data samplers, their
four levels and the seeds), outer_shift_max_mv (the largest |d| of every data sampler, level and
seed), and per seed its worst figures. Progress and the plain statement that each window's counts
are a few simulated decisions repeated go to stderr. It exits non-zero when a simulation fails
or the RTL and the bench disagree.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilark.model.stated import lane_outer_codes, LANE_OUTER_CODES_RUN
from pilark.logic import regmap
from pilark.benches import measure, thresholds
from pilark.benches.blocks import sampler_dc
from pilark.benches.fixtures import (Codes, default_nets, deser_clock, deser_loads, lane_instance,
                                     levels_includes, log as bench_log, R_CLK, SAMPLERS, SLICES,
                                     T_STEP, UI)
from pilark.benches.lanerun import phase_lines
from pilark.benches.measure import SimulationError
from pilark.benches.spice import code_bits, Corner, jobs, KLU, measures, ROOT, run, tie

SIGMA_2FIN = 0.020        # V, the specification's threshold sigma for a two-fin device
MATCH_MIN = 16            # fin-count groups of at least this many devices in a seed are moment-matched


def log(msg: str) -> None:
    """Progress to stderr as it goes, stamped with the bench's wall and CPU seconds (pilark.benches.fixtures.log)."""
    bench_log(msg, "mismatch")


# ---------------------------------------------------------------------------------------------
# 1. The draws and the per-instance netlist copy

def sigma_vt(nfin: int) -> float:
    """Threshold sigma of a device of `nfin` fins: 20 mV for two fins, falling as 1/sqrt(nfin/2)."""
    if isinstance(nfin, bool) or int(nfin) != nfin or nfin < 1:
        raise ValueError("nfin must be a positive integer, got %r" % (nfin,))
    return SIGMA_2FIN / math.sqrt(nfin / 2.0)


def logical_lines(text: str) -> list[str]:
    """SPICE logical lines: continuation lines (`+`) joined, comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError("continuation line with nothing to continue: %r" % raw)
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text: str) -> dict[str, list[str]]:
    """Subcircuit name (lower case) -> its logical lines, `.subckt` line first, `.ends` last."""
    subs: dict[str, list[str]] = {}
    cur: list[str] | None = None
    name = ""
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError("nested .subckt %s inside %s" % (line.split()[1], name))
            parts = line.split()
            if len(parts) < 2:
                raise ValueError(".subckt line without a name: %r" % line)
            name = parts[1].lower()
            if name in subs:
                raise ValueError("subcircuit %s defined twice" % name)
            cur = [line]
        elif low.startswith(".ends"):
            if cur is None:
                raise ValueError(".ends without .subckt")
            cur.append(line)
            subs[name] = cur
            cur = None
        elif cur is not None:
            cur.append(line)
    if cur is not None:
        raise ValueError("subcircuit %s has no .ends" % name)
    return subs


_NFIN = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.I)


def is_device(line: str) -> bool:
    """A transistor line (the kit's OSDI BSIM-CMG: every transistor line starts with N)."""
    return line[:1] in "nNmM"


def device_nfin(line: str) -> int:
    m = _NFIN.search(line)
    if not m:
        raise ValueError("device line without nfin: %r" % line)
    v = float(m.group(1))
    if v != int(v) or v < 1:
        raise ValueError("device line with a bad nfin: %r" % line)
    return int(v)


def instance_cell(line: str) -> str:
    """The subcircuit an X line instantiates (its last token that is not a parameter)."""
    toks = [t for t in line.split() if "=" not in t]
    if len(toks) < 2:
        raise ValueError("instance line without a subcircuit: %r" % line)
    return toks[-1].lower()


@dataclass(frozen=True)
class Device:
    path: str      # hierarchical name, e.g. xlane.xsa.xd1.na1
    cell: str      # the leaf cell that holds it
    nfin: int
    line: str      # its line in the schematic


def walk(subs: dict[str, list[str]], top: str, top_path: str):
    """Instances (path, cell) and devices of the hierarchy under `top`, in netlist order."""
    instances: list[tuple[str, str]] = []
    devices: list[Device] = []

    def rec(cell: str, path: str, depth: int) -> None:
        if cell not in subs:
            raise ValueError("subcircuit %s (instance %s) is not defined" % (cell, path))
        if depth > 10:
            raise ValueError("hierarchy deeper than 10 levels at %s" % path)
        instances.append((path, cell))
        for line in subs[cell][1:-1]:
            if line[:1] in "xX":
                rec(instance_cell(line), path + "." + line.split()[0].lower(), depth + 1)
            elif is_device(line):
                if re.search(r"\bdelvtrand\s*=", line, re.I):
                    raise ValueError("device already carries delvtrand: %r" % line)
                devices.append(Device(path + "." + line.split()[0].lower(), cell, device_nfin(line), line))

    rec(top, top_path, 0)
    return instances, devices


def copy_name(cell: str, path: str, top_path: str) -> str:
    """The per-instance copy's subcircuit name; the top keeps its own name."""
    if path == top_path:
        return cell
    return cell + "__" + path[len(top_path) + 1:].replace(".", "_")


def draw(devices, seed: int) -> np.ndarray:
    """One delvtrand (V) per device, sigma_vt(nfin) each, from NumPy's generator with `seed`.

    Each fin-count group of at least MATCH_MIN devices is centred and scaled to a unit sample
    deviation (moment matching, the module's docstring says why); smaller groups are plain."""
    rng = np.random.default_rng(int(seed))
    z = rng.standard_normal(len(devices))
    nfin = np.array([d.nfin for d in devices])
    for n in np.unique(nfin):
        sel = nfin == n
        if sel.sum() >= MATCH_MIN:
            g = z[sel]
            z[sel] = (g - g.mean()) / g.std()
    return z * np.array([sigma_vt(int(n)) for n in nfin])


def instance_copies(subs: dict[str, list[str]], top: str, top_path: str, values) -> str:
    """Per-instance copies of every subcircuit under `top`, each device line with its
    `delvtrand` (values in the order of walk()'s devices). Nothing else changes: X lines name
    the child's copy, every other line is the schematic's."""
    instances, devices = walk(subs, top, top_path)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(devices),) or not np.all(np.isfinite(values)):
        raise ValueError("need %d finite delvtrand values, got shape %s" % (len(devices), values.shape))
    k = 0
    out = ["* per-instance copies of %s with drawn delvtrand (Pilark mismatch bench)" % top]
    for path, cell in instances:
        body = subs[cell]
        head = body[0].split()
        head[1] = copy_name(cell, path, top_path)
        out.append(" ".join(head))
        for line in body[1:-1]:
            if line[:1] in "xX":
                child = instance_cell(line)
                cpath = path + "." + line.split()[0].lower()
                toks = line.split()
                # replace the last non-parameter token (the subcircuit name)
                for i in range(len(toks) - 1, -1, -1):
                    if "=" not in toks[i]:
                        toks[i] = copy_name(child, cpath, top_path)
                        break
                out.append(" ".join(toks))
            elif is_device(line):
                if devices[k].path != path + "." + line.split()[0].lower():
                    raise RuntimeError("device order differs from walk(): %s" % devices[k].path)
                out.append("%s delvtrand=%.9e" % (line, values[k]))
                k += 1
            else:
                out.append(line)
        out.append(body[-1])
        out.append("")
    if k != len(devices):
        raise RuntimeError("wrote %d of %d devices" % (k, len(devices)))
    return "\n".join(out) + "\n"


def written_values(text: str) -> dict[str, float]:
    """delvtrand values in a copy, by device line (copy subcircuit name + device name)."""
    out: dict[str, float] = {}
    cur = ""
    for line in logical_lines(text):
        if line.lower().startswith(".subckt"):
            cur = line.split()[1].lower()
        elif is_device(line):
            m = re.search(r"\bdelvtrand\s*=\s*(\S+)", line, re.I)
            if not m:
                raise ValueError("device without delvtrand in the copy: %r" % line)
            key = cur + "." + line.split()[0].lower()
            if key in out:
                raise ValueError("device %s written twice" % key)
            out[key] = float(m.group(1))
    return out


def written_sigma_2fin(text: str) -> tuple[float, int]:
    """np.std (V) of the delvtrand values written on the two-fin device lines of a copy, and
    their count."""
    vals = []
    for line in logical_lines(text):
        if is_device(line) and device_nfin(line) == 2:
            m = re.search(r"\bdelvtrand\s*=\s*(\S+)", line, re.I)
            if not m:
                raise ValueError("two-fin device without delvtrand: %r" % line)
            vals.append(float(m.group(1)))
    if len(vals) < 2:
        raise ValueError("fewer than two two-fin devices in the copy")
    return float(np.std(vals)), len(vals)


# ---------------------------------------------------------------------------------------------
# 2. The deck

def trim_deck(c, includes, trims, t_stop: float, title: str, vpad=None, control=None,
              klu: bool = True) -> str:
    """The lane at trim codes `trims` (20 signed codes, sampler order q = 5 s + w), cal high,
    taps and IIR amplitude 0, pads at rest, bench clock phases; runs `t_stop` of transient and
    writes the twenty latch outputs to `<title>.txt` (or runs the `control` lines instead).

    The pads are held by the bench's source through 50 ohm at `vpad`, the pads' rest voltage
    (the termination's centre tap in the lane without mismatch, nominal_op), so that no current
    flows at rest; with vpad None, through the board's 100 nF AC coupling from a source at 0 V
    (used for the operating point alone: in a transient, the 100 nF against the fF of the lane
    made ngspice stop at 92 fs with "Timestep too small" on the source's branch, seed 1 at tt)."""

    codes = Codes(rd=CTLE_RD, cd=CTLE_CD, cal=1)
    trims = list(trims)
    if len(trims) != 20:
        raise ValueError("need 20 trim codes, got %d" % len(trims))
    for q, v in enumerate(trims):
        codes.th[(SLICES[q // 5], SAMPLERS[q % 5])] = int(v)
    lines = ["* mismatch bench: the lane at trim codes, cal high (Pilark, corner %s)" % c.name,
             ".include %s" % c.header] + [".include %s" % p for p in includes] + [
             "VDD vsup 0 {vdd}",
             "* reference current: a bench current source with 100 kohm of output resistance",
             "IREF vsup iref %g" % 20e-6, "RREF vsup iref 100k",
             "CPADP padp 0 150f", "CPADN padn 0 150f"]
    if vpad is None:
        lines += ["* pads at rest: the bench's source at 0 V through 50 ohm and the board's AC coupling",
                  "VTXP txsp 0 0", "VTXN txsn 0 0",
                  "RTXP txsp txp %g" % R_CLK, "RTXN txsn txn %g" % R_CLK,
                  "CACP txp padp 100n", "CACN txn padn 100n"]
    else:
        lines += ["* pads at rest: the bench's source at the pads' rest voltage through 50 ohm",
                  "VTXP txsp 0 %.6f" % vpad, "VTXN txsn 0 %.6f" % vpad,
                  "RTXP txsp padp %g" % R_CLK, "RTXN txsn padn %g" % R_CLK]
    deck = "\n".join(lines) + "\n" + phase_lines(T0)
    deck += lane_instance(codes, default_nets()) + "\n"
    # each latch output drives its deser4's first stage as in the lane deck (bench.deser_loads,
    # with no draws: those devices are outside the lane's instance tree). Without the master
    # keeper that deser_loads now adds, deser4_in's output floated and this deck's operating
    # point failed (gmin and source stepping, then "timestep too small" at iref; seed 1, tt).
    deck += "VDES vdes 0 {vdd}\n"
    deck += deser_loads([("q%s%s" % (s, w), "dck%d" % deser_clock(s_i, w))
                         for s_i, s in enumerate(SLICES) for w in SAMPLERS])
    if control is not None:
        return deck + "\n".join([".control"] + list(control) + [".endc", ".end", ""])
    vecs = latch_vectors()
    deck += ".save " + " ".join(vecs) + "\n"
    if klu:
        deck += KLU + "\n"                  # compared with the default solver: pilark.benches.spice.KLU
    deck += ".tran %s %.6g\n" % (T_STEP, t_stop)
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run",
                       "wrdata %s.txt %s" % (title, " ".join(vecs)), ".endc", ".end", ""])
    return deck


def latch_vectors() -> list[str]:
    return ["v(q%s%s)" % (s, w) for s in SLICES for w in SAMPLERS]


def sampler_clock(q: int) -> int:
    """The clkbuf (= bench phase) whose rising edge clocks sampler q = 5 s + w: slice s's data
    clock is clkbuf 2s, its edge clock clkbuf 2s-1 (mod 8) (circuits/rx_lane.sp)."""
    if not 0 <= q < 20:
        raise ValueError("sampler %r" % (q,))
    s, w = divmod(q, 5)
    return (2 * s - 1) % 8 if w == 4 else 2 * s


def read_instants(q: int, decisions: int, skip: int | None = None) -> np.ndarray:
    """When sampler q's latch is read: READ_AFTER past its phase's rising crossing, for
    `decisions` edges after the first `skip` (SKIP_EDGES) of those that come at least T_SETTLE
    after the start and after a whole track phase (the complementary phase k+4 high for the 2 UI
    before the edge: every phase starts low, so a clkbuf's first edge may follow a half period
    with both inputs low). The first such edge is skipped as well: at tt (seed 1, trim window 5)
    one sampler near its flip decided high on it and low on the eleven edges after it. The latch holds the
    decision while its clkn is high, from about 2 UI to 4 UI past the edge (circuits/cml2cmos.sp);
    READ_AFTER is the middle of that."""
    skip = SKIP_EDGES if skip is None else int(skip)
    if skip < 0 or decisions < 1:
        raise ValueError("skip %r, decisions %r" % (skip, decisions))
    per = 4 * UI
    k = sampler_clock(q)
    first = (T0 + k * UI / 2) % per
    comp = (T0 + ((k + 4) % 8) * UI / 2) % per
    while first < T_SETTLE or first - 2 * UI < comp - 1e-12:
        first += per
    first += skip * per
    return first + np.arange(decisions) * per + READ_AFTER


def window_t_stop(decisions: int) -> float:
    return max(read_instants(q, decisions)[-1] for q in range(20)) + 20e-12


CTLE_RD, CTLE_CD = 7, 4    # the CTLE register's reset value (pilark_pkg CtleRdReset, CtleCdReset)
T0 = 50e-12                # phase 0's first rising crossing
T_SETTLE = 100e-12         # decisions on edges earlier than this after the start are not read
READ_AFTER = 187.5e-12     # 3 UI: the middle of the latch's hold
DECISIONS = 2              # decisions of every sampler simulated in a window
SKIP_EDGES = 1             # valid clock edges skipped before the decisions read
WINDOW_TIMEOUT_S = 900     # one window's ngspice run (about 80 s at tt) fails past this


# ---------------------------------------------------------------------------------------------
# 3. The logic's own trim (rtl/pilark_trim.sv in Icarus), replayed from reset

TRIM_TB = r"""// Replay testbench of pilark_trim for the mismatch bench (written by pilark/benches/mismatch.py).
// Reads +hist=FILE: a first line N, then N lines of 20 per-cycle counts (0..8, sampler q = 5 s + w),
// one line a window. From reset it runs the sequencer's window timing (pilark_seq: WaitCycles
// discarded with acc_en low, AvgCycles counting, the step pulse in the first cycle of the next
// window) with each window's counts on ones_i in every counting cycle, and a free-running 0..19
// count on sel_i in place of the
// threshold-word engine's round robin (pilark_thword), which the trim's serial update follows.
// The samplers of pilark_pkg::TrimLent are counted, as in pilark_seq, by pilark_ss_loop window
// sums in their counting mode (the loops lend them to the trim; all 12 bits wide here, where the
// IIR loops' are 14: a count of 256 at most reads the same); the others by the trim itself. It
// prints the codes in effect in each window 0..N (read at the window's first counting cycle, after
// the serial update that the step began), then done_o and sat_o at that cycle after window N's step.
`timescale 1ns/1ps
module tb_mismatch_trim;
  import pilark_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0, clear = 1'b0, en = 1'b0, acc_en = 1'b0, step = 1'b0;
  logic [NumSamplers-1:0][3:0]       ones;
  logic [NumSamplers-1:0][TrimW-1:0] trim;
  logic                              done;
  logic [NumSamplers-1:0]            sat;
  logic [NumSlices-1:0]              err_high;
  logic [4:0]                        sel = 5'd0;
  integer fd, n, w, q, cyc, v, r;
  integer cnt [0:NumSamplers-1];
  reg [8*512-1:0] hist;

  logic [NumSamplers-1:0][TrimCntW-1:0] lent;
  pilark_trim dut (.clk_i(clk), .rst_ni(rst_n), .clear_i(clear), .en_i(en), .acc_en_i(acc_en),
                   .step_i(step), .ones_i(ones), .lent_i(lent), .sel_i(sel), .ovr_i(1'b0),
                   .we_i(1'b0), .wq_i(5'd0), .wval_i(7'd0), .trim_o(trim),
                   .done_o(done), .sat_o(sat), .err_high_o(err_high));
  for (genvar g = 0; g < NumSamplers; g++) begin : g_lent
    if (TrimLent[g]) begin : g_loop
      logic [11:0] acc;
      logic [5:0]  unused_code;
      logic        unused_settled, unused_sat, unused_rev;
      pilark_ss_loop #(.VoteW(5), .AccW(12)) u_sum (
        .clk_i(clk), .rst_ni(rst_n), .clear_i(clear), .en_i(1'b0), .acc_en_i(acc_en),
        .keep_i(1'b0), .step_i(1'b0), .db_en_i(1'b0), .two_i(1'b0), .vote_i(5'd0), .load_i(1'b0), .load_val_i(6'd0),
        .cnt_mode_i(1'b1), .cnt_i(ones[g]), .acc_o(acc), .code_o(unused_code),
        .settled_o(unused_settled), .sat_o(unused_sat), .rev_o(unused_rev));
      assign lent[g] = acc[TrimCntW-1:0];
    end else begin : g_own
      assign lent[g] = '0;
    end
  end
  always #1 clk = ~clk;
  always @(posedge clk) sel <= (sel == 5'(NumSamplers - 1)) ? 5'd0 : sel + 5'd1;

  task automatic show(input integer win);
    $write("codes %0d", win);
    for (int k = 0; k < NumSamplers; k++) $write(" %0d", $signed(trim[k]));
    $write("\n");
  endtask

  initial begin
    ones = '0;
    if (!$value$plusargs("hist=%s", hist)) begin $display("ERROR no +hist"); $finish; end
    fd = $fopen(hist, "r");
    if (fd == 0) begin $display("ERROR cannot open history"); $finish; end
    r = $fscanf(fd, "%d", n);
    if (r != 1) begin $display("ERROR history without a window count"); $finish; end
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    en = 1'b1;
    for (w = 0; w <= n; w++) begin
      // cycle 0 of window w: the step of window w-1 (none before window 0)
      step = (w > 0);
      acc_en = 1'b0;
      ones = '0;
      @(negedge clk);
      step = 1'b0;
      if (w < n) begin
        for (q = 0; q < NumSamplers; q++) begin
          r = $fscanf(fd, "%d", v);
          if (r != 1 || v < 0 || v > 8) begin $display("ERROR bad count in window %0d", w); $finish; end
          cnt[q] = v;
        end
      end
      for (cyc = 1; cyc < WinCycles; cyc++) begin
        acc_en = (cyc >= WaitCycles);
        if (cyc == WaitCycles) begin
          show(w);
          if (w == n) begin
            $display("done %0d sat %b", done, sat);
            $display("replay_end");
            $finish;
          end
        end
        for (q = 0; q < NumSamplers; q++) ones[q] = acc_en ? 4'(cnt[q]) : 4'd0;
        @(negedge clk);
      end
    end
  end
endmodule
"""

RTL_FILES = ("pilark_tables_pkg.sv", "pilark_pkg.sv", "pilark_ss_loop.sv", "pilark_trim.sv")
CYCLE_DECISIONS = 8       # decisions of one sampler in one 500 MHz clk_i cycle (pilark_pkg)
MAX_WINDOWS = 10          # the trim's 7 windows, and at most 3 more at neighbour codes


class RtlTrim:
    """pilark_trim in Icarus, rerun from reset with the decision history so far."""

    def __init__(self, workdir: Path, rtl_dir: Path | None = None):
        import shutil
        import subprocess

        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        rtl = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
        srcs = [rtl / f for f in RTL_FILES]
        for p in srcs:
            if not p.is_file():
                raise SimulationError("RTL source missing: %s" % p)
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            raise SimulationError("Icarus Verilog (iverilog, vvp) is not installed")
        tb = self.workdir / "tb_mismatch_trim.sv"
        tb.write_text(TRIM_TB)
        self.vvp = self.workdir / "trim.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-Wimplicit", "-o", str(self.vvp)] + [str(s) for s in srcs]
                           + [str(tb)], capture_output=True, text=True)
        (self.workdir / "trim.compile.log").write_text(p.stdout + p.stderr)
        if p.returncode != 0 or "implicit" in (p.stdout + p.stderr).lower():
            raise SimulationError("iverilog failed on the trim replay bench: %s" % (p.stdout + p.stderr)[-2000:])
        self.runs = 0

    def replay(self, history, tag: str = "hist"):
        """Run from reset with per-cycle counts `history` (windows x 20); return (codes per window
        0..len(history), done, sat list)."""
        import subprocess

        hist = np.asarray(history, dtype=int).reshape(-1, 20) if len(history) else np.zeros((0, 20), int)
        if hist.size and (hist.min() < 0 or hist.max() > CYCLE_DECISIONS):
            raise ValueError("per-cycle counts must be 0..%d" % CYCLE_DECISIONS)
        f = self.workdir / ("%s.txt" % tag)
        f.write_text("%d\n" % len(hist) + "".join(" ".join(str(int(v)) for v in row) + "\n" for row in hist))
        p = subprocess.run(["vvp", "-n", str(self.vvp), "+hist=%s" % f], capture_output=True, text=True,
                           timeout=120, cwd=self.workdir)
        self.runs += 1
        return parse_replay(p.stdout, len(hist), p.returncode)


def parse_replay(text: str, n_windows: int, returncode: int = 0):
    """The replay bench's output: codes of windows 0..n_windows, done flag, saturation bits
    (sampler order). Raises when anything is missing, garbled or out of order."""
    if returncode != 0:
        raise SimulationError("trim replay exited with code %d" % returncode)
    codes: list[list[int]] = []
    done = None
    sat = None
    ended = False
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "ERROR" or line.startswith("ERROR"):
            raise SimulationError("trim replay: %s" % line)
        if t[0] == "codes":
            if len(t) != 22 or int(t[1]) != len(codes):
                raise SimulationError("trim replay: garbled codes line %r" % line)
            vals = [int(x) for x in t[2:]]
            if any(abs(v) > 63 for v in vals):
                raise SimulationError("trim replay: code out of range in %r" % line)
            codes.append(vals)
        elif t[0] == "done":
            if len(t) != 4 or t[2] != "sat" or len(t[3]) != 20 or set(t[3]) - set("01"):
                raise SimulationError("trim replay: garbled done line %r" % line)
            done = int(t[1])
            sat = [int(b) for b in reversed(t[3])]       # %b prints bit 19 first
        elif t[0] == "replay_end":
            ended = True
    if not ended or done is None or len(codes) != n_windows + 1:
        raise SimulationError("trim replay did not run to its end (%d of %d windows)"
                              % (len(codes), n_windows + 1))
    return codes, done, sat


# ---------------------------------------------------------------------------------------------
# 4. From decisions to millivolts at the sampler input

class DacTransfer:
    """The threshold DAC's shift (V at the sampler input) per signed code, from sampler_dc.

    Positive codes: interpolated between the measured codes. Negative codes: the positive side
    mirrored and scaled by the measured ratio |shift(-c)| / shift(c), which sampler_dc measures
    at codes 8 and 32 and which is interpolated between them (held beyond them)."""

    def __init__(self, codes, shifts, neg: dict):
        codes = np.asarray(codes, dtype=float)
        shifts = np.asarray(shifts, dtype=float)
        if codes.ndim != 1 or codes.shape != shifts.shape or codes.size < 2:
            raise ValueError("DAC table: codes and shifts must be 1-D arrays of one length")
        if codes[0] != 0 or not np.all(np.diff(codes) > 0) or not np.all(np.isfinite(shifts)):
            raise ValueError("DAC table: codes must start at 0 and increase")
        if abs(shifts[0]) > 1e-12 or not np.all(np.diff(shifts) > 0):
            raise ValueError("DAC table: shifts must start at 0 and rise with the code: %s" % shifts)
        if len(neg) < 1 or any(k <= 0 or not (v < 0) for k, v in neg.items()):
            raise ValueError("DAC table: negative-code points must be negative shifts at positive codes")
        self.codes, self.shifts = codes, shifts
        nk = sorted(neg)
        self.neg_codes = np.array(nk, dtype=float)
        self.neg_ratio = np.array([-neg[k] / np.interp(k, codes, shifts) for k in nk])
        if np.any(self.neg_ratio < 0.5) or np.any(self.neg_ratio > 2.0):
            raise ValueError("DAC table: the sign bit does not mirror the DAC: ratios %s" % self.neg_ratio)
        self.top = int(codes[-1])

    def shift(self, code) -> float:
        c = float(code)
        if abs(c) > self.top:
            raise ValueError("code %g outside the DAC's +-%d" % (c, self.top))
        if c >= 0:
            return float(np.interp(c, self.codes, self.shifts))
        r = float(np.interp(-c, self.neg_codes, self.neg_ratio))
        return -r * float(np.interp(-c, self.codes, self.shifts))


def is_high(ones: int, decisions: int) -> bool:
    """The RTL's verdict on a window whose every decision repeats `ones` of `decisions`: more than
    half of the 256 decisions read one (pilark_trim: more than TrimHalf = 128)."""
    if decisions < 1 or not 0 <= ones <= decisions:
        raise ValueError("ones %r of %r decisions" % (ones, decisions))
    return 32 * (ones * CYCLE_DECISIONS // decisions) > 128


def bracket(visits):
    """(lo, hi): the largest code read high and the smallest read low, from (code, high) visits
    of one sampler; None for a side never seen. Raises when a high reading lies at or above a low
    one (the decision would not be monotonic in the code)."""
    visits = list(visits)
    if not visits:
        raise ValueError("no visits")
    highs = [int(c) for c, h in visits if h]
    lows = [int(c) for c, h in visits if not h]
    lo = max(highs) if highs else None
    hi = min(lows) if lows else None
    if lo is not None and hi is not None and lo >= hi:
        raise SimulationError("decision not monotonic in the code: high at %d, low at %d" % (lo, hi))
    return lo, hi


def offset_before(lo: int, hi: int, dac: DacTransfer) -> float:
    """Input offset (V) before trim: minus the DAC's shift at the bracket's middle (the threshold at
    code 0 lies where the DAC's shift cancels it). Positive: the sampler reads low at zero input."""
    if hi - lo != 1:
        raise ValueError("bracket %d..%d is not one code wide" % (lo, hi))
    return -0.5 * (dac.shift(lo) + dac.shift(hi))


def residual_bound(lo: int, hi: int, trimmed: int, dac: DacTransfer) -> float:
    """Largest input offset (V) that can be left at code `trimmed` when the flip lies between
    codes lo and hi (one code apart): the DAC step from the trimmed code to the far end."""
    if hi - lo != 1:
        raise ValueError("bracket %d..%d is not one code wide" % (lo, hi))
    t = dac.shift(trimmed)
    return max(abs(t - dac.shift(lo)), abs(t - dac.shift(hi)))


def worst(values) -> tuple[float, int]:
    """Largest magnitude and its index."""
    a = np.abs(np.asarray(values, dtype=float))
    if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError("worst of an empty or non-finite list")
    i = int(np.argmax(a))
    return float(a[i]), i


# ---------------------------------------------------------------------------------------------
# 5. One seed: draws, the trim window by window, the bracket of every sampler

SEEDS = (1, 2)            # fixed seeds (two: the time per corner, see main())


@dataclass
class SeedResult:
    seed: int
    sigma_2fin_values: np.ndarray   # the two-fin delvtrand values as written (V)
    trimmed: list                   # final trim code per sampler
    sat: list                       # the RTL's saturation bit per sampler
    brackets: list                  # (lo, hi) per sampler, None where not bracketed
    windows: int                    # windows simulated
    splits: int                     # windows x samplers whose simulated decisions disagreed
    undecided: int                  # latch reads neither high nor low
    seconds: float
    outer: dict | None = None       # outer_sweep's shifts at the lane's outer codes (V)


def lane_text(c) -> str:
    """The schematics the copy is made from: the corner's leaf cells and the two levels."""
    return "\n".join([Path(c.netlist).read_text()] + [Path(p).read_text() for p in levels_includes()])


def write_seed_netlist(c, seed: int) -> tuple[Path, np.ndarray, int]:
    subs = parse_subckts(lane_text(c))
    _, devices = walk(subs, "rx_lane", "xlane")
    vals = draw(devices, seed)
    text = instance_copies(subs, "rx_lane", "xlane", vals)
    back = written_values(text)
    if len(back) != len(devices):
        raise SimulationError("the copy of seed %d holds %d devices, the lane %d" % (seed, len(back), len(devices)))
    two = []
    for line in logical_lines(text):
        if is_device(line) and device_nfin(line) == 2:
            two.append(float(re.search(r"\bdelvtrand\s*=\s*(\S+)", line, re.I).group(1)))
    # the deser4 first stages that load the latch outputs (trim_deck) sit outside the lane's
    # instance tree: their subcircuits go in after the checks, as the schematic has them, no draws
    extra = [name for name in subs if name.startswith("deser4")]
    if "deser4_in" not in extra:
        raise SimulationError("the corner's netlist has no deser4_in (deser4 not among the cells)")
    text += "\n* deser4 subcircuits for the latch loads, as in the schematic (no draws)\n"
    text += "\n".join("\n".join(subs[name]) for name in extra) + "\n"
    flat = c.workdir / ("lane_seed%d.sp" % seed)
    flat.write_text(text)
    return flat, np.array(two), len(devices)


def simulate_window(c, flat: Path, trims, tag: str, vpad: float):
    """The lane at `trims`: ones among DECISIONS decisions per sampler, and undecided reads."""
    t_stop = window_t_stop(DECISIONS)
    if vpad is None:
        raise ValueError("the window's deck needs the pads' rest voltage")
    try:
        run(trim_deck(c, [flat], trims, t_stop, tag, vpad=vpad), tag, c.workdir,
            timeout_s=WINDOW_TIMEOUT_S)
        out = tag
    except measure.SimulationError as e:
        # KLU's operating point can fail where the default solver's holds: at ff, seed 1, window
        # 1 of the clean-clone CI run of d5a1c89 (gmin and source stepping failed, "timestep too
        # small" at iref) the same deck without `.option klu` ran to its end. The window is run
        # once more on the default solver, in its own files, and a failure there fails the bench.
        out = tag + "_default_solver"
        log("%s: %s; run again on the default solver as %s" % (tag, e, out))
        run(trim_deck(c, [flat], trims, t_stop, out, vpad=vpad, klu=False), out, c.workdir,
            timeout_s=WINDOW_TIMEOUT_S)
    names = latch_vectors()
    wave = measure.read_wrdata(c.workdir / ("%s.txt" % out), names, t_stop=t_stop)
    ones, und, split = [], 0, 0
    for q, n in enumerate(names):
        bits = measure.sample_latches(wave["time"], wave[n], read_instants(q, DECISIONS), c.vdd)
        und += int(np.sum(bits < 0))
        k = int(np.sum(bits == 1))
        split += int(0 < k < DECISIONS or np.any(bits < 0))
        ones.append(k)
    return ones, und, split


def run_seed(c, rtl: RtlTrim, seed: int, simulate=None, vpad=None, vcm=None,
             lane_codes=None) -> SeedResult:
    """Draw, trim (the RTL's windows on the transistors) and bracket every sampler of one seed;
    then, on the transistors, the data samplers' offset at the lane's outer codes (`lane_codes`:
    pilark.model.stated.lane_outer_codes' (taps, words); the sweep's common mode `vcm`, outer_sweep).

    `simulate(trims, tag) -> (ones, undecided, splits)` is the transistor window (a synthetic
    sampler in the tests, which runs no sweep: the result's `outer` is None)."""
    import time
    t_start = time.time()
    flat = None
    if simulate is None:
        if vcm is None or lane_codes is None:
            raise ValueError("the seed's sweep at the outer codes needs vcm and the lane's codes")
        flat, two, n_dev = write_seed_netlist(c, seed)
        log("seed %d: %d devices drawn, two-fin sigma as written %.4f mV (%d devices)"
            % (seed, n_dev, np.std(two) * 1e3, two.size))
        simulate = lambda trims, tag: simulate_window(c, flat, trims, tag, vpad)   # noqa: E731
    else:
        two = np.zeros(0)
    history: list[list[int]] = []
    visits: list[list[tuple[int, bool]]] = [[] for _ in range(20)]
    codes, done, sat = rtl.replay(history, "hist_seed%d" % seed)
    splits = und = 0
    w = 0
    while not done:
        if w >= 8:
            raise SimulationError("seed %d: the trim did not end within 8 windows" % seed)
        cur = codes[w]
        ones, u, sp = simulate(cur, "seed%d_w%d" % (seed, w))
        und += u
        splits += sp
        for q in range(20):
            visits[q].append((cur[q], is_high(ones[q], DECISIONS)))
        history.append([ones[q] * CYCLE_DECISIONS // DECISIONS for q in range(20)])
        new, done, sat = rtl.replay(history, "hist_seed%d" % seed)
        if new[:w + 1] != codes[:w + 1]:
            raise SimulationError("seed %d: the RTL's replay asks for other codes than the bench "
                                  "simulated (window %d): %s vs %s" % (seed, w, new[:w + 1], codes[:w + 1]))
        codes = new
        log("seed %d window %d: codes %s -> ones %s (of %d simulated, repeated over the RTL's 256)"
            % (seed, w, cur, ones, DECISIONS))
        w += 1
    trimmed = codes[w - 1]
    if codes[w] != trimmed:
        raise SimulationError("seed %d: the trim moved after done" % seed)
    # brackets; where a sampler is not bracketed and not saturated, windows at neighbour codes
    extra = 0
    while True:
        want = list(trimmed)
        need = False
        for q in range(20):
            lo, hi = bracket(visits[q])
            if sat[q] or (lo is not None and hi is not None and hi - lo == 1):
                continue
            nxt = (lo + 1) if lo is not None else (hi - 1)
            if abs(nxt) <= 63:
                want[q] = nxt
                need = True
        if not need or extra >= MAX_WINDOWS - 7:
            break
        ones, u, sp = simulate(want, "seed%d_n%d" % (seed, extra))
        und += u
        splits += sp
        for q in range(20):
            visits[q].append((want[q], is_high(ones[q], DECISIONS)))
        log("seed %d neighbour window %d (bench only, after the trim): codes %s -> ones %s"
            % (seed, extra, want, ones))
        extra += 1
    brackets = []
    for q in range(20):
        lo, hi = bracket(visits[q])
        brackets.append((lo, hi) if lo is not None and hi is not None and hi - lo == 1 else None)
    outer = None
    if flat is not None:
        outer = outer_sweep(c, flat, seed, trimmed, lane_codes, vcm)
    return SeedResult(seed, two, trimmed, sat, brackets, w + extra, splits, und, time.time() - t_start,
                      outer)


# ---------------------------------------------------------------------------------------------
# 6. The data samplers' offset at the lane's outer codes (one DC sweep a seed)

DATA_Q = tuple(5 * s_i + w_i for s_i in range(4) for w_i in range(3))   # the twelve data samplers
REF_LEVEL = 0             # the previous level at the code-0 reference (tap 0: no FIR current)
OUTER_DIR = "outer_seed%d"
OUTER_TIMEOUT_S = 900     # the seed's sweep fails past this


def sampler_cell(q: int) -> str:
    """The per-instance copy of data sampler q (= 5 s + w) in a seed's netlist (instance_copies)."""
    if q not in DATA_Q:
        raise ValueError("sampler %r is not a data sampler" % (q,))
    s, w = divmod(q, 5)
    return copy_name("cml_sampler", "xlane.xs%s.xd%s" % (SLICES[s], SAMPLERS[w]), "xlane")


def outer_word(outer: int, trim: int) -> int:
    """The threshold word of a data sampler at the lane's word `outer` with its trim `trim`: their
    sum, held at +-63."""
    outer, trim = int(outer), int(trim)
    if abs(outer) > 63 or abs(trim) > 63:
        raise ValueError("word %d or trim %d out of -63..63" % (outer, trim))
    return max(-63, min(63, outer + trim))


def logic_word(outer: int, trim: int) -> int:
    """The word the logic's threshold-word engine sends for the adapted word `outer` and the trim
    `trim` (rtl/pilark_thword.sv: the code nearest the sum of the two codes' ROM values, a tie to
    the smaller magnitude; pilark.logic.regmap.nearest_code): the word the bench sets, as the lane's
    sampler gets it (the ROM is the stated tt table, pilark.model.stated.VTH_POINTS, at every corner, as
    in the logic); where the plain sum of the codes (outer_word) differs, the log says so."""
    rom = regmap.vth_rom()

    def volts(c):
        return rom[abs(int(c))] * (1 if c >= 0 else -1)
    return regmap.nearest_code(volts(outer) + volts(trim), rom)


@dataclass(frozen=True)
class OuterSampler:
    """One data sampler's instances in the sweep: its drawn copy at its word and the lane's tap at
    previous levels 0..3 (drawn_name(L)) and at its trim code with tap 0 (ref_name); the undrawn
    cml_sampler at the lane's word and tap (undrawn(L)) and at code 0 with tap 0 (UNDRAWN_REF)."""
    q: int
    tap: int         # the slice's FIR tap code
    outer: int       # the lane's word (trims 0)
    trim: int        # the sampler's trimmed code
    word: int        # logic_word(outer, trim): the word the logic sends

    @property
    def cell(self) -> str:
        return sampler_cell(self.q)

    @property
    def tag(self) -> str:
        s, w = divmod(self.q, 5)
        return SLICES[s] + SAMPLERS[w]

    def drawn_name(self, level: int) -> str:
        return "m_%s_l%d" % (self.tag, level)

    @property
    def ref_name(self) -> str:
        return "m_%s_r" % self.tag

    def undrawn(self, level: int) -> tuple[int, int, int]:
        return thresholds.combination(self.tap, self.outer, level)

    def drawn_units(self):
        """(name, tap, word, level) of the drawn copy's instances."""
        out = [(self.drawn_name(L),) + thresholds.combination(self.tap, self.word, L)
               for L in thresholds.LEVELS]
        return out + [(self.ref_name,) + thresholds.combination(0, self.trim, REF_LEVEL)]


UNDRAWN_REF = (0, 0, REF_LEVEL)


def outer_plan(trimmed, lane_codes) -> list[OuterSampler]:
    """The twelve data samplers at the lane's codes: lane_codes = (taps of slices a..d, {"1", "2",
    "3": word}) (pilark.model.stated.lane_outer_codes), `trimmed` the seed's twenty trim codes."""
    taps, th = lane_codes
    trimmed = [int(t) for t in trimmed]
    if len(trimmed) != 20 or len(taps) != 4:
        raise ValueError("need 20 trim codes and 4 taps, got %d and %d" % (len(trimmed), len(taps)))
    plan = []
    for q in DATA_Q:
        s, w = divmod(q, 5)
        outer = int(th[SAMPLERS[w]])
        plan.append(OuterSampler(q, int(taps[s]), outer, trimmed[q], logic_word(outer, trimmed[q])))
    return plan


def unit_line(name: str, tap: int, th: int, level: int, cell: str) -> str:
    """A sampler instance of the sweep deck, wired as pilark.benches.thresholds.sweep_deck wires its own
    (its inputs, track-mode clocks, previous level `level` on the FIR pairs, the codes tied, the
    threshold's sign port high for a positive code), of subcircuit `cell`."""
    tap, th, L = thresholds.combination(tap, th, level)
    tb = " ".join(tie(b) for b in code_bits(tap, 6))
    hb = " ".join(tie(b) for b in code_bits(abs(th), 6))
    return ("X%s inp inn clkp clkn f%d1p f%d1n f%d2p f%d2n f%d3p f%d3n %s %s %s %s_p %s_n "
            "vbn vsup 0 %s" % (name, L, L, L, L, L, L, tb, tie(1 if th > 0 else 0), hb, name, name, cell))


def outer_deck(c, vcm: float, copies, plan) -> tuple[str, list[str]]:
    """The seed's sweep: pilark.benches.thresholds.sweep_deck over the undrawn combinations of `plan`
    (each distinct one once, UNDRAWN_REF among them), with the drawn copies (the file `copies`)
    added at their codes; returns the deck and its output vectors."""
    combos = [UNDRAWN_REF] + [p.undrawn(L) for p in plan for L in thresholds.LEVELS]
    deck, names = thresholds.sweep_deck(c, vcm, combos)
    head, sep, ctl = deck.partition("\n.control\n")
    if not sep or sep in ctl:
        raise RuntimeError("the sweep deck has not one .control block")
    # noopiter: the operating point at the sweep's first point goes to gmin stepping at once. On
    # this deck (85 instances; tt, seed 1's draws with trim codes set by hand; 2026-12-22, beside
    # other work) ngspice's direct iteration first spent 100 iterations failing, and the operating
    # point took 44 of the run's 51 s; with noopiter the run took 33 s, and every one of the 85
    # thresholds read from it was the same to the last digit.
    lines = ["* the data samplers' drawn copies (this seed's delvtrand values) at the lane's words",
             "* and taps, and at their trim codes with tap 0",
             ".include %s" % copies,
             ".option noopiter"]
    drawn = []
    for p in plan:
        for name, tap, th, L in p.drawn_units():
            lines.append(unit_line(name, tap, th, L, p.cell))
            drawn.append(name)
    if len(set(drawn) | set(names)) != len(drawn) + len(names):
        raise RuntimeError("the sweep's instance names are not distinct")
    ctl_lines = ctl.split("\n")
    at = [i for i, ln in enumerate(ctl_lines) if ln.startswith("wrdata ")]
    if len(at) != 1:
        raise RuntimeError("the sweep deck has not one wrdata line")
    i = at[0]
    ctl_lines[i] += " " + " ".join(drawn)
    ctl_lines[i:i] = ["let %s = v(%s_p) - v(%s_n)" % (u, u, u) for u in drawn]
    return head + "\n" + "\n".join(lines) + sep + "\n".join(ctl_lines), names + drawn


def outer_shifts(plan, vth) -> dict:
    """{q: the code-dependent part of data sampler q's offset at previous levels 0..3 (V)}:
        d(L) = [vth_drawn(word, L) - vth_undrawn(outer, L)] - [vth_drawn(trim, tap 0) - vth_undrawn(0, tap 0)]
    from the sweep's thresholds `vth` ({name: V}, pilark.benches.thresholds.read_sweep). The first bracket is
    the drawn sampler's offset at the lane's codes, the second its offset at the trim's codes: d is
    what the outer code adds to the offset left at code 0. (The deck holds the sampler alone; the
    lane's trim also takes out the drawn summer's, CTLE's and latch's offsets, which do not follow
    the sampler's codes and are not in d.)"""

    def get(name):
        if name not in vth:
            raise measure.MeasurementError("outer sweep: no threshold of instance %s" % name)
        v = float(vth[name])
        if not math.isfinite(v):
            raise measure.MeasurementError("outer sweep: threshold of %s is not finite" % name)
        return v
    ref0 = get(thresholds.unit_name(*UNDRAWN_REF))
    out = {}
    for p in plan:
        ref = get(p.ref_name) - ref0
        out[p.q] = np.array([get(p.drawn_name(L)) - get(thresholds.unit_name(*p.undrawn(L))) - ref
                             for L in thresholds.LEVELS])
    return out


def read_outer(path, plan, names) -> tuple[dict, dict]:
    """(outer_shifts, {q: the drawn offset at the trim's codes (V)}) from the sweep file `path`
    with vectors `names` (outer_deck's); raises on a missing or garbled file or instance."""
    vth = thresholds.read_sweep(path, names)
    ref0 = vth[thresholds.unit_name(*UNDRAWN_REF)]
    return outer_shifts(plan, vth), {p.q: vth[p.ref_name] - ref0 for p in plan}


def sampler_copies(text: str) -> str:
    """The twelve data samplers' copies, as instance_copies wrote them, out of a seed's netlist."""
    subs = parse_subckts(text)
    out = ["* the data samplers' per-instance copies of one seed (Pilark mismatch bench)"]
    for q in DATA_Q:
        name = sampler_cell(q)
        if name not in subs:
            raise SimulationError("the seed's netlist has no %s" % name)
        out += subs[name] + [""]
    return "\n".join(out) + "\n"


def outer_sweep(c, flat: Path, seed: int, trimmed, lane_codes, vcm: float) -> dict:
    """The seed's DC sweep at the lane's outer codes after its trim, in its own folder; returns
    outer_shifts' dict and logs each sampler's words and shifts."""
    import time

    t0 = time.time()
    plan = outer_plan(trimmed, lane_codes)
    wd = Path(c.workdir) / (OUTER_DIR % seed)
    wd.mkdir(parents=True, exist_ok=True)
    copies = (wd / "samplers.sp").resolve()
    copies.write_text(sampler_copies(Path(flat).read_text()))
    deck, names = outer_deck(c, vcm, copies, plan)
    run(deck, "outer_dc", wd, timeout_s=OUTER_TIMEOUT_S)
    d, ref = read_outer(wd / thresholds.OUT_FILE, plan, names)
    for p in plan:
        sw = outer_word(p.outer, p.trim)
        log("seed %d sampler %s (q %d): tap %d, word %+d for lane %+d and trim %+d%s; offset at the trim "
            "codes %.3f mV (DC, the copy against the undrawn sampler at code 0: the trim also takes out "
            "the lane's drawn summer, CTLE and latch, not in this deck); shift d at the outer code, "
            "levels 0..3: %s mV"
            % (seed, p.tag, p.q, p.tap, p.word, p.outer, p.trim,
               "" if sw == p.word else " (their sum would be %+d)" % sw,
               ref[p.q] * 1e3, " ".join("%+.3f" % (v * 1e3) for v in d[p.q])))
    log("seed %d: the sweep at the outer codes, %d instances, %.0f s of wall"
        % (seed, len(names), time.time() - t0))
    return d


def dac_curve_part(dac: DacTransfer, outer: int, trim: int) -> float:
    """The part of d that the DAC's own curve (sampler_dc at tap 0, no mismatch) gives: the trim's
    step at the outer code less its step at code 0, [V(word) - V(outer)] - [V(trim) - V(0)] (V),
    word = logic_word(outer, trim). An estimate for the log (the taps and levels move the point on
    the curve); d less it is about the mismatch's share."""
    return (dac.shift(logic_word(outer, trim)) - dac.shift(outer)) - (dac.shift(trim) - dac.shift(0))


def log_outer_split(r, dac: DacTransfer, lane_codes) -> None:
    """Per seed: the largest |d|, and the largest |d - dac_curve_part| (about the mismatch's share)."""
    if r.outer is None:
        return
    plan = {p.q: p for p in outer_plan(r.trimmed, lane_codes)}
    parts = {q: dac_curve_part(dac, plan[q].outer, plan[q].trim) for q in DATA_Q}
    d_max, qd = worst([worst(r.outer[q])[0] for q in DATA_Q])
    m_max, qm = worst([worst(np.asarray(r.outer[q]) - parts[q])[0] for q in DATA_Q])
    log("seed %d: largest |d| %.3f mV (sampler %s; the DAC's curve at tap 0 gives %+.3f mV of it); "
        "largest |d less the DAC curve's part| %.3f mV (sampler %s)"
        % (r.seed, d_max * 1e3, plan[DATA_Q[qd]].tag, parts[DATA_Q[qd]] * 1e3, m_max * 1e3,
           plan[DATA_Q[qm]].tag))


def keep_seed_worst(values, kept: list, lines: list, name: str) -> None:
    """One seed's worst of `values` (V, by magnitude: worst()) appended to `kept` and, in mV under
    `name`, to `lines`; nothing where the seed has no values (no sampler trimmed)."""
    if len(values):
        w, _ = worst(values)
        kept.append(w)
        lines.append((name, w * 1e3))


def outer_figures(results, dac: DacTransfer):
    """The residual at the outer codes (mV): for each data sampler, the residual bound at its trim
    code (residual_bound) plus its largest |d| over the four levels; worst over samplers and
    seeds, and per seed. The largest |d| is over every data sampler, trimmed or not."""
    shift_all, resid_all, lines = [], [], []
    for r in results:
        if r.outer is None:
            raise SimulationError("seed %d has no sweep at the outer codes" % r.seed)
        if sorted(r.outer) != sorted(DATA_Q):
            raise SimulationError("seed %d: the outer sweep holds samplers %s, not the twelve data "
                                  "samplers" % (r.seed, sorted(r.outer)))
        shifts, resid = [], []
        for q in DATA_Q:
            d = np.asarray(r.outer[q], dtype=float)
            if d.shape != (4,):
                raise SimulationError("seed %d sampler %d: %d shifts, not 4" % (r.seed, q, d.size))
            m, _ = worst(d)
            shifts.append(m)
            b = r.brackets[q]
            if not r.sat[q] and b is not None:
                resid.append(residual_bound(b[0], b[1], r.trimmed[q], dac) + m)
        keep_seed_worst(shifts, shift_all, lines, "outer_shift_seed%d_mv" % r.seed)
        keep_seed_worst(resid, resid_all, lines, "residual_outer_seed%d_mv" % r.seed)
    if not resid_all:
        raise SimulationError("no data sampler was trimmed: no residual at the outer codes")
    return [("residual_outer_mv", max(resid_all) * 1e3), ("outer_shift_max_mv", max(shift_all) * 1e3)] + lines


# ---------------------------------------------------------------------------------------------
# 7. The bench

def nominal_op(c) -> tuple[float, float]:
    """Common mode of slice a's summer output (the samplers' input, for the DAC's DC bench) and
    the pads' rest voltage, from an .op of the lane without mismatch at trim codes 0 (the same
    deck on the schematics, pads AC-coupled)."""
    vecs = ["v(xlane.xsa.sp)", "v(xlane.xsa.sn)", "v(padp)", "v(padn)"]
    deck = trim_deck(c, [c.netlist] + list(levels_includes()), [0] * 20, 0.0, "nominal_op",
                     control=["op", "print " + " ".join(vecs)])
    logp = run(deck, "nominal_op", c.workdir)
    m = measures(logp, vecs)
    if abs(m["v(padp)"] - m["v(padn)"]) > 1e-6:
        raise SimulationError("pads differ at rest: %g vs %g V" % (m["v(padp)"], m["v(padn)"]))
    return 0.5 * (m["v(xlane.xsa.sp)"] + m["v(xlane.xsa.sn)"]), 0.5 * (m["v(padp)"] + m["v(padn)"])


def dac_transfer(c, vcm: float) -> DacTransfer:
    """The threshold DAC's transfer at this corner: pilark.benches.blocks.sampler_dc on one sampler."""
    _, (ths, vth), _ = sampler_dc(c, vcm)
    neg = measures(c.workdir / "sampler_dc.log", ["vth_h8_n", "vth_h32_n", "vth_h0_p"])
    return DacTransfer(ths, vth, {8: neg["vth_h8_n"] - neg["vth_h0_p"], 32: neg["vth_h32_n"] - neg["vth_h0_p"]})


def figures(results, dac: DacTransfer):
    """The bench's figures (mV) from the seeds' results: worst over samplers and seeds."""
    lines = []
    before_all, resid_all = [], []
    trimmed_ok = [True] * 20
    for r in results:
        before, resid = [], []
        for q in range(20):
            b = r.brackets[q]
            if r.sat[q] or b is None:
                trimmed_ok[q] = False
                # beyond the DAC's reach: the offset is at least the DAC's full shift
                before.append(dac.shift(63))
                log("seed %d sampler %d: %s; no residual figure" % (r.seed, q, "saturated" if r.sat[q] else "not bracketed"))
                continue
            before.append(offset_before(b[0], b[1], dac))
            resid.append(residual_bound(b[0], b[1], r.trimmed[q], dac))
        keep_seed_worst(before, before_all, lines, "offset_before_trim_seed%d_mv" % r.seed)
        keep_seed_worst(resid, resid_all, lines, "residual_offset_seed%d_mv" % r.seed)
        lines.append(("windows_seed%d" % r.seed, r.windows))
        lines.append(("split_windows_seed%d" % r.seed, r.splits))
    if not resid_all:
        raise SimulationError("no sampler was trimmed: no residual figure")
    two = np.concatenate([r.sigma_2fin_values for r in results])
    out = [("residual_offset_mv", max(resid_all) * 1e3),
           ("offset_before_trim_mv", max(before_all) * 1e3),
           ("samplers_trimmed", sum(trimmed_ok)),
           ("sigma_2fin_mv", float(np.std(two)) * 1e3),
           ("seeds", len(results)),
           ("dac_lsb_mv", dac.shift(1) * 1e3)]
    return out + lines


def main() -> int:
    import time
    from concurrent.futures import ThreadPoolExecutor

    t_start = time.time()
    try:
        c = Corner.from_env()
        log("corner %s: %d seeds %s, %d decisions of every sampler simulated a window; ngspice's "
            "transient is noiseless, so each window's counts are those %d decisions repeated over "
            "the RTL's 256" % (c.name, len(SEEDS), SEEDS, DECISIONS, DECISIONS))
        lane_codes = lane_outer_codes(c.name)
        log("the lane's outer codes (stated: %s): taps %s, words %s"
            % (LANE_OUTER_CODES_RUN, lane_codes[0], lane_codes[1]))
        rtl = RtlTrim(c.workdir / "rtl")
        vcm, vpad = nominal_op(c)
        dac = dac_transfer(c, vcm)
        log("pads at rest %.4f V; sampler input common mode %.4f V; DAC %.3f mV at code 1, %.2f at +8, %.2f at -8 "
            "(sampler_dc, this corner)" % (vpad, vcm, dac.shift(1) * 1e3, dac.shift(8) * 1e3, dac.shift(-8) * 1e3))
        with ThreadPoolExecutor(max_workers=min(JOBS, jobs(), len(SEEDS))) as pool:
            results = list(pool.map(lambda s: run_seed(c, rtl, s, vpad=vpad, vcm=vcm,
                                                        lane_codes=lane_codes), SEEDS))
        for r in results:
            log("seed %d: %d windows in %.0f s, trimmed %s, saturated %s, %d undecided reads"
                % (r.seed, r.windows, r.seconds, r.trimmed, [q for q in range(20) if r.sat[q]], r.undecided))
        for r in results:
            log_outer_split(r, dac, lane_codes)
        out = figures(results, dac) + outer_figures(results, dac)
    except (SimulationError, ValueError, OSError) as e:
        print("mismatch bench failed: %s" % e, file=sys.stderr)
        return 1
    for name, v in out:
        print("%s = %s" % (name, ("%d" % v) if isinstance(v, (int, np.integer)) else ("%.4f" % v)))
    print("wall_s = %.0f" % (time.time() - t_start))
    return 0


JOBS = 2                  # ngspice processes side by side (one seed each; fewer if PILARK_JOBS says so)

if __name__ == "__main__":
    sys.exit(main())
