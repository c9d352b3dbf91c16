"""The register map of pilark_logic: one table, and the generator of rtl/pilark_regmap_pkg.sv.

The logic (rtl/pilark_regs.sv reads the generated package), the benches (through `address`,
`encode` and `decode` below) and the datasheet (`python -m pilark.logic.regmap --markdown`) all read
`REGISTERS`. Registers are 16 bits wide on an 8-bit address; a register with `count > 1` is an
array of that many consecutive addresses (index = address - offset).

Access kinds of a field:
  ro   read only (status)
  rw   plain read/write register
  w1p  write 1 for a one-cycle pulse; reads 0
  frc  write: while the group's override bit (register OVR) is set, loads the register that
       drives the code (it holds between writes; the sequencer's clears leave it); while the
       bit is 0 the write is ignored; read: the code in effect (forced or adapted)

    python -m pilark.logic.regmap --sv rtl/pilark_regmap_pkg.sv      # write the package
    python -m pilark.logic.regmap --check rtl/pilark_regmap_pkg.sv   # exit 1 if it differs
    python -m pilark.logic.regmap --markdown                         # the table for the datasheet
    python -m pilark.logic.regmap --tables rtl/pilark_tables_pkg.sv  # the DAC tables' package
    python -m pilark.logic.regmap --check-tables rtl/pilark_tables_pkg.sv

The second package, rtl/pilark_tables_pkg.sv, holds the ROMs the logic takes from the stated DAC
curves (pilark.model.stated): the threshold DAC's volts per code, the data thresholds' T(c), the eye
check's code, and the IIR time constant's tau-sorted index. If pilark.model.stated's tables change,
rerun the generator (make target `tables`).
"""
from __future__ import annotations

import argparse
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilark.model import stated

REG_WIDTH = 16
ADDR_WIDTH = 8
ACCESS = ("ro", "rw", "w1p", "frc")
ID_VALUE = 0x504C  # "PL"
GENERATOR = "python -m pilark.logic.regmap --sv rtl/pilark_regmap_pkg.sv"
TABLES_GENERATOR = "python -m pilark.logic.regmap --tables rtl/pilark_tables_pkg.sv"
VTH_UNIT = 1e-4          # the threshold ROM's unit: 0.1 mV
EYE_FRACTION = 0.75      # the eye check's error threshold, as a fraction of THER in volts


@dataclass(frozen=True)
class Field:
    name: str
    lsb: int
    width: int
    access: str
    reset: int = 0
    doc: str = ""

    @property
    def mask(self) -> int:
        return ((1 << self.width) - 1) << self.lsb


@dataclass(frozen=True)
class Register:
    name: str
    offset: int
    fields: tuple
    doc: str
    count: int = 1

    @property
    def reset(self) -> int:
        return sum((f.reset << f.lsb) for f in self.fields)

    def field(self, name: str) -> Field:
        for f in self.fields:
            if f.name == name:
                return f
        raise KeyError(f"register {self.name} has no field {name!r}")


