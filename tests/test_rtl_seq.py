"""pilark_logic's sequencer in Verilator around a small behavioural lane (rtl/tb/tb_seq.sv).

Not the model bench: the lane of tb_seq.sv is a few lines of integer arithmetic (1.4 mV a unit,
thresholds read through the stated threshold DAC's curve), whose right codes are known: trims at
the codes nearest the samplers' offsets, THER at the code nearest 3 A, and the zero-forcing codes
of its pulse, taps at H1, the IIR amplitude at H2 and its tau rank at 64 H3 / H2,
under both tap rules (the data-instant default and CTRL.edge_mode; for the edge-based rules the
edge sampler sees the residual half a UI before the data instant, rtl/tb/tb_seq.sv). Each case
runs a few thousand clk_i cycles (3 500 to 13 000 in the runs of 2026-12-19). The bench is built
once into one Verilator binary (pilark.reset_bench.verilator_build, about 45 s on one core),
shared by the pytest workers, and each case runs it with its plusargs in well under a second;
in Icarus the same cases took 30 to 230 s each (tests of 2026-12-20 on 8 workers), the longest
tail of the test run. On the eleven plusarg sets of these tests the two simulators printed the
same lines, the bench as it is here (Icarus 13 and Verilator 5.046, run side by side outside
pytest, 2026-12-20).
"""
import fcntl

import pytest

from pilark import regmap
from pilark.reset_bench import RTL, rtl_paths, run_binary, verilator_build

FAIL = {f.name: f.lsb for f in regmap.register("FAIL").fields}
CYCLES_250US = 125_000
UNIT = 14                     # tb_seq's lane unit in 0.1 mV (its +unit default)


@pytest.fixture(scope="session")
def seq_exe(tmp_path_factory, worker_id):
    """tb_seq built once for the session: under pytest-xdist in the workers' shared temporary
    folder, under a lock, by the first worker that asks; the others wait and reuse it."""
    if worker_id == "master":
        root = tmp_path_factory.mktemp("tb_seq")
    else:
        root = tmp_path_factory.getbasetemp().parent / "tb_seq"
        root.mkdir(exist_ok=True)
    exe = root / "seq.obj" / "tb_seq"
    with open(root / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (root / "built").is_file():
            verilator_build(root, RTL / "tb" / "tb_seq.sv", "tb_seq", rtl_paths(), name="seq")
            (root / "built").write_text("ok\n")
        fcntl.flock(lock, fcntl.LOCK_UN)
    return exe


def cdr_ctrl_word(en):
    """CDR_CTRL's reset value with its en field set to en."""
    f = regmap.register("CDR_CTRL").field("en")
    return (regmap.register("CDR_CTRL").reset & ~(1 << f.lsb)) | (int(en) << f.lsb)


def run_seq(exe, tmp_path, cdr_en=0, **plus):
    """exe: the tb_seq binary (seq_exe). cdr_en: CDR_CTRL.en written after the reset (0 by default: this lane's clock is fixed, and
    with en 1 the sequencer waits for the clock recovery's lock after the trim)."""
    vrom = tmp_path / "vrom.hex"
    vrom.write_text("".join(f"{v:04x}\n" for v in regmap.vth_rom()))
    args = [f"{k}={v}" for k, v in plus.items()] + [f"vrom={vrom}"]
    args += [f"cdr_addr={regmap.address('CDR_CTRL')}", f"cdr_ctrl={cdr_ctrl_word(cdr_en)}"]
    out = run_binary(tmp_path, exe, args, name="seq")
    lines = [ln.split() for ln in out.splitlines()]
    assert ["end"] in lines, "the bench did not reach its end"
    r = {"trim": {}, "tap": {}, "ther": {}}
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
        elif f and f[0] == "cdrwait":
            r["cdr_wait"] = int(f[1])
        elif f and f[0] == "result":
            kv = dict(zip(f[1::2], f[2::2]))
            r["cal_done"], r["fail"] = kv["cal_done"] == "1", kv["fail"] == "1"
            r["cause"], r["state"] = int(kv["cause"]), int(kv["state"])
    assert len(r["trim"]) == 20 and len(r["tap"]) == 4 and "cause" in r and "mode" in r
    assert "cdr_wait" in r, "the bench printed no cdrwait line"
    assert r["mode"] == int(plus.get("edge_mode", 0)), "CTRL.edge_mode not as written"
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
    which this lane's fixed clock never gives (its edge samples are the residual ISI, not a
    recovered clock's): after TimeoutCdr = 16384 cycles FAIL.to_cdr alone is set, and the pass goes
    on to its end, the taps where the same case without the wait puts them."""
    base = run_seq(seq_exe, tmp_path, a=15, h1=10, h2=6, h3=3, max=20000)
    r = run_seq(seq_exe, tmp_path, cdr_en=1, a=15, h1=10, h2=6, h3=3, max=40000)
    assert r["fail"] and not r["cal_done"] and r["state"] == 5
    assert r["cause"] == 1 << FAIL["to_cdr"]
    # the wait lasts exactly TimeoutCdr cycles (the bench counts the cycles in SeqCdrWait), and none
    # without CDR_CTRL.en; the rest of the pass runs on the lane's noise from another point of its
    # sequence, so its end moves by more than the wait (195 cycles more with the 10240-cycle wait,
    # 2015 with this one in the runs of 2026-12-20 and 2026-12-21): it still ends after the wait
    assert r["cdr_wait"] == 16384 and base["cdr_wait"] == 0, (r["cdr_wait"], base["cdr_wait"])
    assert r["done"] - base["done"] >= 16384, r["done"] - base["done"]
    assert all(r["tap"][s] == base["tap"][s] for s in range(4))
