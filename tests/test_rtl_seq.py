"""pilark_logic's sequencer in Verilator around a small behavioural lane (rtl/tb/tb_seq.sv).

Not the model bench: the lane of tb_seq.sv is a few lines of integer arithmetic (1.4 mV a unit,
thresholds read through the stated threshold DAC's curve), whose right codes are known: trims at
the codes nearest the samplers' offsets, THER at the code nearest 3 A, and the zero-forcing codes
of its pulse, taps at H1, the IIR amplitude at H2 and its tau rank at 64 H3 / H2,
under both tap rules (the data-instant default and CTRL.edge_mode; for the edge-based rules the
edge sampler sees the residual half a UI before the data instant, rtl/tb/tb_seq.sv). Each case
runs a few thousand clk_i cycles (3 500 to 13 000 in the runs of 2026-12-19). The bench is built
once into one Verilator binary (pilark.benches.reset.verilator_build_once, about 45 s on one core),
shared by the pytest workers, and each case runs it with its plusargs in well under a second;
in Icarus the same cases took 30 to 230 s each (tests of 2026-12-20 on 8 workers), the longest
tail of the test run. On the eleven plusarg sets of these tests of 2026-12-20 the two simulators
printed the same lines (Icarus 13 and Verilator 5.046, run side by side outside pytest, the bench
of that day). The bench as it is here (its st lines, the reads 100 ps after each edge, the forced
lock of +lock_on) was run in both on five sets, outside pytest, on the working tree of
2026-12-21, and printed the same lines in both: the known-answer lane (15, 10, 6, 3) without the
wait, the two lock-loss cases, the wait's time-out with +max=17000 (not the test's 40 000) and
the lock after the time-out (43, 75, 61, 224 and 335 s of Icarus CPU); the other sets were not
run in Icarus on this bench. The cases with CDR_CTRL.en 1 drive the wait's inputs from the bench
(rtl/tb/tb_seq.sv, +lock_on): this lane has no reference clock, so pilark_cdr's own lock never
comes; the clock recovery's lock itself is tests/test_rtl_cdr_logic.py's and test_rtl_cdr.py's.
"""

import pytest

from pilark.logic import regmap
from pilark.benches.reset import RTL, rtl_paths, run_binary, verilator_build_once

FAIL = {f.name: f.lsb for f in regmap.register("FAIL").fields}
CYCLES_250US = 125_000
UNIT = 14                     # tb_seq's lane unit in 0.1 mV (its +unit default)
TIMEOUT_CDR = 16384           # pilark_pkg's TimeoutCdr


@pytest.fixture(scope="session")
def seq_exe(tmp_path_factory, worker_id):
    """tb_seq built once for the session, shared by pytest-xdist's workers
    (pilark.benches.reset.verilator_build_once)."""
    return verilator_build_once(tmp_path_factory, worker_id, RTL / "tb" / "tb_seq.sv", "tb_seq",
                                rtl_paths(), "seq")


def cdr_ctrl_word(en):
    """CDR_CTRL's reset value with its en field set to en."""
    f = regmap.register("CDR_CTRL").field("en")
    return (regmap.register("CDR_CTRL").reset & ~(1 << f.lsb)) | (int(en) << f.lsb)