F = Field
REGISTERS = (
    Register("ID", 0x00, (F("value", 0, 16, "ro", ID_VALUE, "constant 0x504C"),),
             "identification"),
    Register("CTRL", 0x01, (
        F("restart", 0, 1, "w1p", 0, "restart the sequencer from the offset trim and the "
                                     "clock recovery's frequency acquisition from its start"),
        F("prbs_clear", 1, 1, "w1p", 0, "clear the PRBS error count"),
        F("bubble_clear", 2, 1, "w1p", 0, "clear the bubble count"),
        F("bg_adapt", 3, 1, "rw", 1, "1: adaptation goes on after the first pass"),
        F("cal_val", 4, 1, "rw", 0, "cal_o while OVR.cal is set"),
        F("edge_mode", 5, 1, "rw", 0, "tap rules: 0 data-instant sign-sign on the error bit "
                                      "(the set that two_level chooses), 1 edge-based (the FIR vote at the data "
                                      "instant, the IIR's amplitude and time constant on the "
                                      "edge bit against D-3 and D-4 on symmetric transitions)"),
        F("two_level", 6, 1, "rw", 0, "with edge_mode 0: 1 the two-level rules (the data-instant "
                                      "votes on the level-3 and the level-2 decisions in "
                                      "alternate windows, the error sampler at THER and at half "
                                      "of T(THER) in volts, the loops stepped on the pair's sum, "
                                      "the time constant on D-4), 0 the data-instant rules (the "
                                      "default)"),
    ), "control"),
    Register("OVR", 0x02, (
        F("trim", 0, 1, "rw", 0, "hold the trims in effect, a TRIM[q] write loads trim q (a "
                                  "CTRL.restart keeps them); skip the trim phase. Cleared: the "
                                  "trims stay until the sequencer's next start state (a "
                                  "restart) clears them for its trim phase"),
        F("th", 1, 1, "rw", 0, "hold the threshold words in effect, a TH[q] write loads word "
                                "q; skip the threshold phases. Cleared: the adapted words "
                                "within 25 cycles"),
        F("tap", 2, 1, "rw", 0, "hold the FIR taps in effect, a TAP[s] write loads tap s; "
                                 "freeze the FIR loops. Cleared: the loops' codes"),
        F("iir_m", 3, 1, "rw", 0, "hold the IIR amplitude in effect, an IIR_M write loads it; "
                                   "freeze its loop. Cleared: the loop's code"),
        F("iir_rc", 4, 1, "rw", 0, "hold the IIR tau rank in effect, an IIR_RC write loads it; "
                                    "freeze its loop. Cleared: the loop's code"),
        F("cal", 5, 1, "rw", 0, "drive CTRL.cal_val as cal_o"),
    ), "override bit per code group"),
    Register("CTLE", 0x03, (
        F("rd", 0, 3, "rw", 7, "CTLE R DAC code (ctle_rd_o)"),
        F("cd", 3, 3, "rw", 4, "CTLE C DAC code (ctle_cd_o)"),
    ), "CTLE codes (not adapted)"),
    Register("STATUS", 0x04, (
        F("phase", 0, 3, "ro", 0, "sequencer state: 0 start, 1 trim, 2 threshold coarse, "
                                  "3 threshold tracking, 4 tap adaptation, 5 done, "
                                  "6 eye check, 7 wait for the clock recovery's lock"),
        F("cal_done", 3, 1, "ro", 0, "cal_done_o"),
        F("fail", 4, 1, "ro", 0, "fail_o, live: a cause of FAIL set in this pass, but "
                                 "FAIL.to_cdr, or the wait for the clock recovery's lock past "
                                 "its time-out now (0 again once the lock has come); cal_done "
                                 "needs it 0"),
        F("prbs_lock", 5, 1, "ro", 0, "prbs_lock_o"),
        F("cal", 6, 1, "ro", 1, "cal_o"),
    ), "status"),
    Register("FAIL", 0x05, (
        F("sat_trim", 0, 1, "ro", 0, "a trim at +-63 reads one-sided (SAT_TRIM_* says which)"),
        F("sat_ther", 1, 1, "ro", 0, "an error-sampler threshold THER saturated (SAT_SLICE.ther)"),
        F("sat_tap", 2, 1, "ro", 0, "a FIR tap saturated (SAT_SLICE.tap)"),
        F("sat_iir_m", 3, 1, "ro", 0, "the IIR amplitude saturated"),
        F("sat_iir_rc", 4, 1, "ro", 0, "the IIR time-constant index saturated"),
        F("eye_closed", 5, 1, "ro", 0, "the eye check after the first pass found a closed eye: "
                                       "over 1/16 of a slice's level-3 decisions below 5/6 "
                                       "THER, or under 64 of 1024 (SAT_SLICE.eye)"),
        F("to_trim", 8, 1, "ro", 0, "the trim phase timed out"),
        F("to_th_coarse", 9, 1, "ro", 0, "the threshold coarse phase timed out"),
        F("to_th_track", 10, 1, "ro", 0, "the threshold tracking phase timed out"),
        F("to_adapt", 11, 1, "ro", 0, "the tap adaptation phase timed out"),
        F("to_cdr", 12, 1, "ro", 0, "a wait for the clock recovery's lock (after the trim, or "
                                    "back after a loss of the lock, CDR_CTRL.en 1) timed out: "
                                    "cdr_lock_o not 1 within 16384 cycles (32.77 us) at "
                                    "CDR_FREQ.ref_cnt 32, up to twice that with the "
                                    "acquisition's windows at other counts; the sequencer waits "
                                    "on, adapting nothing, until the lock comes, and the bit "
                                    "stays as the record (STATUS.fail is the live status)"),
    ), "failure causes, sticky until a restart (STATUS.fail: the live status)"),
    Register("SAT_SLICE", 0x06, (
        F("tap", 0, 4, "ro", 0, "slices whose FIR tap saturated"),
        F("ther", 4, 4, "ro", 0, "slices whose THER saturated"),
        F("eye", 8, 4, "ro", 0, "slices whose eye check failed"),
    ), "saturated loops per slice"),
    Register("SAT_TRIM_LO", 0x07, (F("q", 0, 16, "ro", 0, "samplers 0..15 whose trim saturated"),),
             "saturated trims"),
    Register("SAT_TRIM_HI", 0x08, (F("q", 0, 4, "ro", 0, "samplers 16..19 whose trim saturated"),),
             "saturated trims"),
    Register("PRBS_ERR", 0x09, (F("count", 0, 16, "ro", 0, "prbs_err_o (saturating)"),),
             "PRBS7 bit errors while locked"),
    Register("BUBBLES", 0x0A, (F("count", 0, 16, "ro", 0, "thermometer bubbles (saturating)"),),
             "bubble count"),
    Register("CAL_TIME", 0x0B, (F("t64", 0, 16, "ro", 0, "clk_i cycles / 64 from the start to the "
                                                        "end of the first pass (saturating)"),),
             "calibration time"),
    Register("IIR_M", 0x0C, (F("m", 0, 6, "frc", 0, "IIR amplitude code (iir_m_o)"),),
             "IIR amplitude"),
    Register("IIR_RC", 0x0D, (F("index", 0, 6, "frc", 39, "tau rank (0 shortest): {iir_r_o, "
                                                          "iir_c_o} = tau_rc(index) of "
                                                          "pilark_tables_pkg; 39 is {7, 2}, 129 ps "
                                                          "on the stated table"),),
             "IIR time-constant index"),
    Register("CDR_FREQ", 0x0E, (
        F("ref_cnt", 0, 8, "rw", 32, "the frequency acquisition's expected count of clk_1g_i "
                                     "cycles (the oscillator / 4) in ref_div reference periods: "
                                     "32 for 156.25 MHz and 4 GHz; a write with ref_cnt below 16 "
                                     "or above 6.4 ref_div (a target over 4 GHz with the 156.25 "
                                     "MHz reference) is refused whole (CDR_FOUND.refused)"),
        F("ref_div", 8, 4, "rw", 5, "reference periods in the acquisition's base window (0 and 1 "
                                    "are refused: no count of 16 or more fits under 6.4 ref_div)"),
        F("acq_off", 12, 1, "rw", 0, "1: no frequency acquisition: the loop starts from "
                                     "CDR_CODE (its coarse code held at 32 or slower, "
                                     "CDR_FOUND.floor: under the logic's timed clock at ff) and "
                                     "the lock ignores the frequency monitor"),
        F("mon_tol", 13, 3, "rw", 1, "the frequency monitor's tolerance: a monitor window whose "
                                     "count error is beyond mon_tol 488 ppm (mon_tol counts at "
                                     "ref_cnt 32; scaled to the count's window at other ref_cnt, "
                                     "rounded up to a count) clears cdr_lock_o"),
    ), "clock recovery frequency acquisition (reference clock refclk_i)"),
    Register("CDR_DATA", 0x0F, (
        F("sym_min", 0, 4, "rw", 4, "a lock window counts as quiet only with at least sym_min "
                                    "2^(lock_win - 1) symmetric transitions (sym_min / 2 a "
                                    "cycle; 0: no floor; the reset asks for 64 in a 32-cycle "
                                    "window, where PRBS7 gives 248 to 253)"),
        F("miss_max", 4, 4, "rw", 2, "a lock window whose edge misses (an edge bit against the "
                                     "two decisions around it) with the window before's reach "
                                     "miss_max 2^lock_win / 16 clears cdr_lock_o, which then "
                                     "needs 16 quiet windows (0: not read)"),
        F("reacq_n", 8, 3, "rw", 4, "monitor windows in a row out of CDR_FREQ.mon_tol, or with "
                                    "the loop's integral at an end, before the fine search runs "
                                    "again (0 taken as 1)"),
    ), "clock recovery lock on the data"),
    Register("TAP", 0x10, (F("tap", 0, 6, "frc", 0, "first-tap code of slice s (tap_o[6s +: 6])"),),
             "FIR tap of slice s", count=4),
    Register("THER", 0x14, (F("ther", 0, 6, "ro", 0, "adapted error-sampler threshold of slice s, "
                                                     "before the trim"),),
             "tracked top level of slice s", count=4),
    Register("CDR_CTRL", 0x18, (
        F("en", 0, 1, "rw", 1, "1: the clock recovery runs once the sequencer is past the offset "
                               "trim (cal_o 0); 0: it holds CDR_CODE.fine_start, lock cleared"),
        F("pd_mode", 1, 1, "rw", 0, "phase detector vote: 0 the sign of late - early, 1 a "
                                    "majority by pd_margin"),
        F("pd_margin", 2, 5, "rw", 0, "the majority's margin (pd_mode 1; 0 taken as 1)"),
        F("kp", 7, 3, "rw", 5, "tracking proportional step 2^kp / 16 fine LSB a vote (once "
                               "cdr_lock_o has risen; CDR_ACQ before)"),
        F("ki", 10, 4, "rw", 8, "tracking integral step 2^-ki fine LSB a vote"),
    ), "clock recovery control"),
    Register("CDR_LOCK", 0x19, (
        F("lock_win", 0, 4, "rw", 5, "lock window 2^lock_win cycles (below 2 taken as 2)"),
        F("lock_frac", 4, 4, "rw", 1, "a window is quiet when |sum of votes| <= "
                                      "2^(lock_win - lock_frac)"),
        F("lock_n", 8, 4, "rw", 8, "quiet windows for cdr_lock_o (0 taken as 1)"),
    ), "clock recovery lock detector"),
    Register("CDR_CODE", 0x1A, (
        F("coarse", 0, 6, "rw", 63, "the oscillator's coarse code (dco_coarse_o) with "
                                    "CDR_FREQ.acq_off 1 or CDR_CTRL.en 0, held (below 32 taken "
                                    "as 32: CDR_FOUND.floor); not stepped by the loop; its "
                                    "reset, the slowest code, is also the code from the reset "
                                    "to the acquisition's first window"),
        F("fine_start", 6, 8, "rw", 255, "the fine code (dco_fine_o) while the loop holds, and "
                                         "the integral's start (with acq_off 1)"),
    ), "oscillator codes"),
    Register("CDR_STATUS", 0x1B, (
        F("locked", 0, 1, "ro", 0, "cdr_lock_o"),
        F("acq", 3, 1, "ro", 1, "1: the loop runs on the acquisition gains (CDR_ACQ), from its "
                                "start until cdr_lock_o first rises; 0: on CDR_CTRL's kp, ki"),
        F("near_end", 1, 2, "ro", 2, "{integral above 239 LSB, below 16 LSB}: the fine code near "
                                     "an end of its range"),
        F("fine", 8, 8, "ro", 255, "the fine code in effect (dco_fine_o)"),
    ), "clock recovery status"),
    Register("CDR_INTEG", 0x1C, (
        F("integ", 0, 16, "ro", 255 << 8, "the loop's integral, its upper 16 bits: fine LSB in "
                                          "8.8"),
    ), "clock recovery integral"),
    Register("CDR_ACQ", 0x1D, (
        F("kp_acq", 0, 3, "rw", 6, "the acquisition's proportional step 2^kp_acq / 16 fine LSB "
                                   "a vote (from the loop's start until cdr_lock_o first rises)"),
        F("ki_acq", 4, 4, "rw", 5, "the acquisition's integral step 2^-ki_acq fine LSB a vote"),
    ), "clock recovery acquisition gains"),
    Register("CDR_FOUND", 0x1E, (
        F("coarse", 0, 6, "ro", 63, "the coarse code the frequency acquisition found (held by "
                                    "the loop; CDR_CODE.coarse with CDR_FREQ.acq_off 1)"),
        F("fine", 6, 8, "ro", 255, "the fine code it found (the integral's start)"),
        F("refused", 14, 1, "ro", 0, "1: the last CDR_FREQ write was refused (ref_cnt below 16 "
                                     "or above 6.4 ref_div): CDR_FREQ kept its value; 0 after an "
                                     "accepted write"),
        F("floor", 15, 1, "ro", 0, "1: a forced code (CDR_FREQ.acq_off 1 or CDR_CTRL.en 0) with "
                                   "CDR_CODE.coarse below 32: the oscillator runs at coarse 32 "
                                   "(CDR_FERR.state 5)"),
    ), "clock recovery acquisition result"),
    Register("CDR_FERR", 0x1F, (
        F("err", 0, 12, "ro", 0, "the last frequency window's count error: count - expected "
                                 "(two's complement, clamped to -2048..2047)"),
        F("state", 12, 3, "ro", 0, "acquisition: 0 off, 1 coarse search, 2 fine search, 3 "
                                   "found (the loop not yet running), 4 tracking (the monitor), "
                                   "5 off with the forced code's coarse held at 32 "
                                   "(CDR_FOUND.floor)"),
        F("freq_ok", 15, 1, "ro", 0, "the last monitor window within CDR_FREQ.mon_tol"),
    ), "clock recovery frequency error and acquisition state"),
    Register("TRIM", 0x20, (F("trim", 0, 7, "frc", 0, "signed offset trim of sampler q = 5s + w "
                                                      "(two's complement, -63..63)"),),
             "offset trim of sampler q", count=20),
    Register("CDR_DSTAT", 0x34, (
        F("misses", 0, 8, "ro", 0, "the last lock window's edge misses (saturating at 255)"),
        F("syms", 8, 8, "ro", 0, "the last lock window's symmetric transitions / 4 (saturating "
                                 "at 255)"),
    ), "clock recovery lock window statistics"),
    Register("TH", 0x40, (F("word", 0, 7, "frc", 0, "signed threshold word of sampler q (adapted "
                                                    "+ trim, saturated; two's complement)"),),
             "threshold word of sampler q", count=20),
)


