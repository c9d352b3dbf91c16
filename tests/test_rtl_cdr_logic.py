"""The clock recovery inside pilark_logic (rtl/tb/tb_cdr_logic.sv, Icarus): the CDR registers'
reset values, fields and read-back, the oscillator code ports, the enable rule (CDR_CTRL.en and
cal_o, with the sequencer's own offset trim and with cal_o forced) and the latency from the input
ports to dco_fine_o. pilark_cdr's own arithmetic is tests/test_rtl_cdr.py's.

Row r of the bench is the r-th rising edge of clk_i after the reset's release (t_r = 6500 + 2000 r
ps): its outputs 100 ps after that edge, then line r's inputs (the register port sampled at edge
r + 1; word A captured at t_r + 1000 ps, word B at t_r + 2000 ps)."""
import pytest

from pilark import regmap
from pilark.reset_bench import RTL, BenchError, icarus, rtl_paths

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


def parse(out, n):
    rows = []
    seen_end = False
    for s in out.splitlines():
        f = s.split()
        if not f:
            continue
        if f[0].startswith("error"):
            raise BenchError("bench error: " + s)
        if f == ["end"]:
            seen_end = True
        elif f[0] == "o":
            if len(f) != 8 or any(c in "xXzZ" for c in "".join(f[1:])):
                raise BenchError(f"garbled or unknown row {f}")
            r, t, cal, fine, coarse, lock = (int(v) for v in f[1:7])
            rows.append(dict(r=r, t=t, cal=cal, fine=fine, coarse=coarse, lock=lock,
                             rdata=int(f[7], 16)))
    if not seen_end:
        raise BenchError("the bench did not reach its end")
    if [row["r"] for row in rows] != list(range(n)):
        raise BenchError("rows missing or out of order")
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
    (coarse 20, fine 128) with the lock low; fields written with unequal values read back at their
    positions (CDR_CTRL written all ones reads its 14 bits, CDR_ACQ its 7), and CDR_CODE drives
    the ports while the loop holds (cal_o is 1 through the sequencer's start and trim)."""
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
    assert regmap.register("CDR_CTRL").reset == 0x2281 and regmap.register("CDR_CODE").reset == 0x2014
    assert regmap.register("CDR_ACQ").reset == 0x56
    for k, nm in enumerate(names):      # line LEAD + k is read in row LEAD + k + 1
        assert rows[LEAD + k + 1]["rdata"] == regmap.register(nm).reset, nm
    assert all(row["coarse"] == 20 and row["fine"] == 128 and row["lock"] == 0
               for row in rows[:LEAD + 7])
    b = LEAD + 6                        # the writes: lines b, b + 1, b + 2; reads from line b + 3
    assert regmap.decode("CDR_CTRL", rows[b + 4]["rdata"]) == ctrl
    assert regmap.decode("CDR_LOCK", rows[b + 5]["rdata"]) == lock
    assert regmap.decode("CDR_CODE", rows[b + 6]["rdata"]) == dict(coarse=45, fine_start=77)
    st = regmap.decode("CDR_STATUS", rows[b + 7]["rdata"])
    assert st == dict(locked=0, near_end=0, acq=1, fine=77)
    assert rows[b + 8]["rdata"] == 77 << 8              # the integral loaded with fine_start
    # CDR_CODE written at edge b + 3: pilark_cdr's registers take it at edge b + 4
    assert (rows[b + 3]["coarse"], rows[b + 3]["fine"]) == (20, 128)
    assert (rows[b + 4]["coarse"], rows[b + 4]["fine"]) == (45, 77)
    assert rows[b + 10]["rdata"] == 0x3FFF
    assert regmap.decode("CDR_ACQ", rows[b + 13]["rdata"]) == dict(kp_acq=3, ki_acq=11)
    assert rows[b + 15]["rdata"] == 0xF7
    assert all(row["cal"] == 1 for row in rows)


@pytest.mark.parametrize("kind,sign", [("late", -1), ("early", +1)])
def test_holds_through_the_trim_then_runs(tmp_path, kind, sign):
    """Late (early) words from the start, no override: the sequencer's start and offset trim keep
    cal_o at 1 and the fine code at 128; the loop runs from the 9th edge after cal_o falls
    (CdrCalWait = 8 edges of cal_o at 0, then pilark_cdr's code stage): from that edge on the fine
    code is the header's arithmetic for one vote a cycle on the acquisition gains (CDR_ACQ's
    reset: a one-sided vote never locks), bit for bit (down for a late clock, up for an early
    one; a late clock moves it at that very edge, 128 - Kp_acq); CDR_STATUS.fine reads
    dco_fine_o."""
    w = LATE if kind == "late" else EARLY
    n = 1400
    lines = [ln(w, w)] * LEAD + [wr("CDR_FREQ", w, w, **ACQ_OFF)]
    lines += [rd("CDR_STATUS", w, w)] * (n - LEAD - 1)
    rows = run(tmp_path, lines, name=kind)
    fall = next(row["r"] for row in rows if row["r"] > 0 and row["cal"] == 0)
    assert 16 < fall < n - 200 and all(row["cal"] == 0 for row in rows[fall:])
    assert all(row["fine"] == 128 for row in rows[:fall + 9])
    fines = [row["fine"] for row in rows[fall + 9:]]
    assert fines == ref_fine([-sign] * len(fines), kp=KP_ACQ, ki=KI_ACQ)
    assert fines[0] == 128 + sign * (1 << KP_ACQ) // 16
    if kind == "late":
        assert first_change(rows, "fine", 0) == fall + 9
    assert (fines[-1] - 128) * sign >= 1
    for row in rows[LEAD + 2:]:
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
    first step is one LSB down."""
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
    assert all(row["fine"] == 128 for row in rows[:k0])
    ch = first_change(rows, "fine", k0)
    assert ch is not None and rows[ch]["fine"] == 127
    # t: the rising edge of clk_i that moved the code
    assert rows[ch]["t"] - capture == (5000 if which == "A" else 6000)


def test_lock_on_zero_mean_votes_and_cleared_by_en(tmp_path):
    """Alternating late and early cycles (mean vote 0) with cal_o forced to 0: cdr_lock_o rises
    after lock_n = 8 quiet windows of 32 cycles (not before 8 x 32 cycles of running) and
    CDR_STATUS.locked with it; CDR_CTRL.en written 0 clears it at once and loads fine_start.
    Both gears written to Kp 1/4 LSB, Ki 2^-8 LSB (so that the code stays at 128, below)."""
    lines = [ln()] * LEAD + [wr("CDR_FREQ", **ACQ_OFF), wr("CDR_ACQ", kp_acq=2, ki_acq=8),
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
    assert {row["fine"] for row in rows[:off + 3]} == {128}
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


def test_sequencer_wait_times_out_with_its_cause(tmp_path):
    """Late words only (the loop never reads a quiet window): the wait lasts TimeoutCdr = 16384
    cycles, then FAIL.to_cdr is set (sticky; STATUS.fail with it) and the sequencer goes on to
    the threshold coarse phase."""
    n = 16 + 1100 + TIMEOUT_CDR + 60
    lines = [ln(LATE, LATE)] * LEAD + [rd("STATUS", LATE, LATE)] * (n - LEAD - 40)
    lines += [rd("FAIL", LATE, LATE)] * 40
    rows = run(tmp_path, lines, name="wait_to")
    ph = phases(rows, LEAD + 1)[:n - LEAD - 41]
    rl = runs_of(ph)
    assert [v for v, _ in rl][:4] == [0, 1, PHASE_WAIT, 2], rl[:6]
    assert rl[2][1] == TIMEOUT_CDR
    assert all(row["lock"] == 0 for row in rows)
    assert regmap.decode("STATUS", rows[-41]["rdata"])["fail"] == 1
    assert regmap.decode("FAIL", rows[-1]["rdata"])["to_cdr"] == 1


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
    mon_tol 1; found coarse 20, fine 128; error 0, state 1 with CDR_CTRL.en 1 and no reference
    edge yet, freq_ok 0); CDR_FREQ written with unequal fields reads them back at their places,
    all ones reads 0xFFFF; without a reference the ports keep CDR_CODE's reset codes."""
    names = ["CDR_FREQ", "CDR_FOUND", "CDR_FERR"]
    lines = [ln()] * LEAD + [rd(nm) for nm in names]
    val = dict(ref_cnt=0xA5, ref_div=9, acq_off=1, mon_tol=6)
    lines += [wr("CDR_FREQ", **val), rd("CDR_FREQ"), ln(we=1, addr=regmap.address("CDR_FREQ"),
                                                        wdata=0xFFFF), rd("CDR_FREQ"), ln()]
    rows = run(tmp_path, lines, name="freqregs")
    assert regmap.register("CDR_FREQ").reset == 0x2520
    assert rows[LEAD + 1]["rdata"] == 0x2520
    assert regmap.decode("CDR_FOUND", rows[LEAD + 2]["rdata"]) == dict(coarse=20, fine=128)
    assert regmap.decode("CDR_FERR", rows[LEAD + 3]["rdata"]) == dict(err=0, state=1, freq_ok=0)
    b = LEAD + 3
    assert regmap.decode("CDR_FREQ", rows[b + 2]["rdata"]) == val
    assert rows[b + 4]["rdata"] == 0xFFFF
    assert all(row["coarse"] == 20 and row["fine"] == 128 and row["lock"] == 0 for row in rows)


def test_acquisition_lock_and_the_sequencer_on_a_reference(tmp_path):
    """A 156.25 MHz reference (6400 ps) against the bench's fixed clocks, which are the target
    exactly: with no register written the acquisition runs from the reset through its searches
    (CDR_FERR.state 1, 2, then 3 or 4), the ports take the found codes (CDR_FOUND), the monitor
    reads |err| <= 1 (freq_ok 1); on mean-zero words the loop locks only after that, and the
    sequencer leaves its wait (7) for the threshold coarse phase (2) at the lock. Then the
    reference's period grows by 1 % (6464 ps: +20.5 counts a monitor window): freq_ok and
    cdr_lock_o fall, the acquisition starts its fine search again (state 2, the count error over
    its 16), and the sequencer goes back to its wait (7)."""
    n, step = 9200, 7800
    w = (LATE, EARLY)
    lines = [ln(*w)] * LEAD
    for k in range(LEAD, n):
        lines.append(rd("CDR_FERR" if k % 3 == 0 else ("STATUS" if k % 3 == 1 else "CDR_FOUND"),
                        *w))
    stim_rows = None
    out_rows = run_ref(tmp_path, lines, ref=6400, ref2=6464, ref2_at=step)
    rows = out_rows
    # row r shows the read of line r - 1
    ferr = {r: regmap.decode("CDR_FERR", rows[r]["rdata"]) for r in range(LEAD + 1, n)
            if (r - 1) % 3 == 0}
    stat = {r: regmap.decode("STATUS", rows[r]["rdata"]) for r in range(LEAD + 1, n)
            if (r - 1) % 3 == 1}
    found = {r: regmap.decode("CDR_FOUND", rows[r]["rdata"]) for r in range(LEAD + 1, n)
             if (r - 1) % 3 == 2}
    states = [v["state"] for _, v in sorted(ferr.items())]
    order = [s for i, s in enumerate(states) if i == 0 or states[i - 1] != s]
    assert order[:3] == [1, 2, 3] or order[:3] == [1, 2, 4], order
    ho = min(r for r, v in ferr.items() if v["state"] >= 3)
    assert 5000 < ho < 6000, ho                    # about 11.4 us from the reset
    lk = next(row["r"] for row in rows if row["lock"])
    assert lk > ho
    ok_rows = [r for r, v in ferr.items() if v["freq_ok"]]
    assert ok_rows and min(ok_rows) < lk
    assert all(abs(v["err"] - (4096 if v["err"] >= 2048 else 0)) <= 1
               for r, v in ferr.items() if ho + 60 < r < step)
    f = found[max(r for r in found if r < step)]
    assert all((row["coarse"], row["fine"]) == (f["coarse"], f["fine"])
               for row in rows[ho + 10:lk - 10])
    ph = {r: v["phase"] for r, v in stat.items()}
    wait_end = min(r for r, p in ph.items() if r > lk - 3 and p == 2)
    assert all(p == 7 for r, p in ph.items() if 1200 < r < lk - 3), "not waiting for the lock"
    assert wait_end - lk < 6
    assert all(row["lock"] for row in rows[lk:step])
    # the reference moves at row `step`: within two monitor windows (1024 rows each) all falls
    lost = next(row["r"] for row in rows[step:] if not row["lock"])
    assert lost - step < 2 * 1024 + 60
    assert any(v["state"] == 2 for r, v in ferr.items() if r > lost)
    assert any(p == 7 for r, p in ph.items() if r > lost)
    assert not any(row["lock"] for row in rows[lost:])


def run_ref(tmp_path, lines, name="ref", **plus):
    stim = tmp_path / f"{name}.hex"
    stim.write_text("".join(f"{we:x} {addr:x} {wd:x} {a[0]:x} {a[1]:x} {b[0]:x} {b[1]:x}\n"
                            for we, addr, wd, a, b in lines))
    args = [f"stim={stim}", f"n={len(lines)}"] + [f"{k}={v}" for k, v in plus.items()]
    out = icarus(tmp_path, TB, "tb_cdr_logic", rtl_paths(), args, name=name)
    return parse(out, len(lines))