def run_seq(exe, tmp_path, cdr_en=0, **plus):
    """exe: the tb_seq binary (seq_exe). cdr_en: CDR_CTRL.en written after the reset (0 by
    default: this lane's clock is fixed, and with en 1 the sequencer waits for the clock
    recovery's lock after the trim). r["st"]: the bench's st lines (every change of the state,
    cal_done_o, fail_o or the sequencer's cdr_lock_i, with the codes after it)."""
    vrom = tmp_path / "vrom.hex"
    vrom.write_text("".join(f"{v:04x}\n" for v in regmap.vth_rom()))
    args = [f"{k}={v}" for k, v in plus.items()] + [f"vrom={vrom}"]
    args += [f"cdr_addr={regmap.address('CDR_CTRL')}", f"cdr_ctrl={cdr_ctrl_word(cdr_en)}"]
    out = run_binary(tmp_path, exe, args, name="seq")
    lines = [ln.split() for ln in out.splitlines()]
    assert ["end"] in lines, "the bench did not reach its end"
    r = {"trim": {}, "tap": {}, "ther": {}, "st": []}
    for f in lines:
        if f and f[0] in ("trim",):
            r["trim"][int(f[1])] = (int(f[2]), int(f[3]))
        elif f and f[0] in ("tap", "ther"):
            r[f[0]][int(f[1])] = int(f[2])
        elif f and f[0] == "iir":
            r["m"], r["index"] = int(f[1]), int(f[2])
        elif f and f[0] == "done":
            r["done"] = int(f[1])
        elif f and f[0] == "mode":
            r["mode"] = int(f[1])
        elif f and f[0] == "two":
            r["two"] = int(f[1])
        elif f and f[0] == "cdrwait":
            r["cdr_wait"] = int(f[1])
        elif f and f[0] == "st":
            assert len(f) == 36, f"garbled st line {f}"
            v = [int(x) for x in f[1:]]
            r["st"].append(dict(k=v[0], state=v[1], cal_done=v[2], fail=v[3], lock=v[4],
                                codes=tuple(v[5:]), tap=v[5:9], ther=v[9:13], m=v[13],
                                index=v[14], trim=v[15:35]))
        elif f and f[0] == "result":
            kv = dict(zip(f[1::2], f[2::2]))
            r["cal_done"], r["fail"] = kv["cal_done"] == "1", kv["fail"] == "1"
            r["cause"], r["state"] = int(kv["cause"]), int(kv["state"])
    assert len(r["trim"]) == 20 and len(r["tap"]) == 4 and "cause" in r and "mode" in r
    assert "cdr_wait" in r, "the bench printed no cdrwait line"
    assert r["st"] and r["st"][0]["k"] == -1 and r["st"][0]["state"] == 0, "no st line at the start"
    assert [t["k"] for t in r["st"]] == sorted({t["k"] for t in r["st"]}), "st lines out of order"
    assert r["mode"] == int(plus.get("edge_mode", 0)), "CTRL.edge_mode not as written"
    assert "two" in r, "the bench printed no two line"
    assert r["two"] == int(plus.get("two_level", 0) and not plus.get("edge_mode", 0)), \
        "CTRL.two_level not as written"
    return r


@pytest.mark.parametrize("a,h1,h2,h3,mode", [(15, 10, 6, 3, 0), (12, 20, 8, 2, 0),
                                             (15, 10, 6, 3, 1)])
def test_every_loop_reaches_its_known_answer(seq_exe, tmp_path, a, h1, h2, h3, mode):
    r = run_seq(seq_exe, tmp_path, a=a, h1=h1, h2=h2, h3=h3, edge_mode=mode, max=20000)
    assert r["cal_done"] and not r["fail"] and r["cause"] == 0 and r["state"] == 5
    assert r["done"] < CYCLES_250US
    for q, (trim, off) in r["trim"].items():
        # the lane reads a word as the stated DAC's volts, U = 1.4 mV a lane unit
        assert abs(trim - regmap.nearest_code(UNIT * off)) <= 2, (q, trim, off)
    for s in range(4):
        assert abs(r["ther"][s] - regmap.nearest_code(UNIT * 3 * a)) <= 3, r["ther"]
        assert abs(r["tap"][s] - h1) <= 2, r["tap"]
    assert abs(r["m"] - h2) <= 2
    assert abs(r["index"] - 64 * h3 / h2) <= 8