def check_table(regs=REGISTERS) -> None:
    """Raise ValueError on an overlap, a field out of the word, a bad access or reset value."""
    used = {}
    names = set()
    for r in regs:
        if r.name in names:
            raise ValueError(f"register name {r.name} twice")
        names.add(r.name)
        if r.count < 1:
            raise ValueError(f"{r.name}: count must be at least 1")
        for a in range(r.offset, r.offset + r.count):
            if not 0 <= a < (1 << ADDR_WIDTH):
                raise ValueError(f"{r.name}: address {a:#x} outside {ADDR_WIDTH} bits")
            if a in used:
                raise ValueError(f"{r.name}: address {a:#x} already used by {used[a]}")
            used[a] = r.name
        bits = 0
        fnames = set()
        for f in r.fields:
            if f.name in fnames:
                raise ValueError(f"{r.name}: field {f.name} twice")
            fnames.add(f.name)
            if f.access not in ACCESS:
                raise ValueError(f"{r.name}.{f.name}: unknown access {f.access!r}")
            if f.width < 1 or f.lsb < 0 or f.lsb + f.width > REG_WIDTH:
                raise ValueError(f"{r.name}.{f.name}: bits {f.lsb}+{f.width} outside the word")
            if bits & f.mask:
                raise ValueError(f"{r.name}.{f.name}: overlaps another field")
            bits |= f.mask
            if not 0 <= f.reset < (1 << f.width):
                raise ValueError(f"{r.name}.{f.name}: reset {f.reset} does not fit {f.width} bits")


