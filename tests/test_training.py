"""pilark.training: the port packing and register writes on known values, the run's files, and
two short closed-loop runs of pilark_logic (Verilator) around the stated model that check the
harness's wiring: each sampler's trim follows that sampler's own offset, and a threshold forced
through the register override flips exactly that sampler's decisions."""
import dataclasses

import numpy as np
import pytest

from pilark import decide, regmap, stated, training


# ---- packing (no simulator) -----------------------------------------------------------------

def test_unpack_codes_known_word():
    tap = 5 | (63 << 6) | (0 << 12) | (17 << 18)
    sign = (1 << 0) | (1 << 19)                     # sampler 0 and 19 positive
    mag = (12 << 0) | (7 << 6) | (63 << 6 * 19)     # q0 = 12, q1 = 7, q19 = 63
    cal, taps, th, m, r, c = training.unpack_codes(1, tap, sign, mag, 40, 3, 6)
    assert (cal, taps, m, r, c) == (1, [5, 63, 0, 17], 40, 3, 6)
    assert th[0] == 12 and th[1] == -7 and th[19] == 63 and th[2] == 0
    assert len(th) == 20


def test_decision_shares_each_sampler_from_its_own_bits():
    # slice a bottom (therm bit 3i for i = 0, 4, 8, 12) all ones; slice c top (bit 3i+2 for
    # i = 2, 6, 10, 14) ones in one word of two; slice d error (err bit 3, 7, 11, 15); b edge
    therm_a = sum(1 << (3 * i) for i in (0, 4, 8, 12))
    therm_c = sum(1 << (3 * i + 2) for i in (2, 6, 10, 14))
    err_d = sum(1 << i for i in (3, 7, 11, 15))
    edge_b = sum(1 << i for i in (1, 5))            # half of slice b's four symbols
    sh = training.decision_shares([(therm_a | therm_c, err_d, edge_b), (therm_a, err_d, edge_b)])
    want = np.zeros(20)
    want[0], want[12], want[18], want[9] = 1.0, 0.5, 1.0, 0.5
    assert np.allclose(sh, want)
    with pytest.raises(ValueError):
        training.decision_shares([])


def test_register_writes():
    w = training.register_writes(5, 2, {"OVR": {"th": 1, "cal": 1}, "CTRL": {"cal_val": 1},
                                        "TH[7]": {"word": -40}, "TH[3]": {"word": 40}})
    assert w[0] == (regmap.address("CTLE"), 5 | (2 << 3))
    assert w[1] == (regmap.address("OVR"), (1 << 1) | (1 << 5))
    # CTRL keeps its rw reset values (bg_adapt = 1) where a field is not named
    assert w[2] == (regmap.address("CTRL"), (1 << 3) | (1 << 4))
    assert w[3] == (regmap.address("TH", 7), 128 - 40)
    assert regmap.signed7(w[3][1]) == -40
    assert w[4] == (regmap.address("TH", 3), 40)
    with pytest.raises(ValueError):
        training.register_writes(5, 2, {"TH[7]": {"word": 64}})
    with pytest.raises(KeyError):
        training.register_writes(5, 2, {"NOPE": {"x": 1}})


def test_params_round_trip(tmp_path):
    p = stated.params(loss_db=10.2, ctle=(7, 4), offsets="random", seed=3, err_stuck=0)
    spec = training._params_to_files(p, tmp_path)
    q = training._params_from_files(decide.ModelParams, spec, tmp_path / training.IN_PARAMS)
    for f in dataclasses.fields(p):
        a, b = getattr(p, f.name), getattr(q, f.name)
        if isinstance(a, np.ndarray):
            assert np.array_equal(a, b), f.name
        elif isinstance(a, float) and np.isnan(a):
            assert np.isnan(b)
        else:
            assert a == b, f.name


def test_train_rejects_bad_input(tmp_path):
    p = stated.params(loss_db=10.2, ctle=(7, 4))
    with pytest.raises(ValueError):
        training.train(p, (8, 0), tmp_path, 1000, seed=1)
    with pytest.raises(ValueError):
        training.train(p, (7, 4), tmp_path, 10, seed=1)
    with pytest.raises(TypeError):
        training.train(object(), (7, 4), tmp_path, 1000, seed=1)


# ---- closed loop (Verilator) ----------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return training.build(tmp_path_factory.mktemp("logic_build") / "sim_build")


def test_trim_follows_each_samplers_offset(built, tmp_path):
    # unequal offsets, rising with q from -19 to +19 mV: a swapped or shifted sampler order
    # gives trims that do not match
    off = (np.arange(20) - 9.5) * 2e-3
    p = stated.params(loss_db=10.2, ctle=(7, 4), offsets=off, seed=1)
    r = training.train(p, (7, 4), tmp_path, 4000, seed=1, build_dir=built)
    assert (r.final["ctle_rd"], r.final["ctle_cd"]) == (7, 4)
    trims = np.array([regmap.signed7(r.regs[f"TRIM[{q}]"]) for q in range(20)])
    vth = p.vth[trims + 63]
    assert np.all(np.abs(vth - off) < 4e-3), (trims, off)
    assert np.all(np.sign(trims) == np.sign(off))