@pytest.mark.parametrize("a,h1,h2,h3,h4", [(15, 10, 6, 3, 1), (12, 20, 8, 2, 1)])
def test_two_level_rules_reach_their_known_answer(seq_exe, tmp_path, a, h1, h2, h3, h4):
    """CTRL.two_level (edge_mode 0): the window pairs, the error samplers at THER and at half of
    T(THER) in volts in turn, the loops stepped on the pair's sum and the time constant on D-4.
    On the linear lane with the IIR's D-4 term (rtl/tb/tb_seq.sv, +two_level) the answers: taps
    H1, amplitude H2, rank 64 sqrt(H4 / H2) (26 and 23 here), THER at 3 A. The data-instant
    rules on the same words (their lane's D-4 term H4 a[-4], which no loop of theirs cancels)
    end farther from that rank. Settled, calibration done, no failure, within 250 us."""
    r = run_seq(seq_exe, tmp_path, a=a, h1=h1, h2=h2, h3=h3, h4=h4, two_level=1, max=40000)
    assert r["cal_done"] and not r["fail"] and r["cause"] == 0 and r["state"] == 5
    assert r["done"] < CYCLES_250US
    for s in range(4):
        assert abs(r["ther"][s] - regmap.nearest_code(UNIT * 3 * a)) <= 3, r["ther"]
        assert abs(r["tap"][s] - h1) <= 2, r["tap"]
    assert abs(r["m"] - h2) <= 2
    want = 64 * (h4 / h2) ** 0.5
    assert abs(r["index"] - want) <= 6, (r["index"], want)
    d = run_seq(seq_exe, tmp_path, a=a, h1=h1, h2=h2, h3=h3, h4=h4, max=40000)
    assert abs(r["index"] - want) < abs(d["index"] - want), (r["index"], d["index"], want)


def test_lossy_channel_saturates_the_taps(seq_exe, tmp_path):
    # a first post-cursor that needs a tap of 4 x 20 = 80 codes (the same lane trains with a
    # tap weight of one code, above): the taps end at 63 and flag
    r = run_seq(seq_exe, tmp_path, a=12, h1=20, h2=8, h3=2, tapdiv=4, max=20000)
    assert r["fail"] and not r["cal_done"]
    assert r["cause"] >> FAIL["sat_tap"] & 1
    assert all(r["tap"][s] == 63 for s in range(4))


def test_lossy_channel_flags_in_edge_mode(seq_exe, tmp_path):
    # the same lane under the edge-based rules: the FIR vote is the data-instant one, so the taps
    # end at 63 as above; the edge-instant IIR votes, on decisions wrong at the start, saturate
    # the IIR codes. In the run of 2026-12-20 (working tree): FAIL = sat_iir_m, sat_iir_rc,
    # eye_closed, the taps at 63 without FAIL.sat_tap when the bench stopped, 200 cycles after
    # the first pass. The run must end flagged with a saturation cause and the taps at 63.
    r = run_seq(seq_exe, tmp_path, a=12, h1=20, h2=8, h3=2, tapdiv=4, edge_mode=1, max=20000)
    assert r["fail"] and not r["cal_done"]
    assert all(r["tap"][s] == 63 for s in range(4)), r["tap"]
    assert any(r["cause"] >> FAIL[k] & 1 for k in ("sat_tap", "sat_iir_m", "sat_iir_rc")), r["cause"]


def test_closed_eye_flags(seq_exe, tmp_path):
    # ISI of 3 x 90 codes against levels 30 apart: no decision to adapt on; THER cannot find
    # the outer level (the coarse phase times out) and the run ends flagged
    r = run_seq(seq_exe, tmp_path, h1=90, max=20000)
    assert r["fail"] and not r["cal_done"]
    assert r["cause"] >> FAIL["to_th_coarse"] & 1


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_error_sampler_times_out(seq_exe, tmp_path, stuck):
    r = run_seq(seq_exe, tmp_path, stuck=stuck, max=6000)
    assert r["fail"] and not r["cal_done"]
    assert r["cause"] >> FAIL["to_th_coarse"] & 1


def test_isi_no_loop_cancels_fails_the_eye_check(seq_exe, tmp_path):
    # a fourth post-cursor of 10 units (outer level 45) that neither tap reaches: every loop
    # settles inside its range, and half of the level-3 samples lie below 3/4 THER
    r = run_seq(seq_exe, tmp_path, h4=10, max=20000)
    assert r["fail"] and not r["cal_done"]
    assert r["cause"] >> FAIL["eye_closed"] & 1
    assert not any(r["cause"] >> FAIL[k] & 1 for k in FAIL if k != "eye_closed"), r["cause"]


