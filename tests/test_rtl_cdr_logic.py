"""The clock recovery inside pilark_logic (rtl/tb/tb_cdr_logic.sv, Icarus): the CDR registers'
reset values, fields and read-back, the oscillator code ports, the enable rule (CDR_CTRL.en and
cal_o, with the sequencer's own offset trim and with cal_o forced), the latency from the input
ports to dco_fine_o, the lock on the data (CDR_DATA's floor of symmetric transitions and bound on
edge misses, CDR_DSTAT's counts), the sequencer's wait for the lock (its time-out, after which it
stays in the wait), and the frequency acquisition on a reference clock (its timeline against the
bench's fixed clocks, a loss of the frequency, CTRL.restart). pilark_cdr's own arithmetic is
tests/test_rtl_cdr.py's.

Row r of the bench is the r-th rising edge of clk_i after the reset's release (t_r = 6500 + 2000 r
ps): its outputs 100 ps after that edge, then line r's inputs (the register port sampled at edge
r + 1; word A captured at t_r + 1000 ps, word B at t_r + 2000 ps)."""
import pytest

from pilark.logic import regmap
from pilark.benches.reset import RTL, BenchError, bench_rows, icarus, rtl_paths

TB = RTL / "tb" / "tb_cdr_logic.sv"
T0_PS, CYCLE_PS = 6500, 2000
LEAD = 4          # lines before the first write (the logic leaves reset after the second edge)
# the acquisition gains (CDR_ACQ's reset), in effect from the loop's start until cdr_lock_o rises
KP_ACQ = regmap.register("CDR_ACQ").field("kp_acq").reset
KI_ACQ = regmap.register("CDR_ACQ").field("ki_acq").reset


# CDR_FREQ with the acquisition off (the other fields at their resets): the loop alone from
# CDR_CODE, as before the acquisition came in; these tests drive no reference clock
FREQ_RESET = {f.name: f.reset for f in regmap.register("CDR_FREQ").fields}
ACQ_OFF = dict(FREQ_RESET, acq_off=1)


# ---- words and lines --------------------------------------------------------------------------
def word(levels, edges):
    """(therm 48 bits, edge 16 bits) of a 1 GHz word of 16 levels."""
    th = sum((int(lv >= 1) | int(lv >= 2) << 1 | int(lv >= 3) << 2) << (3 * i)
             for i, lv in enumerate(levels))
    return th, sum(int(e) << i for i, e in enumerate(edges))


# levels 1, 3, 0, 3, 0 ... 3: symmetric transitions at symbols 2..15 only (14 a word; the
# pair (3, 1) across words and (1, 3) are not symmetric), E = 1 on a rising one is late
_LEV = [1] + [3 if i % 2 else 0 for i in range(1, 16)]
LATE = word(_LEV, [int(i >= 2 and lv == 3) for i, lv in enumerate(_LEV)])
EARLY = word(_LEV, [int(i >= 2 and lv == 0) for i, lv in enumerate(_LEV)])
QUIET = word([0] * 16, [0] * 16)          # no transition: no vote


def ln(a=QUIET, b=QUIET, we=0, addr=0, wdata=0):
    return (we, addr, wdata, a, b)


def wr(name, a=QUIET, b=QUIET, **fields):
    return ln(a, b, 1, regmap.address(name), regmap.encode(name, **fields))


def rd(name, a=QUIET, b=QUIET):
    return ln(a, b, 0, regmap.address(name), 0)


def run(tmp_path, lines, name="cdrl"):
    stim = tmp_path / f"{name}.hex"
    stim.write_text("".join(f"{we:x} {addr:x} {wd:x} {a[0]:x} {a[1]:x} {b[0]:x} {b[1]:x}\n"
                            for we, addr, wd, a, b in lines))
    out = icarus(tmp_path, TB, "tb_cdr_logic", rtl_paths(), [f"stim={stim}", f"n={len(lines)}"],
                 name=name)
    return parse(out, len(lines))


ROW_FIELDS = 13      # r t_r cal fine coarse lock rdata tap th_sign th_mag iir_m iir_r iir_c


def parse(out, n):
    rows = []
    for f in bench_rows(out, n, ROW_FIELDS):
        r, t, cal, fine, coarse, lock = (int(v) for v in f[0:6])
        rows.append(dict(r=r, t=t, cal=cal, fine=fine, coarse=coarse, lock=lock,
                         rdata=int(f[6], 16)))
    if any(row["t"] != T0_PS + CYCLE_PS * row["r"] for row in rows):
        raise BenchError("rows not at the stated edges")
    return rows