def register(name: str) -> Register:
    for r in REGISTERS:
        if r.name == name:
            return r
    raise KeyError(f"no register {name!r}")


def address(name: str, index: int = 0) -> int:
    """Address of register `name` (element `index` of an array)."""
    r = register(name)
    if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < r.count:
        raise ValueError(f"{name}: index {index!r} outside 0..{r.count - 1}")
    return r.offset + index


def encode(name: str, **values: int) -> int:
    """16-bit word of register `name` with the given field values (others 0)."""
    r = register(name)
    word = 0
    for k, v in values.items():
        f = r.field(k)
        if not isinstance(v, int) or not 0 <= v < (1 << f.width):
            raise ValueError(f"{name}.{k}: value {v!r} does not fit {f.width} bits")
        word |= v << f.lsb
    return word


def decode(name: str, word: int) -> dict:
    """Field values of a 16-bit word read from register `name`."""
    if not isinstance(word, int) or not 0 <= word < (1 << REG_WIDTH):
        raise ValueError(f"register word {word!r} is not a {REG_WIDTH}-bit value")
    r = register(name)
    return {f.name: (word >> f.lsb) & ((1 << f.width) - 1) for f in r.fields}


def signed7(v: int) -> int:
    """Two's-complement 7-bit field (TRIM, TH) to a Python int."""
    if not 0 <= v < 128:
        raise ValueError(f"{v!r} is not a 7-bit field value")
    return v - 128 if v >= 64 else v