def test_small_uncancelled_isi_passes_the_eye_check(seq_exe, tmp_path):
    r = run_seq(seq_exe, tmp_path, h4=1, max=20000)
    assert r["cal_done"] and not r["fail"] and r["cause"] == 0


def test_cdr_wait_times_out_on_the_fixed_clock(seq_exe, tmp_path):
    """CDR_CTRL.en 1 (its reset): after the trim the sequencer waits for the clock recovery's lock,
    which this lane never gives (no reference clock: the frequency acquisition never ends and the
    loop holds). TimeoutCdr = 16384 cycles after the wait's start FAIL.to_cdr alone is set, and
    the sequencer stays in its wait (state 7) to the end of the run, 40 000 cycles, adapting
    nothing: the taps, THER and the IIR codes at their start values (0, 0, 0, rank 39) and the
    trims as the trim left them, the trim's end at the same edge as in the same case without the
    wait (CDR_CTRL.en 0), with the same trims. Verilator, working tree, 2026-12-21: the wait from
    edge 490, fail_o from edge 16874."""
    base = run_seq(seq_exe, tmp_path, a=15, h1=10, h2=6, h3=3, max=20000)
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=40000)
    assert r["fail"] and not r["cal_done"] and r["state"] == 7 and "done" not in r
    assert r["cause"] == 1 << FAIL["to_cdr"]
    st = r["st"]
    # every change the bench saw: the start, the trim, the wait, then fail_o alone
    assert [(t["state"], t["cal_done"], t["fail"], t["lock"]) for t in st] == \
        [(0, 0, 0, 0), (1, 0, 0, 0), (7, 0, 0, 0), (7, 0, 1, 0)], st
    w0 = st[2]["k"]
    trim_end = next(t for t in base["st"] if t["state"] == 2)
    assert w0 == trim_end["k"] and st[2]["trim"] == trim_end["trim"]
    assert st[3]["k"] - w0 == TIMEOUT_CDR
    # in the wait (the bench counts its cycles) from its start to the run's end; none without it
    assert r["cdr_wait"] == 40000 - w0 and base["cdr_wait"] == 0, (r["cdr_wait"], base["cdr_wait"])
    # nothing adapted: the codes at the time-out and at the end as at the wait's start
    assert st[3]["codes"] == st[2]["codes"]
    assert st[2]["tap"] == [0] * 4 and st[2]["ther"] == [0] * 4
    assert (st[2]["m"], st[2]["index"]) == (0, 39)
    assert [r["tap"][s] for s in range(4)] == st[2]["tap"]
    assert [r["ther"][s] for s in range(4)] == st[2]["ther"]
    assert (r["m"], r["index"]) == (st[2]["m"], st[2]["index"])
    assert [r["trim"][q][0] for q in range(20)] == st[2]["trim"]


def test_a_lock_after_the_time_out_runs_the_pass(seq_exe, tmp_path):
    """The time-out case above with the lock forced from edge 20 000 (cdr_freq_ok held 1;
    rtl/tb/tb_seq.sv, +lock_on): the wait times out at 16384 cycles (FAIL.to_cdr, and fail_o, the
    live status) and goes on, nothing adapted, until the lock's edge, where fail_o falls; then
    the pass runs from the threshold coarse phase (2) to SeqDone (5) with the codes at the lane's
    known answers and cal_done_o 1 there: FAIL.to_cdr, sticky, stays set as the record and is
    the only cause. (Before the live status of 2026-12-22 the sticky cause held cal_done_o at 0
    until a restart.)"""
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=60000, lock_on=20000)
    st = r["st"]
    assert [t["state"] for t in st[:5]] == [0, 1, 7, 7, 2], st[:6]
    w0 = st[2]["k"]
    assert (st[3]["k"] - w0, st[3]["fail"]) == (TIMEOUT_CDR, 1)
    assert (st[4]["k"], st[4]["lock"], st[4]["fail"]) == (20000, 1, 0)
    assert st[4]["codes"] == st[2]["codes"]
    after = [t["state"] for t in st[4:]]
    assert [v for i, v in enumerate(after) if i == 0 or after[i - 1] != v] == [2, 3, 4, 6, 5]
    assert all(t["fail"] == 0 for t in st[4:])
    assert [t["cal_done"] for t in st if t["state"] == 5][0] == 1
    assert r["cdr_wait"] == 20000 - w0
    assert r["state"] == 5 and not r["fail"] and r["cal_done"]
    assert r["cause"] == 1 << FAIL["to_cdr"]
    _assert_forced_lock_codes(r)