def test_forced_threshold_flips_that_samplers_decisions(built, tmp_path):
    # inputs shorted (cal_o forced 1) and every threshold forced: sampler 1 (slice a middle)
    # to +40, sampler 16 (slice d middle) to -40, the rest 0; noise 1 mV rms, no offsets
    p = stated.params(loss_db=10.2, ctle=(7, 4), seed=1)
    ovr = {"OVR": {"th": 1, "cal": 1}, "CTRL": {"cal_val": 1},
           "TH[1]": {"word": 40}, "TH[16]": {"word": -40}}
    r = training.train(p, (7, 4), tmp_path, 3000, seed=1, build_dir=built, overrides=ovr)
    tail = r.times_us > 1.0
    assert np.all(r.code("cal")[tail] == 1)
    assert np.all(r.code("th1")[tail] == 40) and np.all(r.code("th16")[tail] == -40)
    sh = r.shares[tail].mean(axis=0)
    assert sh[1] == 0.0 and sh[16] == 1.0
    others = np.delete(sh, [1, 16])
    assert np.all((others > 0.3) & (others < 0.7)), sh


def test_word_layout_and_prbs_checker(built, tmp_path, monkeypatch):
    # tests/cocotb/word_layout.py: the project's PRBS7 stream as ideal decisions; data_o words,
    # lock, and one and two injected bit errors counted exactly
    from pathlib import Path
    monkeypatch.syspath_prepend(str(Path(__file__).parent / "cocotb"))
    training.run_cocotb(built, "word_layout", "prbs_word_layout", tmp_path, {})


# ---- the logic bench's checks on made-up traces (no simulator) -----------------------------

def _result(fail_word=0, fail=0, cal_done=1, lock=1, prbs_err=(0, 0), trims=None, move_at=20.0,
            t_end=100.0):
    from pilark.training import CODE_NAMES, STATUS_NAMES, TrainResult
    t = np.arange(0.0, t_end, 0.5)
    codes = np.zeros((t.size, len(CODE_NAMES)), dtype=np.int64)
    codes[:, CODE_NAMES.index("ctle_rd")], codes[:, CODE_NAMES.index("ctle_cd")] = 7, 4
    codes[t >= move_at, CODE_NAMES.index("tap2")] = 12         # the last code to move
    st = np.zeros((t.size, len(STATUS_NAMES)), dtype=np.int64)
    st[:, STATUS_NAMES.index("cal_done")] = cal_done
    st[:, STATUS_NAMES.index("fail")] = fail
    st[:, STATUS_NAMES.index("FAIL")] = fail_word
    st[:, STATUS_NAMES.index("prbs_lock")] = lock
    e = st[:, STATUS_NAMES.index("prbs_err")]
    e[t >= 10.0] = prbs_err[0]                                   # counted before settling
    e[t >= 60.0] = prbs_err[0] + prbs_err[1]                     # and after
    r = TrainResult(times_us=t, names=list(CODE_NAMES), codes=codes,
                    status_names=list(STATUS_NAMES), status=st, shares=np.zeros((t.size, 20)),
                    words=100_000, wall_s=1.0)
    r.regs = {f"TRIM[{q}]": (0 if trims is None else int(trims[q])) & 0x7F for q in range(20)}
    r.regs.update({f"THER[{s}]": 40 for s in range(4)})
    r._finish()
    from pilark import settle
    r.settle_us = settle.settle_us(r.times_us, r.codes)
    return r


def test_bench_train_case_passes_and_catches_each_failure():
    from pilark import logic_bench as lb
    c = lb.Case("nominal", 10.2, 100_000, "train")
    fig, miss = lb.check(c, _result(prbs_err=(40, 0)), None)
    assert miss == [] and fig["settle_us_nominal"] == 20.0
    assert fig["prbs_errors_after_settle_nominal"] == 0
    assert lb.check(c, _result(prbs_err=(40, 3)), None)[1] == ["3 PRBS7 errors after settling"]
    assert any("cal_done" in m for m in lb.check(c, _result(cal_done=0), None)[1])
    assert any("fail_o" in m for m in lb.check(c, _result(fail=1, fail_word=4), None)[1])
    fig, miss = lb.check(c, _result(lock=0), None)
    assert any("not locked" in m for m in miss)
    assert "prbs_errors_after_settle_nominal" not in fig     # no count while unlocked
    fig, miss = lb.check(lb.Case("slow", 10.2, 100_000, "train"), _result(move_at=0.0), None)
    assert miss == [] and fig["settle_us_slow"] == 0.0


def test_bench_settle_limit_is_the_specifications():
    from pilark import logic_bench as lb
    r = _result(move_at=251.0, t_end=300.0)
    assert r.settle_us == 251.0
    miss = lb.check(lb.Case("nominal", 10.2, 1, "train"), r, None)[1]
    assert any("over 250" in m for m in miss)