def sv_package(regs=REGISTERS) -> str:
    check_table(regs)
    out = [
        "// Pilark register map: addresses, fields, reset values and access of pilark_logic's",
        "// registers (16 bits on an 8-bit address).",
        "// GENERATED from the table in pilark/logic/regmap.py by",
        f"//   {GENERATOR}",
        "// Do not edit: change the table and regenerate.",
        "// Access: ro read only; rw read/write; w1p write 1 for a one-cycle pulse (reads 0);",
        "// frc write: loads the code's own register while the group's OVR bit is set (ignored",
        "// while it is 0); read: the code in effect.",
        "// Waiver: a register map's constants are not all used by the logic (widths, reset values",
        "// of every field are here for completeness and for the benches).",
        "/* verilator lint_off UNUSEDPARAM */",
        "package pilark_regmap_pkg;",
        "",
        f"  localparam int unsigned PILARK_REG_W  = {REG_WIDTH};",
        f"  localparam int unsigned PILARK_ADDR_W = {ADDR_WIDTH};",
        "",
    ]
    for r in regs:
        p = f"PILARK_{r.name}"
        out.append(f"  // {r.name}: {r.doc}" + (f" ({r.count} registers)" if r.count > 1 else ""))
        out.append(f"  localparam logic [7:0] {p}_OFFSET = 8'h{r.offset:02x};")
        if r.count > 1:
            out.append(f"  localparam int unsigned {p}_COUNT = {r.count};")
        out.append(f"  localparam logic [15:0] {p}_RESVAL = 16'h{r.reset:04x};")
        for f in r.fields:
            q = f"{p}_{f.name.upper()}"
            out += textwrap.wrap(f"{f.name} ({f.access}): {f.doc}", width=96,
                                 initial_indent="  // ", subsequent_indent="  //   ")
            out.append(f"  localparam int unsigned {q}_LSB = {f.lsb};")
            out.append(f"  localparam int unsigned {q}_WIDTH = {f.width};")
            out.append(f"  localparam logic [{f.width - 1}:0] {q}_RESVAL = "
                       f"{f.width}'h{f.reset:x};")
        out.append("")
    out.append("endpackage")
    out.append("/* verilator lint_on UNUSEDPARAM */")
    out.append("")
    return "\n".join(out)