def _assert_forced_lock_codes(r):
    """The codes a pass on the bench's fixed-clock lane (+a=15 +h1=10 +h2=6 +h3=3) reaches after a
    forced lock: each trim the offset's nearest code to 2, THER that of 3 x 15 code units to 3,
    every tap 10 to 2, the IIR amplitude 6 and index 32 to 2 and 8."""
    for q, (trim, off) in r["trim"].items():
        assert abs(trim - regmap.nearest_code(UNIT * off)) <= 2, (q, trim, off)
    for s in range(4):
        assert abs(r["ther"][s] - regmap.nearest_code(UNIT * 3 * 15)) <= 3, r["ther"]
        assert abs(r["tap"][s] - 10) <= 2, r["tap"]
    assert abs(r["m"] - 6) <= 2 and abs(r["index"] - 64 * 3 / 6) <= 8

LOCK_ON = 1000                # the forced lock's rise (edge), 510 cycles into the wait here


@pytest.mark.parametrize("drop_state,drop_after,drop_len", [(5, 100, 300), (4, 50, 300)])
def test_lock_loss_alone_returns_to_the_wait(seq_exe, tmp_path, drop_state, drop_after, drop_len):
    """CDR_CTRL.en 1 with the bench forcing the sequencer's inputs (rtl/tb/tb_seq.sv, +lock_on):
    cdr_freq_ok held 1 throughout, cdr_lock_o 0 until edge LOCK_ON, then 1. The wait ends at that
    edge (state 2 after it). With the lock's fall alone, drop_after edges after the sequencer first
    reaches SeqDone (5, cal_done_o 1) or SeqAdapt (4), the sequencer is back in SeqCdrWait (7)
    after that very edge, cal_done_o 0, and stays there with every code held while the lock is 0
    (drop_len cycles); at the edge where the lock is back it resumes at the threshold coarse
    phase (2), and the coarse and tracking phases done before move on at once (3, then 4, one
    edge each); the pass ends in SeqDone with cal_done_o 1, no failure cause, and the codes at
    the lane's known answers (those of test_every_loop_reaches_its_known_answer). Before the
    change of pilark_seq of 2026-12-21 only a loss of cdr_freq_ok brought it back."""
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=40000,
                lock_on=LOCK_ON, drop_state=drop_state, drop_after=drop_after, drop_len=drop_len)
    st = r["st"]
    by_k = {t["k"]: t for t in st}
    assert all(t["fail"] == 0 for t in st), st
    assert [t["state"] for t in st[:3]] == [0, 1, 7]
    w0 = st[2]["k"]
    # the wait ends at the lock's edge
    assert by_k[LOCK_ON]["state"] == 2 and by_k[LOCK_ON]["lock"] == 1
    assert all(t["state"] == 7 and t["lock"] == 0 for t in st if w0 <= t["k"] < LOCK_ON)
    e = next(t["k"] for t in st if t["k"] > LOCK_ON and t["state"] == drop_state)
    d = e + drop_after
    before = [t for t in st if t["k"] < d][-1]
    assert before["state"] == drop_state and before["lock"] == 1
    assert before["cal_done"] == int(drop_state == 5)
    # back in the wait after the edge where the lock falls, cal_done_o with it, the codes held
    assert (by_k[d]["state"], by_k[d]["cal_done"], by_k[d]["lock"]) == (7, 0, 0), by_k.get(d)
    assert by_k[d]["codes"] == before["codes"]
    assert not any(d < t["k"] < d + drop_len for t in st), "a change while the lock was 0"
    back = by_k[d + drop_len]
    assert (back["state"], back["lock"], back["codes"]) == (2, 1, by_k[d]["codes"])
    assert [by_k[d + drop_len + i]["state"] for i in (1, 2)] == [3, 4]
    after = [t["state"] for t in st if t["k"] >= d + drop_len]
    assert [v for i, v in enumerate(after) if i == 0 or after[i - 1] != v] == [2, 3, 4, 6, 5]
    # the eye check: EyeWaitCycles + EyeCycles + 2 = 194 cycles
    k6 = next(t["k"] for t in st if t["k"] > d and t["state"] == 6)
    k5 = next(t["k"] for t in st if t["k"] > d and t["state"] == 5)
    assert k5 - k6 == 194
    assert by_k[k5]["cal_done"] == 1
    assert r["cdr_wait"] == (LOCK_ON - w0) + drop_len
    assert r["cal_done"] and not r["fail"] and r["cause"] == 0 and r["state"] == 5
    _assert_forced_lock_codes(r)


