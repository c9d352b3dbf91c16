"""pilark_logic's sequencer in Icarus around a small behavioural lane (rtl/tb/tb_seq.sv).

Not the model bench: the lane of tb_seq.sv is a few lines of integer arithmetic in threshold-code
units, whose right codes are known: trims at the samplers' offsets, THER at 3 A, taps at H1, the
IIR amplitude at H2 and its index at 64 H3 / H2. Each case runs a few thousand clk_i cycles
(about 15 s in Icarus).
"""
import pytest

from pilark import regmap
from pilark.reset_bench import RTL, icarus, rtl_paths

FAIL = {f.name: f.lsb for f in regmap.register("FAIL").fields}
CYCLES_250US = 125_000


def run_seq(tmp_path, **plus):
    args = [f"{k}={v}" for k, v in plus.items()]
    out = icarus(tmp_path, RTL / "tb" / "tb_seq.sv", "tb_seq", rtl_paths(), args, name="seq")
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
        elif f and f[0] == "result":
            kv = dict(zip(f[1::2], f[2::2]))
            r["cal_done"], r["fail"] = kv["cal_done"] == "1", kv["fail"] == "1"
            r["cause"], r["state"] = int(kv["cause"]), int(kv["state"])
    assert len(r["trim"]) == 20 and len(r["tap"]) == 4 and "cause" in r
    return r


@pytest.mark.parametrize("a,h1,h2,h3", [(15, 10, 6, 3), (12, 20, 8, 2)])
def test_every_loop_reaches_its_known_answer(tmp_path, a, h1, h2, h3):
    r = run_seq(tmp_path, a=a, h1=h1, h2=h2, h3=h3, max=20000)
    assert r["cal_done"] and not r["fail"] and r["cause"] == 0 and r["state"] == 5
    assert r["done"] < CYCLES_250US
    for q, (trim, off) in r["trim"].items():
        assert abs(trim - off) <= 2, (q, trim, off)
    for s in range(4):
        assert abs(r["ther"][s] - 3 * a) <= 3, r["ther"]
        assert abs(r["tap"][s] - h1) <= 2, r["tap"]
    assert abs(r["m"] - h2) <= 2
    assert abs(r["index"] - 64 * h3 / h2) <= 8


def test_lossy_channel_saturates_the_taps(tmp_path):
    r = run_seq(tmp_path, h1=90, max=20000)
    assert r["fail"] and not r["cal_done"]
    assert r["cause"] >> FAIL["sat_tap"] & 1
    assert all(r["tap"][s] == 63 for s in range(4))


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_error_sampler_times_out(tmp_path, stuck):
    r = run_seq(tmp_path, stuck=stuck, max=6000)
    assert r["fail"] and not r["cal_done"]
    assert r["cause"] >> FAIL["to_th_coarse"] & 1