def markdown(regs=REGISTERS) -> str:
    check_table(regs)
    rows = ["| Address | Register | Field | Bits | Access | Reset | Meaning |",
            "|---|---|---|---|---|---|---|"]
    for r in regs:
        a = f"0x{r.offset:02x}" + (f"..0x{r.offset + r.count - 1:02x}" if r.count > 1 else "")
        for f in r.fields:
            bits = f"{f.lsb}" if f.width == 1 else f"{f.lsb + f.width - 1}:{f.lsb}"
            rows.append(f"| {a} | {r.name} | {f.name} | {bits} | {f.access} | {f.reset:#x} | "
                        f"{f.doc} |")
    return "\n".join(rows) + "\n"

# ---------------------------------------------------------------------------------------------
# The DAC tables' package (rtl/pilark_tables_pkg.sv), from pilark.model.stated's tables


def vth_codes():
    """The threshold DAC's volts at codes 0..63 (pilark.model.stated.vth_table, the positive half)."""
    return stated.vth_table()[63:]


def vth_rom():
    """The threshold ROM: code 0..63 -> threshold in VTH_UNIT (0.1 mV), rounded."""
    return [int(round(v / VTH_UNIT)) for v in vth_codes()]


def nearest_code(v_units, rom=None):
    """The signed code -63..63 whose ROM value is nearest v_units (a tie goes to the smaller
    magnitude), the rule the threshold-word search of pilark_codes converges to."""
    rom = vth_rom() if rom is None else rom
    a = abs(int(v_units))
    k = 0
    while k < 63 and 2 * a > rom[k] + rom[k + 1]:
        k += 1
    return k if v_units >= 0 else -k