def test_a_loss_past_the_time_out_returns_to_done_without_a_write(seq_exe, tmp_path):
    """An idle link as the sequencer sees it: locked from edge 1000 (forced, cdr_freq_ok held 1),
    SeqDone with cal_done_o 1, then the lock lost 100 edges later for 20 000 cycles (40 us: the
    decisions constant, pilark_cdr's lock down), longer than the wait's time-out: back in the
    wait at once (cal_done_o 0), FAIL.to_cdr and fail_o set TimeoutCdr edges into it, nothing
    adapted, and at the edge where the lock is back fail_o falls and the pass resumes (2, 3, 4 at
    once, the eye check, 5) to cal_done_o 1 with no register written; FAIL.to_cdr stays set as the
    record, the only cause; the codes at the lane's known answers."""
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=60000,
                lock_on=LOCK_ON, drop_state=5, drop_after=100, drop_len=20000)
    st = r["st"]
    by_k = {t["k"]: t for t in st}
    e = next(t["k"] for t in st if t["k"] > LOCK_ON and t["state"] == 5)
    d = e + 100
    assert by_k[e]["cal_done"] == 1 and by_k[e]["fail"] == 0
    assert (by_k[d]["state"], by_k[d]["cal_done"], by_k[d]["fail"]) == (7, 0, 0), by_k.get(d)
    to = by_k[d + TIMEOUT_CDR]
    assert (to["state"], to["fail"], to["codes"]) == (7, 1, by_k[d]["codes"])
    assert not any(d < t["k"] < d + 20000 and t["k"] != d + TIMEOUT_CDR for t in st)
    back = by_k[d + 20000]
    assert (back["state"], back["lock"], back["fail"]) == (2, 1, 0)
    after = [t["state"] for t in st if t["k"] >= d + 20000]
    assert [v for i, v in enumerate(after) if i == 0 or after[i - 1] != v] == [2, 3, 4, 6, 5]
    assert r["state"] == 5 and r["cal_done"] and not r["fail"]
    assert r["cause"] == 1 << FAIL["to_cdr"]
    _assert_forced_lock_codes(r)


def test_cdr_en_written_0_in_the_wait_holds_it(seq_exe, tmp_path):
    """CDR_CTRL.en 1 at the trim's end, then written 0 at edge 700 (in the wait) and 1 again at
    edge 3000 (the register takes a write at that edge, the sequencer reads it at the next), the
    lock forced from edge 1000: the wait does not end at the write of 0 (before 2026-12-22 it
    ended there and the pass ran on a clock the loop no longer moved) nor at the lock (cdr_en_i
    0), only at edge 3001, where all three are 1; nothing adapted before it. The pass then runs to
    SeqDone with cal_done_o 1 and no cause (the run: SeqDone at edge 6386)."""
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=40000, lock_on=LOCK_ON,
                cw1_at=700, cw1=cdr_ctrl_word(0), cw2_at=3000, cw2=cdr_ctrl_word(1))
    st = r["st"]
    w0 = next(t["k"] for t in st if t["state"] == 7)
    assert w0 < 700
    assert all(t["state"] == 7 for t in st if w0 <= t["k"] < 3001), st[:8]
    by_k = {t["k"]: t for t in st}
    assert by_k[3001]["state"] == 2 and by_k[3001]["codes"] == by_k[w0]["codes"]
    after = [t["state"] for t in st if t["k"] >= 3001]
    assert [v for i, v in enumerate(after) if i == 0 or after[i - 1] != v] == [2, 3, 4, 6, 5]
    assert r["cal_done"] and not r["fail"] and r["cause"] == 0