def test_bench_saturation_needs_a_reported_failure():
    from pilark import logic_bench as lb
    c = lb.Case("saturate", None, 100_000, "saturate")
    sat_tap = regmap.encode("FAIL", sat_tap=1)
    eye = regmap.encode("FAIL", eye_closed=1)
    fig, miss = lb.check(c, _result(fail=1, fail_word=sat_tap), None)
    assert fig["saturation_flagged"] == 1 and fig["saturate_tap_sat_cause"] == 1 and miss == []
    fig, miss = lb.check(c, _result(fail=1, fail_word=eye), None)
    assert fig["saturation_flagged"] == 1 and fig["saturate_tap_sat_cause"] == 0 and miss == []
    assert fig["saturate_eye_closed_cause"] == 1
    fig, miss = lb.check(c, _result(fail=0, fail_word=0), None)            # no failure
    assert fig["saturation_flagged"] == 0 and miss
    fig, miss = lb.check(c, _result(fail=0, fail_word=sat_tap), None)      # cause, no flag
    assert fig["saturation_flagged"] == 0 and miss


def test_bench_saturating_channel_exceeds_a_code():
    from pilark import logic_bench as lb
    fig, codes = lb.saturating_codes(stated.params(loss_db=stated.SATURATING_LOSS_DB))
    assert codes == ["iir_m"]
    assert fig["saturate_needed_iir_amplitude_mv"] > 1.15 * fig["saturate_iir_amplitude_max_mv"]
    assert lb.saturating_codes(stated.params(loss_db=10.2))[1] == []    # the nominal one does not


def test_bench_closed_eye_needs_the_eye_cause():
    from pilark import logic_bench as lb
    c = lb.Case("closed_eye", 24.0, 100_000, "eye_closed")
    eye = regmap.encode("FAIL", eye_closed=1)
    assert lb.check(c, _result(fail=1, fail_word=eye), None)[1] == []
    assert lb.check(c, _result(fail=1, fail_word=regmap.encode("FAIL", sat_tap=1)), None)[1]
    assert lb.check(c, _result(fail=0, fail_word=0), None)[1]


def test_bench_timeout_needs_a_timeout_cause():
    from pilark import logic_bench as lb
    c = lb.Case("err_stuck", 10.2, 100_000, "timeout")
    assert lb.check(c, _result(fail=1, fail_word=regmap.encode("FAIL", to_th_coarse=1)),
                    None)[1] == []
    assert lb.check(c, _result(fail=1, fail_word=regmap.encode("FAIL", sat_ther=1)), None)[1]


def test_bench_residual_offsets_from_the_trims_read_back():
    from pilark import logic_bench as lb
    p = stated.params(loss_db=10.2, ctle=(7, 4), offsets=np.linspace(-20e-3, 20e-3, 20))
    # the trim whose threshold is nearest each offset leaves at most half an LSB (1.7 mV)
    best = np.array([int(np.argmin(np.abs(p.vth - o))) - 63 for o in p.offsets])
    res = lb.residual_offsets_mv(_result(trims=best), p)
    assert res.max() < 1.8
    # trims of the wrong sign leave twice the offset: 40 mV at the ends
    res = lb.residual_offsets_mv(_result(trims=-best), p)
    assert abs(res[0] - 40.0) < 1.8 and abs(res[-1] - 40.0) < 1.8
    c = lb.Case("offsets", 10.2, 100_000, "train", offsets="random")
    fig, miss = lb.check(c, _result(trims=-best), p)
    assert any("residual offset" in m for m in miss) and fig["residual_offset_max_mv"] > 8


def test_offset_sigma_from_the_input_pair(tmp_path):
    from pilark import logic_bench as lb
    assert abs(lb.offset_sigma(2) - np.sqrt(2) * 20e-3) < 1e-12
    assert abs(lb.offset_sigma(32) - np.sqrt(2) * 5e-3) < 1e-12        # 20 mV / sqrt(16)
    sp = tmp_path / "s.sp"
    sp.write_text("NA1 a b c d nmos_lvt nfin=8 l=21n\nNA2 a b c d nmos_lvt nfin=8 l=21n\n")
    assert lb.input_pair_fins(sp) == 8
    sp.write_text("NA1 a b c d nmos_lvt nfin=8 l=21n\nNA2 a b c d nmos_lvt nfin=6 l=21n\n")
    with pytest.raises(ValueError):
        lb.input_pair_fins(sp)
    sp.write_text("* nothing\n")
    with pytest.raises(ValueError):
        lb.input_pair_fins(sp)
    assert lb.input_pair_fins() >= 2                     # the project's own sampler


def test_result_round_trip_and_plot(tmp_path):
    from pilark import plot_training
    r = _result(trims=np.arange(20) - 10)
    r.save(tmp_path / "r.npz")
    q = training.TrainResult.load(tmp_path / "r.npz")
    assert np.array_equal(q.codes, r.codes) and q.names == r.names and q.regs == r.regs
    assert q.settle_us == r.settle_us == 20.0 and q.flags == r.flags
    out = plot_training.training(tmp_path / "r.npz", tmp_path / "t.png")
    assert (tmp_path / "t.png").stat().st_size > 10_000 and out == tmp_path / "t.png"
    with pytest.raises(FileNotFoundError):
        plot_training.training(tmp_path / "missing.npz", tmp_path / "u.png")