def two_thirds_rom():
    """T(c): the code nearest two thirds of code c's threshold in volts (the data thresholds)."""
    v = vth_codes()
    return [int(np.argmin(np.abs(v - 2.0 / 3.0 * v[c]))) for c in range(64)]


def eye_rom():
    """E(c): the code nearest EYE_FRACTION of code c's threshold in volts (the eye check)."""
    v = vth_codes()
    return [int(np.argmin(np.abs(v - EYE_FRACTION * v[c]))) for c in range(64)]


def tau_pairs():
    """The {r, c} pairs the time-constant loop uses, sorted by the stated tau(r, c): a pair of a
    lower R (r < 7) only where its tau is below the next R's shortest, tau(r + 1, 0), and every C
    of the highest R. The load's R also sets the tap's amplitude (A = I R), so for a time
    constant that a higher R reaches the loop takes the higher R: on the stated tables the top
    amplitude is 31.4 mV at r = 0 and 70.9 mV at r = 7 (tt). Returns (pairs r * 8 + c, taus)."""
    _, tau = stated.iir_tables()
    keep = [(float(tau[r, c]), 8 * r + c) for r in range(8) for c in range(8)
            if r == 7 or tau[r, c] < tau[r + 1, 0]]
    keep.sort()
    return [i for _, i in keep], [t for t, _ in keep]