def test_cdr_en_written_0_after_the_wait_returns_to_it(seq_exe, tmp_path):
    """The lock forced from edge 1000, the pass in SeqDone (cal_done_o 1) by edge 9000; CDR_CTRL
    .en written 0 at edge 9000 and 1 at edge 12 000 (each read one edge later): at 9001 the
    sequencer is back in its wait (cal_done_o 0), the codes held to 12 001 (before 2026-12-22 it
    stayed in SeqDone, its background adaptation running on a loop the write had stopped, and
    came back only at the write of 1), and at 12 001 the pass resumes to SeqDone and cal_done_o
    1."""
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=40000, lock_on=LOCK_ON,
                cw1_at=9000, cw1=cdr_ctrl_word(0), cw2_at=12000, cw2=cdr_ctrl_word(1))
    st = r["st"]
    by_k = {t["k"]: t for t in st}
    before = [t for t in st if t["k"] < 9001][-1]
    assert before["state"] == 5 and before["cal_done"] == 1
    assert (by_k[9001]["state"], by_k[9001]["cal_done"]) == (7, 0)
    assert not any(9001 < t["k"] < 12001 for t in st)
    assert by_k[12001]["state"] == 2 and by_k[12001]["codes"] == by_k[9001]["codes"]
    assert r["state"] == 5 and r["cal_done"] and not r["fail"] and r["cause"] == 0


@pytest.mark.parametrize("ref_cnt,ref_div,cycles", [(None, None, 16384), (64, 10, 16384),
                                                    (30, 5, 30720), (20, 5, 20480), (96, 15, 24576),
                                                    (8, 5, 16384)])
def test_cdr_wait_time_out_scales_with_the_reference_count(seq_exe, tmp_path, ref_cnt, ref_div,
                                                           cycles):
    """The wait's time-out is TimeoutCdr times the acquisition's windows' length against the
    reset's, rounded up to an eighth: R / 2^k for CDR_FREQ.ref_cnt R in [2^k, 2^(k+1)) (pilark_fll,
    "Any reference"): 16384 cycles at the reset 32 and at 64, 30720 (15 / 8) at 30, 20480 (10 / 8)
    at 20, 24576 (12 / 8) at 96, the largest count the register takes (at ref_div 15: 5 ref_cnt
    at most 32 ref_div, pilark_cdr_regs, "Bound"). A count below 16 is refused (CDR_FREQ keeps
    its reset, 32): 16384 at 8. FAIL.to_cdr and fail_o at that edge of the wait, not before."""
    plus = {}
    if ref_cnt is not None:
        f = regmap.register("CDR_FREQ")
        word = f.reset & ~(0xFF << f.field("ref_cnt").lsb) & ~(0xF << f.field("ref_div").lsb)
        word |= (ref_cnt << f.field("ref_cnt").lsb) | (ref_div << f.field("ref_div").lsb)
        plus = dict(w2_addr=regmap.address("CDR_FREQ"), w2_data=word)
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=cycles + 2000, **plus)
    st = r["st"]
    assert [(t["state"], t["fail"]) for t in st] == [(0, 0), (1, 0), (7, 0), (7, 1)], st
    assert st[3]["k"] - st[2]["k"] == cycles
    assert r["cause"] == 1 << FAIL["to_cdr"] and r["state"] == 7