def ref_fine(votes, fstart=128, kp=2, ki=8):
    """The fine code after each vote (pilark_cdr's header: the proportional step and the
    sigma-delta on the integral before the vote's own step), from I = fstart, r = 0."""
    one, imax = 1 << 16, (256 << 16) - 1
    i, r, out = fstart << 16, 0, []
    for v in votes:
        x = i + r - v * (one * (1 << kp) // 16)
        i = min(max(i - v * (one >> ki), 0), imax)
        if 0 <= x <= imax:
            f, r = x >> 16, x & 0xFFFF
        else:
            f = 0 if x < 0 else 255
        out.append(f)
    return out


def first_change(rows, key, start):
    v0 = rows[start][key]
    for row in rows[start:]:
        if row[key] != v0:
            return row["r"]
    return None


# ---- tests ------------------------------------------------------------------------------------
def test_reset_values_and_register_fields(tmp_path):
    """Each CDR register reads its reset value from the table; the ports start at CDR_CODE's reset
    (coarse 63, fine 255: the slowest code) with the lock low; fields written with unequal values
    read back at their positions (CDR_CTRL written all ones reads its 14 bits, CDR_ACQ its 7), and
    CDR_CODE drives the ports while the loop holds (CDR_CTRL.en written 0, so the acquisition is
    off; cal_o is 1 through the sequencer's start and trim)."""
    names = ["CDR_CTRL", "CDR_LOCK", "CDR_CODE", "CDR_STATUS", "CDR_INTEG", "CDR_ACQ"]
    lines = [ln()] * LEAD + [rd(nm) for nm in names]
    ctrl = dict(en=0, pd_mode=1, pd_margin=19, kp=5, ki=11)
    lock = dict(lock_win=9, lock_frac=3, lock_n=12)
    lines += [wr("CDR_CTRL", **ctrl), wr("CDR_LOCK", **lock), wr("CDR_CODE", coarse=45,
                                                                   fine_start=77)]
    lines += [rd("CDR_CTRL"), rd("CDR_LOCK"), rd("CDR_CODE"), rd("CDR_STATUS"), rd("CDR_INTEG")]
    lines += [ln(we=1, addr=regmap.address("CDR_CTRL"), wdata=0xFFFF), rd("CDR_CTRL"), ln()]
    lines += [wr("CDR_ACQ", kp_acq=3, ki_acq=11), rd("CDR_ACQ"),
              ln(we=1, addr=regmap.address("CDR_ACQ"), wdata=0xFFFF), rd("CDR_ACQ"), ln()]
    rows = run(tmp_path, lines)
    assert regmap.register("CDR_CTRL").reset == 0x2281
    assert regmap.register("CDR_CODE").reset == 0x3FFF
    assert regmap.register("CDR_ACQ").reset == 0x56
    for k, nm in enumerate(names):      # line LEAD + k is read in row LEAD + k + 1
        if nm != "CDR_STATUS":          # its table reset: test_cdr_status_reads_its_table_reset
            assert rows[LEAD + k + 1]["rdata"] == regmap.register(nm).reset, nm
    # CDR_STATUS from its fields' definitions: locked 0, near_end {255 > 239, 255 < 16} = 2 (the
    # integral's reset, fine 255, lies above 239), acq 1, fine 255; CDR_INTEG 255 in 8.8
    assert regmap.decode("CDR_STATUS", rows[LEAD + 4]["rdata"]) == dict(locked=0, near_end=2,
                                                                        acq=1, fine=255)
    assert rows[LEAD + 5]["rdata"] == 0xFF00
    assert all(row["coarse"] == 63 and row["fine"] == 255 and row["lock"] == 0
               for row in rows[:LEAD + 7])
    b = LEAD + 6                        # the writes: lines b, b + 1, b + 2; reads from line b + 3
    assert regmap.decode("CDR_CTRL", rows[b + 4]["rdata"]) == ctrl
    assert regmap.decode("CDR_LOCK", rows[b + 5]["rdata"]) == lock
    assert regmap.decode("CDR_CODE", rows[b + 6]["rdata"]) == dict(coarse=45, fine_start=77)
    st = regmap.decode("CDR_STATUS", rows[b + 7]["rdata"])
    assert st == dict(locked=0, near_end=0, acq=1, fine=77)
    assert rows[b + 8]["rdata"] == 77 << 8              # the integral loaded with fine_start
    # CDR_CODE written at edge b + 3: pilark_cdr's registers take it at edge b + 4
    assert (rows[b + 3]["coarse"], rows[b + 3]["fine"]) == (63, 255)
    assert (rows[b + 4]["coarse"], rows[b + 4]["fine"]) == (45, 77)
    assert rows[b + 10]["rdata"] == 0x3FFF
    assert regmap.decode("CDR_ACQ", rows[b + 13]["rdata"]) == dict(kp_acq=3, ki_acq=11)
    assert rows[b + 15]["rdata"] == 0xF7
    assert all(row["cal"] == 1 for row in rows)


def test_cdr_status_reads_its_table_reset(tmp_path):
    """CDR_STATUS read after the reset equals its reset value in the table (pilark/logic/regmap.py)."""
    rows = run(tmp_path, [ln()] * LEAD + [rd("CDR_STATUS"), ln()], name="stat")
    assert rows[LEAD + 1]["rdata"] == regmap.register("CDR_STATUS").reset


@pytest.mark.parametrize("kind,sign", [("late", -1), ("early", +1)])
def test_holds_through_the_trim_then_runs(tmp_path, kind, sign):
    """Late (early) words from the start, no override, the acquisition off and CDR_CODE written
    to fine_start 128 (mid-range: from its reset, 255, an early clock's code could not rise): the
    fine code is CDR_CODE's reset 255 until the write reaches the ports (two edges after its
    line), then 128; the sequencer's start and offset trim keep cal_o at 1 and the fine code at
    128; the loop runs from the 9th edge after cal_o falls (CdrCalWait = 8 edges of cal_o at 0,
    then pilark_cdr's code stage): from that edge on the fine code is the header's arithmetic for
    one vote a cycle on the acquisition gains (CDR_ACQ's reset: a one-sided vote never locks),
    bit for bit (down for a late clock, up for an early one; a late clock moves it at that very
    edge, 128 - Kp_acq); CDR_STATUS.fine reads dco_fine_o."""
    w = LATE if kind == "late" else EARLY
    n = 1400
    lines = [ln(w, w)] * LEAD + [wr("CDR_FREQ", w, w, **ACQ_OFF),
                                 wr("CDR_CODE", w, w, coarse=40, fine_start=128)]
    lines += [rd("CDR_STATUS", w, w)] * (n - LEAD - 2)
    rows = run(tmp_path, lines, name=kind)
    fall = next(row["r"] for row in rows if row["r"] > 0 and row["cal"] == 0)
    assert 16 < fall < n - 200 and all(row["cal"] == 0 for row in rows[fall:])
    assert all((row["fine"], row["coarse"]) == (255, 63) for row in rows[:LEAD + 3])
    assert all((row["fine"], row["coarse"]) == (128, 40) for row in rows[LEAD + 3:fall + 9])
    fines = [row["fine"] for row in rows[fall + 9:]]
    assert fines == ref_fine([-sign] * len(fines), kp=KP_ACQ, ki=KI_ACQ)
    assert fines[0] == 128 + sign * (1 << KP_ACQ) // 16
    if kind == "late":
        assert first_change(rows, "fine", LEAD + 3) == fall + 9
    assert (fines[-1] - 128) * sign >= 1
    for row in rows[LEAD + 3:]:
        st = regmap.decode("CDR_STATUS", row["rdata"])
        assert st["fine"] == row["fine"] and st["locked"] == row["lock"]


def test_en_low_holds_with_cal_low(tmp_path):
    """cal_o forced to 0 (OVR.cal with CTRL.cal_val 0) and late words: with CDR_CTRL.en 0 the fine
    code stays at fine_start (CDR_CODE 90) and the lock low; written back to 1, the loop runs from
    the second edge after the write's line (the write's edge, then pilark_cdr's code stage): the
    fine code from there is the header's arithmetic for a late vote a cycle from 90 on the
    acquisition gains (CDR_ACQ's reset; CDR_CTRL's kp 2, ki 8 are the tracking ones), bit for
    bit."""
    lw = (LATE, LATE)
    lines = [ln(*lw)] * LEAD + [wr("CDR_FREQ", *lw, **ACQ_OFF)]
    lines += [wr("CDR_CTRL", *lw, en=0, kp=2, ki=8), wr("CDR_CODE", *lw, coarse=20, fine_start=90),
              wr("OVR", *lw, cal=1)]
    lines += [ln(*lw)] * 60
    on = len(lines)
    lines += [wr("CDR_CTRL", *lw, en=1, kp=2, ki=8)] + [ln(*lw)] * 40
    rows = run(tmp_path, lines, name="enlow")
    assert all(row["cal"] == 0 for row in rows[LEAD + 5:])
    assert all(row["fine"] == 90 and row["lock"] == 0 for row in rows[LEAD + 4:on + 1])
    # the write is sampled at edge on + 1; cdr_en, then pilark_cdr's code stage at on + 2
    ch = first_change(rows, "fine", on)
    assert ch == on + 2
    fines = [row["fine"] for row in rows[ch:]]
    assert fines == ref_fine([1] * len(fines), fstart=90, kp=KP_ACQ, ki=KI_ACQ)
    assert fines[0] == 90 - (1 << KP_ACQ) // 16


@pytest.mark.parametrize("which", ["A", "B"])
def test_latency_from_the_input_ports(tmp_path, which):
    """cal_o forced to 0, quiet words, then late words from word A (the later word of a pair) or
    word B (the earlier one) of line k0: dco_fine_o first moves 5 ns after the capture edge of the
    first late word when it is the later one, 6 ns when it is the earlier one (the pair register,
    the vote, the code: three clk_i edges). The acquisition's Kp written to 1/4 LSB, so that the
    first step is one LSB down, from CDR_CODE's reset fine_start 255 to 254."""
    lines = [ln()] * LEAD + [wr("CDR_FREQ", **ACQ_OFF), wr("CDR_ACQ", kp_acq=2, ki_acq=8),
                             wr("OVR", cal=1)] + [ln()] * 40
    k0 = len(lines)
    if which == "A":
        lines += [ln(LATE, LATE)] * 30
        capture = T0_PS + CYCLE_PS * k0 + 1000
    else:
        lines += [ln(QUIET, LATE)] + [ln(LATE, LATE)] * 29
        capture = T0_PS + CYCLE_PS * k0 + 2000
    rows = run(tmp_path, lines, name="lat" + which)
    assert all(row["fine"] == 255 for row in rows[:k0])
    ch = first_change(rows, "fine", k0)
    assert ch is not None and rows[ch]["fine"] == 254
    # t: the rising edge of clk_i that moved the code
    assert rows[ch]["t"] - capture == (5000 if which == "A" else 6000)


def test_lock_on_zero_mean_votes_and_cleared_by_en(tmp_path):
    """Alternating late and early cycles (mean vote 0) with cal_o forced to 0: cdr_lock_o rises
    after lock_n = 8 quiet windows of 32 cycles (not before 8 x 32 cycles of running) and
    CDR_STATUS.locked with it; CDR_CTRL.en written 0 clears it at once and loads fine_start.
    Both gears written to Kp 1/4 LSB, Ki 2^-8 LSB and CDR_CODE to fine_start 128 (so that the
    code stays at 128, below, away from the reset's 255 at the top of the range). These words
    hold 28 symmetric transitions a cycle (14 a word), over CDR_DATA.sym_min's floor (reset 4: 64
    in a 32-cycle window), and no edge miss."""
    lines = [ln()] * LEAD + [wr("CDR_FREQ", **ACQ_OFF), wr("CDR_ACQ", kp_acq=2, ki_acq=8),
                             wr("CDR_CODE", coarse=20, fine_start=128),
                             wr("CDR_CTRL", en=1, kp=2, ki=8), wr("OVR", cal=1)]
    run_from = len(lines) + 9
    # word A of line k and word B of line k - 1 pair up: kinds by line, K(k) for A, K(k + 1) for B
    kinds = [EARLY if k % 2 else LATE for k in range(8 * 32 + 81)]
    lines += [ln(kinds[k], kinds[k + 1]) for k in range(8 * 32 + 80)]
    off = len(lines)
    lines += [wr("CDR_CTRL", en=0, kp=2, ki=8)] + [rd("CDR_STATUS")] * 6
    rows = run(tmp_path, lines, name="lock")
    lk = [row["lock"] for row in rows]
    up = lk.index(1)
    assert run_from + 8 * 32 - 32 <= up <= run_from + 8 * 32 + 40
    assert all(lk[up:off + 1])
    # the first vote is early (word A of the first line with B of the line before, quiet), then
    # late, early ...: 128 + 1/4, 128 + 1/256 - 1/4 + 1/4 ... the code stays at 128 (a late vote
    # first would swing it 127, 129, 127 ...)
    assert {row["fine"] for row in rows[LEAD + 4:off + 3]} == {128}
    assert lk[off + 2] == 0 and rows[off + 2]["fine"] == 128
    assert all(regmap.decode("CDR_STATUS", row["rdata"])["locked"] == 0 for row in rows[off + 3:])


def test_bench_fails_on_a_short_stimulus(tmp_path):
    stim = tmp_path / "short.hex"
    stim.write_text("0 0 0 0 0 0 0\n")
    with pytest.raises(BenchError):
        parse(icarus(tmp_path, TB, "tb_cdr_logic", rtl_paths(), [f"stim={stim}", "n=3"],
                     name="short"), 3)


# ---- the sequencer's wait for the lock (pilark_seq, SeqCdrWait) --------------------------------
PHASE_WAIT = 7                # STATUS.phase of SeqCdrWait
TIMEOUT_CDR = 16384           # pilark_pkg's TimeoutCdr


def phases(rows, start):
    """STATUS.phase of every row from start (every line reads STATUS): row r shows the state
    after edge r."""
    return [regmap.decode("STATUS", row["rdata"])["phase"] for row in rows[start:]]


def runs_of(seq):
    out = []
    for v in seq:
        if not out or out[-1][0] != v:
            out.append([v, 0])
        out[-1][1] += 1
    return out


def test_sequencer_waits_for_the_lock_after_the_trim(tmp_path):
    """Alternating late and early words (mean vote 0) from the start, no override, every register
    at its reset (CDR_CTRL.en 1): start (0), trim (1), then the wait (7) from the trim's end, with
    cal_o 0 and the loop running from CdrCalWait edges later; the sequencer leaves the wait for
    the threshold coarse phase (2) at the edge after cdr_lock_o rises, and FAIL.to_cdr stays 0
    (these words saturate trims: other causes are set, not that one)."""
    n = 1400
    lines = [ln(LATE, EARLY)] * LEAD + [wr("CDR_FREQ", LATE, EARLY, **ACQ_OFF)]
    lines += [rd("STATUS", LATE, EARLY)] * (n - LEAD - 11)
    lines += [rd("FAIL", LATE, EARLY)] * 10
    rows = run(tmp_path, lines, name="wait")
    ph = phases(rows, LEAD + 2)[:n - LEAD - 12]
    order = [v for v, _ in runs_of(ph)]
    assert order[:4] == [0, 1, PHASE_WAIT, 2], order[:6]
    w0 = LEAD + 2 + ph.index(PHASE_WAIT)
    w1 = LEAD + 2 + ph.index(2)
    # cal_o, pilark_codes' register, falls one edge after the state
    assert rows[w0]["cal"] == 1 and all(row["cal"] == 0 for row in rows[w0 + 1:])
    up = next(row["r"] for row in rows if row["lock"] == 1)
    assert w0 + 8 + 8 * 32 - 32 <= up <= w0 + 8 + 8 * 32 + 40     # 8 quiet windows of running
    assert w1 == up + 1
    assert regmap.decode("FAIL", rows[-1]["rdata"])["to_cdr"] == 0


def reads_by_line(rows, lines, names):
    """{name: {row: decoded value}}: row r shows the read of line r - 1 (the registers after edge
    r), for the lines that read one of names (no write)."""
    addr = {regmap.address(nm): nm for nm in names}
    out = {nm: {} for nm in names}
    for r in range(1, len(rows)):
        we, a = lines[r - 1][0], lines[r - 1][1]
        if not we and a in addr:
            out[addr[a]][r] = regmap.decode(addr[a], rows[r]["rdata"])
    return out


def test_sequencer_wait_times_out_with_its_cause(tmp_path):
    """Late words only, no reference clock (the acquisition never ends, the loop holds and never
    reads a window): TimeoutCdr = 16384 cycles after the wait's start FAIL.to_cdr is set (sticky)
    and the sequencer stays in its wait (7) to the end of the run, 600 cycles later; cdr_lock_o
    never rises. STATUS and FAIL read on alternate lines: each is seen every other edge, so the
    time-out's edge is known to one edge."""
    n = 16 + 1100 + TIMEOUT_CDR + 60
    names = ["STATUS", "FAIL"]
    lines = [ln(LATE, LATE)] * LEAD
    lines += [rd(names[k % 2], LATE, LATE) for k in range(n - LEAD)]
    rows = run(tmp_path, lines, name="wait_to")
    rd_ = reads_by_line(rows, lines, names)
    ph = [v["phase"] for _, v in sorted(rd_["STATUS"].items())]
    rl = runs_of(ph)
    assert [v for v, _ in rl] == [0, 1, PHASE_WAIT], rl
    w0 = min(r for r, v in rd_["STATUS"].items() if v["phase"] == PHASE_WAIT)
    to = min(r for r, v in rd_["FAIL"].items() if v["to_cdr"])
    assert abs(to - w0 - TIMEOUT_CDR) <= 1, (w0, to)
    assert all(v["to_cdr"] == 1 for r, v in rd_["FAIL"].items() if r >= to)
    assert n - to > 500 and ph[-1] == PHASE_WAIT
    assert all(row["lock"] == 0 for row in rows)
    assert rd_["STATUS"][max(rd_["STATUS"])]["fail"] == 1


def test_no_wait_with_en_low(tmp_path):
    """CDR_CTRL.en written 0 after the reset, the same words as the lock case: the trim goes
    straight to the threshold coarse phase (0, 1, 2: no 7), as the sequencer without a clock
    recovery."""
    n = 1000
    lines = [ln(LATE, EARLY)] * LEAD + [wr("CDR_CTRL", LATE, EARLY, en=0, kp=5, ki=8)]
    lines += [rd("STATUS", LATE, EARLY)] * (n - LEAD - 1)
    rows = run(tmp_path, lines, name="nowait")
    ph = phases(rows, LEAD + 2)
    order = [v for v, _ in runs_of(ph)]
    assert order[:3] == [0, 1, 2] and PHASE_WAIT not in ph, order[:6]
    assert all(row["lock"] == 0 for row in rows)


# ---- the frequency acquisition's registers and its chain to the sequencer ---------------------
def test_frequency_registers_reset_and_fields(tmp_path):
    """CDR_FREQ, CDR_FOUND and CDR_FERR read their table resets (ref_cnt 32, ref_div 5, acq_off 0,
    mon_tol 1; found coarse 63, fine 255, the slowest code; error 0, state 1 with CDR_CTRL.en 1
    and no reference edge yet, freq_ok 0); CDR_FREQ written with unequal fields reads them back
    at their places, all ones (a target over 4 GHz) is refused and reads the value before; without a reference the ports keep CDR_CODE's reset
    codes (63, 255)."""
    names = ["CDR_FREQ", "CDR_FOUND", "CDR_FERR"]
    lines = [ln()] * LEAD + [rd(nm) for nm in names]
    val = dict(ref_cnt=0x2B, ref_div=9, acq_off=1, mon_tol=6)   # 43 in 9: under 6.4 ref_div
    lines += [wr("CDR_FREQ", **val), rd("CDR_FREQ"), ln(we=1, addr=regmap.address("CDR_FREQ"),
                                                        wdata=0xFFFF), rd("CDR_FREQ"), ln()]
    rows = run(tmp_path, lines, name="freqregs")
    assert regmap.register("CDR_FREQ").reset == 0x2520
    assert rows[LEAD + 1]["rdata"] == 0x2520
    assert regmap.decode("CDR_FOUND", rows[LEAD + 2]["rdata"]) == dict(coarse=63, fine=255,
                                                                    refused=0, floor=0)
    assert regmap.decode("CDR_FERR", rows[LEAD + 3]["rdata"]) == dict(err=0, state=1, freq_ok=0)
    b = LEAD + 3
    assert regmap.decode("CDR_FREQ", rows[b + 2]["rdata"]) == val
    # all ones asks for ref_cnt 255 in 15 periods, over 6.4 ref_div: refused, the value kept
    assert regmap.decode("CDR_FREQ", rows[b + 4]["rdata"]) == val
    assert all(row["coarse"] == 63 and row["fine"] == 255 and row["lock"] == 0 for row in rows)


def test_data_registers_reset_and_fields(tmp_path):
    """CDR_DATA reads its table reset, 0x0424 (sym_min 4, miss_max 2, reacq_n 4), and CDR_DSTAT
    0 (no lock window yet: the loop holds without a reference); CDR_DATA written with unequal
    fields (sym_min 9, miss_max 6, reacq_n 3) reads them back at their places, written all ones
    reads its 11 bits (0x07FF); CDR_DSTAT, read-only, still reads 0 after a write of all ones;
    the registers beside them (CDR_FREQ at 0x0E, TAP 0 at 0x10) keep their values."""
    lines = [ln()] * LEAD + [rd("CDR_DATA"), rd("CDR_DSTAT"), rd("CDR_FREQ")]
    val = dict(sym_min=9, miss_max=6, reacq_n=3)
    lines += [wr("CDR_DATA", **val), rd("CDR_DATA"),
              ln(we=1, addr=regmap.address("CDR_DATA"), wdata=0xFFFF), rd("CDR_DATA"),
              ln(we=1, addr=regmap.address("CDR_DSTAT"), wdata=0xFFFF), rd("CDR_DSTAT"),
              rd("CDR_FREQ"), rd("TAP"), ln()]
    rows = run(tmp_path, lines, name="dataregs")
    assert regmap.address("CDR_DATA") == 0x0F and regmap.address("CDR_DSTAT") == 0x34
    assert regmap.register("CDR_DATA").reset == 0x0424 and regmap.register("CDR_DSTAT").reset == 0
    assert regmap.decode("CDR_DATA", rows[LEAD + 1]["rdata"]) == dict(sym_min=4, miss_max=2,
                                                                      reacq_n=4)
    assert rows[LEAD + 1]["rdata"] == 0x0424 and rows[LEAD + 2]["rdata"] == 0
    freq = rows[LEAD + 3]["rdata"]
    assert freq == regmap.register("CDR_FREQ").reset
    b = LEAD + 3
    assert regmap.decode("CDR_DATA", rows[b + 2]["rdata"]) == val
    assert rows[b + 2]["rdata"] == 9 | 6 << 4 | 3 << 8
    assert rows[b + 4]["rdata"] == 0x07FF
    assert rows[b + 6]["rdata"] == 0
    assert rows[b + 7]["rdata"] == freq and rows[b + 8]["rdata"] == 0


# The acquisition against the bench's fixed clocks, which are the target exactly (a 156.25 MHz
# reference: 5 periods of 6400 ps are 32 clk_1g_i cycles; every window a whole number of both, so
# every count error is 0): the approach's first window reads 0 and stops at the slowest code, 63;
# the fine search's five windows move 0 from 255 and, at coarse 63, take what they found. In
# rows (2 ns): the fine search from about 18 base windows of 32 ns after the start (the first
# tick loads the code, the next opens the 16-window approach), the hand-over 4048 rows later
# (five windows of 8 to 128 base windows, 7936 ns, and five waits of one base window for the next
# tick), the first monitor verdict one monitor window (64 base windows, 1024 rows) and a wait
# later, the lock 8 quiet windows (256 rows) after it (the monitor's failed verdicts, freq_ok 0,
# clear the score until then).
BASE_ROWS = 16                # a base window of 5 reference periods, 32 ns
FINE_ROWS = 4048              # the fine search: (8 + 16 + 32 + 64 + 128 + 5) base windows
MON_ROWS = 1024               # a monitor window of 64 base windows


def check_acquisition(rows, ferr, stat, found, start, end, first_fine):
    """The acquisition and lock from `start` (the reset's row, or a restart's) to `end`, by the
    timeline above; first_fine: the rows in which the fine search's first read may fall. Returns
    (hand-over row, lock row)."""
    fr = {r: v for r, v in ferr.items() if start < r < end}
    states = [v["state"] for _, v in sorted(fr.items())]
    order = [x for i, x in enumerate(states) if i == 0 or states[i - 1] != x]
    assert order[:3] == [1, 2, 3] or order[:3] == [1, 2, 4], order
    f2 = min(r for r, v in fr.items() if v["state"] == 2)
    assert first_fine[0] <= f2 <= first_fine[1], f2
    ho = min(r for r, v in fr.items() if v["state"] >= 3)
    assert abs(ho - f2 - FINE_ROWS) <= 3, (f2, ho)
    assert all(v["err"] == 0 for v in fr.values())
    assert all(v["state"] == 4 for r, v in fr.items() if r > ho + 3)
    assert all(v == dict(coarse=63, fine=255, refused=0, floor=0) for r, v in found.items()
               if ho + 3 < r < end)
    ok1 = min(r for r, v in fr.items() if v["freq_ok"])
    assert MON_ROWS <= ok1 - ho <= MON_ROWS + 3 * BASE_ROWS, (ho, ok1)
    assert all(v["freq_ok"] for r, v in fr.items() if r > ok1)
    lk = next(row["r"] for row in rows[start + 1:end] if row["lock"])
    assert 8 * 32 - 3 <= lk - ok1 <= 8 * 32 + 40, (ok1, lk)
    assert all(row["lock"] for row in rows[lk:end])
    assert all((row["coarse"], row["fine"]) == (63, 255) for row in rows[start + 1:lk])
    ph = {r: v["phase"] for r, v in stat.items() if start < r < end}
    wait_end = min(r for r, p in ph.items() if r > lk - 3 and p == 2)
    assert all(p == 7 for r, p in ph.items() if start + 600 < r < lk - 3), "not waiting"
    assert wait_end - lk < 6
    return ho, lk


def three_reads(n, w):
    """Lines from LEAD to n reading CDR_FERR, STATUS and CDR_FOUND in turn."""
    return [ln(*w)] * LEAD + [rd(("CDR_FERR", "STATUS", "CDR_FOUND")[(k - LEAD) % 3], *w)
                              for k in range(LEAD, n)]


def test_acquisition_lock_and_the_sequencer_on_a_reference(tmp_path):
    """A 156.25 MHz reference (6400 ps) against the bench's fixed clocks, which are the target
    exactly: with no register written the acquisition runs from the reset through its searches
    (CDR_FERR.state 1, 2, then 3 or 4) on the timeline above (Icarus, working tree, 2026-12-21:
    the fine search read from row 293, the hand-over at 4340 (8.7 us), freq_ok at 5381, the lock
    at 5634), the codes found and on the ports 63 / 255, the monitor's count error 0; on
    mean-zero words the loop locks only after the monitor's first good window, and the sequencer
    leaves its wait (7) for the threshold coarse phase (2) at the lock. Then the reference's
    period grows by 1 % (6464 ps: +20.48 counts a monitor window): the monitor window that spans
    the change reads part of it (9 counts in that run, the lock's fall at row 7432), over
    mon_tol, so freq_ok and cdr_lock_o fall, and the sequencer goes back to its wait (7); the
    next, whole window reads 20 or 21 counts (20 there), over the 16 (7800 ppm) that run the
    approach again from the slowest code (state 1, read from row 8465; its fine search, state 2,
    from row 8744: Icarus, working tree, 2026-12-22, with the re-entry that reaches any coarse
    code, pilark_fll)."""
    n, step = 9400, 7000
    w = (LATE, EARLY)
    lines = three_reads(n, w)
    rows = run_ref(tmp_path, lines, ref=6400, ref2=6464, ref2_at=step)
    rr = reads_by_line(rows, lines, ["CDR_FERR", "STATUS", "CDR_FOUND"])
    ferr, stat, found = rr["CDR_FERR"], rr["STATUS"], rr["CDR_FOUND"]
    # from the reset: the first tick about 16 rows after the release (the fifth reference edge
    # after the 1 GHz domain's reset), one base window to the approach's window and 16 in it
    ho, lk = check_acquisition(rows, ferr, stat, found, 0, step, (286, 296))
    # the reference moves at row `step`: the window under way ends within one monitor window
    lost = next(row["r"] for row in rows[step:] if not row["lock"])
    assert lost - step <= MON_ROWS + 3 * BASE_ROWS
    part = [v["err"] for r, v in sorted(ferr.items()) if r > step and v["err"] != 0]
    assert 1 < part[0] < 20, part[:3]
    assert not any(v["freq_ok"] for r, v in ferr.items() if r > lost + 3)
    re2 = min(r for r, v in ferr.items() if r > lost and v["state"] != 4)
    assert MON_ROWS - 3 <= re2 - lost <= MON_ROWS + 3 * BASE_ROWS, (lost, re2)
    assert ferr[re2]["state"] == 1 and ferr[re2]["err"] in (20, 21), ferr[re2]
    assert any(v["state"] == 2 for r, v in ferr.items() if r > re2)     # then the fine search
    ph = {r: v["phase"] for r, v in stat.items()}
    assert all(p == 7 for r, p in ph.items() if r > lost + 3)
    assert not any(row["lock"] for row in rows[lost:])


def test_restart_runs_the_acquisition_and_the_sequencer_again(tmp_path):
    """The reference case above up to the lock, then CTRL.restart written (bg_adapt kept at 1) at
    line R0, after the lock and the wait's end: cdr_lock_o falls within a few edges, the
    acquisition starts again from its start (CDR_FERR.state 4 before, back to 1 after; then 2,
    then 3 or 4 on the same timeline as from the reset, the codes found 63 / 255 again) and the
    sequencer from its start (STATUS.phase 0, 1, the wait 7, then 2 at the new lock). Icarus,
    working tree, 2026-12-21, R0 = 5700: the lock fell at row 5703, CDR_FERR.state read 0 (off)
    at 5702 and 1 from 5705, 2 from 5990, 4 from 10037; the phase 0 from 5703, 1 from 5718, 7
    from 6195, 2 from 11331 with the lock from 11330 (5630 rows after R0; 5634 from the reset)."""
    r0, n = 5700, 11500
    w = (LATE, EARLY)
    lines = three_reads(n, w)
    lines[r0] = wr("CTRL", *w, restart=1, bg_adapt=1)
    rows = run_ref(tmp_path, lines, ref=6400)
    rr = reads_by_line(rows, lines, ["CDR_FERR", "STATUS", "CDR_FOUND"])
    ferr, stat, found = rr["CDR_FERR"], rr["STATUS"], rr["CDR_FOUND"]
    ho1, lk1 = check_acquisition(rows, ferr, stat, found, 0, r0, (286, 296))
    assert all(row["lock"] for row in rows[lk1:r0 + 2])
    assert ferr[max(r for r in ferr if r <= r0)]["state"] == 4
    assert stat[max(r for r in stat if r <= r0)]["phase"] == 2
    # the write is sampled at edge r0 + 1, the restart pulse acts at the next
    assert not any(row["lock"] for row in rows[r0 + 4:r0 + 600])
    assert ferr[min(r for r in ferr if r > r0 + 3)]["state"] == 1
    ph = [v["phase"] for r, v in sorted(stat.items()) if r > r0 + 3]
    assert [v for v, _ in runs_of(ph)][:4] == [0, 1, PHASE_WAIT, 2], runs_of(ph)[:5]
    ho2, lk2 = check_acquisition(rows, ferr, stat, found, r0 + 3, n, (r0 + 270, r0 + 300))
    assert abs((lk2 - r0) - lk1) <= 2 * BASE_ROWS, (lk1, r0, lk2)


# ---- the lock on the data: CDR_DATA's floor of transitions and bound on edge misses, CDR_DSTAT --
def pair_counts(period):
    """Symmetric transitions and edge misses (pilark_cdr's header, "Phase detector" and "Slip
    detector") in one period of the symbol stream made of the words `period` repeated, each (levels,
    edge bits) of 16 symbols: a pair (L[m-1], L[m]) is symmetric when the levels sum to 3, a miss
    when both lie on one side of 0 (L >= 2 or not) and the edge bit E_m on the other."""
    lv = [x for w in period for x in w[0]]
    ed = [x for w in period for x in w[1]]
    t = m = 0
    for k in range(len(lv)):
        a, b = lv[k - 1], lv[k]
        t += a + b == 3
        m += (a >= 2) == (b >= 2) and ed[k] != (b >= 2)
    return t, m


def lv_word(lv, ed):
    """(levels, edge bits) and the bench's word of them."""
    return (lv, ed), word(lv, ed)


# A word of zeros then threes with the rise late (E 1), and one of threes then zeros with the
# fall early (E 1 on a falling pair): two symmetric transitions a cycle, one vote each way (the
# cycle's sum 0, no vote), the other edge bits on their symbols' side (no miss); MISS_B, one edge
# bit between two zeros set: one miss a cycle.
SYM_A = lv_word([0] * 8 + [3] * 8, [int(i >= 8) for i in range(16)])
SYM_B = lv_word([3] * 8 + [0] * 8, [int(i <= 8) for i in range(16)])
MISS_B = lv_word([3] * 8 + [0] * 8, [int(i <= 8 or i == 12) for i in range(16)])
CONST = lv_word([0] * 16, [0] * 16)
DATA_WORDS = {"sym": (SYM_A, SYM_B), "miss": (SYM_A, MISS_B), "const": (CONST, CONST)}


@pytest.mark.parametrize("kind,sym_min,miss_max,locks", [
    ("sym", 3, 2, True),       # 62 transitions in a window's first 31 cycles >= 3 x 16
    ("sym", 4, 2, False),      # 62 < 4 x 16, the reset floor
    ("miss", 3, 0, True),      # 31 misses a window, the bound off (miss_max 0)
    ("miss", 3, 15, False),    # 31 >= 15 x 32 / 16 = 30 over two windows: every window drops
    ("const", 0, 2, True),     # constant decisions, no floor: every window quiet
    ("const", 1, 2, False),    # no transition against a floor of 16
])
def test_lock_window_counts_and_data_bounds(tmp_path, kind, sym_min, miss_max, locks):
    """The acquisition off, cal_o forced to 0, CDR_DATA written (sym_min, miss_max; reacq_n 4),
    lock windows of 32 cycles (CDR_LOCK's reset), and words of a known count a cycle (pair_counts:
    2 symmetric transitions a cycle for sym and miss, one edge miss a cycle for miss, none for
    const; every cycle's vote 0, so every window's sum is quiet): CDR_DSTAT reads 0 until the
    first window ends, 32 edges after the loop starts, then the window's counts over its first 31
    cycles (syms = 62 / 4 = 15, misses 31 or 0); cdr_lock_o rises after 8 quiet windows where the
    floor and the bound let the windows be quiet, and never where they do not (the misses' bound:
    miss_max 32 / 16 over a window and the one before). A count over all 32 cycles (64
    transitions) would turn the sym 4 case around."""
    a, b = DATA_WORDS[kind]
    t, m = pair_counts([a[0], b[0]])
    assert (t, m) == {"sym": (2, 0), "miss": (2, 1), "const": (0, 0)}[kind]
    w = (a[1], b[1])
    lines = [ln(*w)] * LEAD + [wr("CDR_FREQ", *w, **ACQ_OFF),
                               wr("CDR_DATA", *w, sym_min=sym_min, miss_max=miss_max, reacq_n=4),
                               wr("OVR", *w, cal=1)]
    run_from = len(lines) + 9
    lines += [rd("CDR_DSTAT", *w)] * (8 * 32 + 100)
    rows = run(tmp_path, lines, name=f"data_{kind}_{sym_min}_{miss_max}")
    want = dict(misses=31 * m, syms=31 * t // 4)
    ds = reads_by_line(rows, lines, ["CDR_DSTAT"])["CDR_DSTAT"]
    zero = dict(misses=0, syms=0)
    first = min((r for r, d in ds.items() if d != zero), default=None)
    if kind != "const":
        assert first is not None and abs(first - (run_from + 32)) <= 2, (first, run_from)
        assert all(d == zero for r, d in ds.items() if r < first)
    assert all(d == want for r, d in ds.items() if r >= run_from + 34), ds[max(ds)]
    lk = [row["lock"] for row in rows]
    if locks:
        up = lk.index(1)
        assert run_from + 8 * 32 - 32 <= up <= run_from + 8 * 32 + 40, (up, run_from)
        assert all(lk[up:])
    else:
        assert not any(lk)


@pytest.mark.parametrize("kind,miss_max", [("slip", 2), ("slip7", 7)])
def test_edge_misses_clear_the_lock(tmp_path, kind, miss_max):
    """The words of the sym case (no miss) until the lock has risen and its score has reached 15
    (17 windows of running), then those of the miss case (31 misses in a window's first 31
    cycles): with miss_max 2 (a drop at 4 misses over a window and the one before) and 7 (at 14)
    the first window that counts misses clears cdr_lock_o at once, within two windows of the
    change, and it stays 0 (the misses go on). Icarus, working tree, 2026-12-21, the earlier
    detector (loud at miss_max 32 / 8, a slip at twice that): the fall 27 rows after the change
    with miss_max 2, 155 with miss_max 7 (four loud windows at -4 of a score of 15)."""
    ws, wm = (SYM_A[1], SYM_B[1]), (SYM_A[1], MISS_B[1])
    lines = [ln(*ws)] * LEAD + [wr("CDR_FREQ", *ws, **ACQ_OFF),
                                wr("CDR_DATA", *ws, sym_min=3, miss_max=miss_max, reacq_n=4),
                                wr("OVR", *ws, cal=1)]
    run_from = len(lines) + 9
    change = run_from + 17 * 32 + 5
    lines += [rd("CDR_STATUS", *ws)] * (change - len(lines))
    lines += [rd("CDR_STATUS", ws[0], wm[1])] + [rd("CDR_STATUS", *wm)] * 240
    rows = run(tmp_path, lines, name=f"miss_{kind}")
    lk = [row["lock"] for row in rows]
    up = lk.index(1)
    assert run_from + 8 * 32 - 32 <= up <= run_from + 8 * 32 + 40, (up, run_from)
    lost = next(r for r in range(up, len(rows)) if not lk[r])
    assert lost > change and not any(lk[lost:])
    assert lost - change <= 2 * 32 + 3, lost - change


def test_no_data_no_lock_and_the_wait_times_out(tmp_path):
    """Every register at its reset (CDR_DATA.sym_min 4) and the reference of the acquisition case
    (the acquisition hands over and the loop runs: CDR_FERR.state 4, freq_ok 1), with constant
    decisions (every symbol level 0, every edge bit 0: no symmetric transition, no edge miss,
    every vote 0, so every window's sum is quiet): cdr_lock_o never rises, CDR_DSTAT reads 0, and
    TimeoutCdr = 16384 cycles after the wait's start FAIL.to_cdr is set and STATUS.phase stays 7
    to the end of the run, 600 cycles later (the constant decisions saturate the trims as well:
    FAIL is sat_trim and to_cdr at the end). STATUS, FAIL, CDR_FERR and CDR_DSTAT read in turn:
    each every fourth edge. Icarus, working tree, 2026-12-21: the wait read from row 497,
    FAIL.to_cdr from 16882, the hand-over at 4343, freq_ok from 5379."""
    names = ["STATUS", "FAIL", "CDR_FERR", "CDR_DSTAT"]
    n = 16 + 1100 + TIMEOUT_CDR + 60
    w = (QUIET, QUIET)
    lines = [ln(*w)] * LEAD + [rd(names[k % 4], *w) for k in range(n - LEAD)]
    rows = run_ref(tmp_path, lines, name="nodata", ref=6400)
    rr = reads_by_line(rows, lines, names)
    ph = [v["phase"] for _, v in sorted(rr["STATUS"].items())]
    assert [v for v, _ in runs_of(ph)] == [0, 1, PHASE_WAIT], runs_of(ph)
    w0 = min(r for r, v in rr["STATUS"].items() if v["phase"] == PHASE_WAIT)
    to = min(r for r, v in rr["FAIL"].items() if v["to_cdr"])
    assert abs(to - w0 - TIMEOUT_CDR) <= 3, (w0, to)
    assert all(v["to_cdr"] for r, v in rr["FAIL"].items() if r >= to)
    assert n - to > 500
    assert not any(row["lock"] for row in rows)
    ho = min(r for r, v in rr["CDR_FERR"].items() if v["state"] >= 3)
    ok1 = min(r for r, v in rr["CDR_FERR"].items() if v["freq_ok"])
    assert 4300 < ho < 4400 and ok1 - ho <= MON_ROWS + 3 * BASE_ROWS, (ho, ok1)
    assert all(v["state"] == 4 and v["freq_ok"] and v["err"] == 0
               for r, v in rr["CDR_FERR"].items() if r > ok1)
    assert all(v == dict(misses=0, syms=0) for v in rr["CDR_DSTAT"].values())
    last = rr["FAIL"][max(rr["FAIL"])]
    assert {k for k, v in last.items() if v} == {"sat_trim", "to_cdr"}, last


def run_ref(tmp_path, lines, name="ref", **plus):
    stim = tmp_path / f"{name}.hex"
    stim.write_text("".join(f"{we:x} {addr:x} {wd:x} {a[0]:x} {a[1]:x} {b[0]:x} {b[1]:x}\n"
                            for we, addr, wd, a, b in lines))
    args = [f"stim={stim}", f"n={len(lines)}"] + [f"{k}={v}" for k, v in plus.items()]
    out = icarus(tmp_path, TB, "tb_cdr_logic", rtl_paths(), args, name=name)
    return parse(out, len(lines))