def tau_order():
    """The 64 ranks of the time-constant loop: rank k is pair tau_pairs()[k * n // 64] (n pairs),
    so the ranks rise with tau and each pair holds about 64 / n neighbouring ranks. Returns
    (pairs by rank, taus by rank)."""
    pairs, taus = tau_pairs()
    n = len(pairs)
    idx = [k * n // 64 for k in range(64)]
    return [pairs[i] for i in idx], [taus[i] for i in idx]


TAU_START_PS = 116.0      # the start time constant, mid-range (the first cut's start pair {4, 4})


def tau_rank_start():
    """The start rank: the first rank of the pair whose stated tau is nearest TAU_START_PS."""
    order, taus = tau_order()
    best = min(range(64), key=lambda k: (abs(taus[k] * 1e12 - TAU_START_PS), k))
    return order.index(order[best])


def _rom_function(name, width, values, doc):
    out = [f"  // {doc}", f"  function automatic logic [{width - 1}:0] {name}(input logic [5:0] x);",
           f"    logic [{width - 1}:0] r;", "    unique case (x)"]
    items = [f"6'd{i}: r = {width}'d{v};" for i, v in enumerate(values)]
    for i in range(0, 64, 4):
        out.append("      " + "  ".join(f"{it:<22}" for it in items[i:i + 4]).rstrip())
    out += ["      default: r = '0;", "    endcase", "    return r;", "  endfunction", ""]
    return out


def tables_package() -> str:
    rom = vth_rom()
    order, taus = tau_order()
    sums = [0] + [rom[k - 1] + rom[k] for k in range(1, 64)]
    out = [
        "// Pilark DAC tables: the ROMs pilark_logic takes from the stated DAC curves.",
        "// GENERATED from pilark.model.stated (VTH_POINTS, IIR_R, IIR_C0, IIR_C_LSB) by pilark/logic/regmap.py:",
        f"//   {TABLES_GENERATOR}",
        "// Do not edit: change the stated tables and regenerate.",
        "// vth_mv10(c): the threshold DAC at code c (0..63) in 0.1 mV; vth_pair(k) = vth_mv10(k-1) +",
        "//   vth_mv10(k) (k = 1..63; 0 at 0), the doubled midpoint between codes k-1 and k;",
        "// two_thirds(c): the code nearest two thirds of code c in volts (data thresholds);",
        f"// eye_code(c): the code nearest {EYE_FRACTION:.4f} of code c in volts (the eye check's",
        "//   error threshold, between the top data threshold and THER);",
        "// tau_rc(k): the {r, c} pair (r * 8 + c) of rank k of the IIR time constant: the pairs of",
        "//   pilark.logic.regmap.tau_pairs (a lower R only below the next R's shortest tau, every C of the",
        "//   highest R, since R also sets the tap's amplitude), sorted by the stated tt table",
        "//   tau(r, c) = R(r) C(c) and spread over the 64 ranks; R and C scale together over the",
        "//   corners (rscale, cscale), so the order holds at every corner.",
        f"//   tau_rc(0) = {order[0]} ({taus[0] * 1e12:.1f} ps) .. tau_rc(63) = {order[-1]} "
        f"({taus[-1] * 1e12:.1f} ps); start rank {tau_rank_start()} = pair {order[tau_rank_start()]} "
        f"({taus[tau_rank_start()] * 1e12:.1f} ps).",
        "/* verilator lint_off UNUSEDPARAM */",
        "package pilark_tables_pkg;",
        "",
        f"  localparam logic [5:0] TauRankStart = 6'd{tau_rank_start()};",
        "",
    ]
    out += _rom_function("vth_mv10", 11, rom, "threshold DAC, 0.1 mV a unit")
    out += _rom_function("vth_pair", 12, sums, "vth_mv10(k - 1) + vth_mv10(k)")
    out += _rom_function("two_thirds", 6, two_thirds_rom(), "T(c), two thirds in volts")
    out += _rom_function("eye_code", 6, eye_rom(), "E(c), the eye check's fraction in volts")
    out += _rom_function("tau_rc", 6, order, "{r, c} of the k-th shortest tau")
    out += ["endpackage", "/* verilator lint_on UNUSEDPARAM */", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--sv", type=Path, help="write the SystemVerilog package here")
    g.add_argument("--check", type=Path, help="compare the package with this file")
    g.add_argument("--markdown", action="store_true", help="print the register table")
    g.add_argument("--tables", type=Path, help="write the DAC tables' package here")
    g.add_argument("--check-tables", type=Path, help="compare the tables' package with this file")
    a = ap.parse_args(argv)
    if a.tables:
        a.tables.write_text(tables_package())
        return 0
    if a.check_tables:
        if not a.check_tables.is_file() or a.check_tables.read_text() != tables_package():
            print(f"Error: {a.check_tables} differs from pilark.model.stated's tables; run "
                  f"{TABLES_GENERATOR}", file=sys.stderr)
            return 1
        return 0
    text = sv_package()
    if a.sv:
        a.sv.write_text(text)
        return 0
    if a.check:
        if not a.check.is_file() or a.check.read_text() != text:
            print(f"Error: {a.check} differs from the table in pilark/logic/regmap.py; run {GENERATOR}",
                  file=sys.stderr)
            return 1
        return 0
    sys.stdout.write(markdown())
    return 0


if __name__ == "__main__":
    sys.exit(main())
