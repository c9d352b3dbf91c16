"""Tests of the lane bench's own helpers: code ties, the rx_lane instance, the clock phases."""
import re

import numpy as np
import pytest

from pilark.benches import fixtures, blocks, lanerun


def test_codes_tie_each_bit_lsb_first():
    c = fixtures.Codes(rd=5, cd=2, iir_m=33, iir_r=6, iir_c=1)
    c.tap["b"] = 40
    c.th[("c", "3")] = 21
    c.th[("c", "1")] = -21
    p = c.ports()
    assert [p["rd%d" % k] for k in range(3)] == [1, 0, 1]
    assert [p["cd%d" % k] for k in range(3)] == [0, 1, 0]
    assert [p["im%d" % k] for k in range(6)] == [1, 0, 0, 0, 0, 1]
    assert [p["btap%d" % k] for k in range(6)] == [0, 0, 0, 1, 0, 1]
    # a positive threshold sets the sign bit; a negative one clears it, same magnitude
    assert p["c3s"] == 1 and p["c1s"] == 0
    assert [p["c3%d" % k] for k in range(6)] == [1, 0, 1, 0, 1, 0]
    assert [p["c1%d" % k] for k in range(6)] == [1, 0, 1, 0, 1, 0]


def test_codes_out_of_range_fail():
    c = fixtures.Codes(rd=8)
    with pytest.raises(ValueError):
        c.ports()
    c = fixtures.Codes()
    c.th[("a", "e")] = 64
    with pytest.raises(ValueError):
        c.ports()


def test_lane_instance_connects_every_port_once():
    ports = fixtures.lane_ports()
    assert ports[:3] == ["padp", "padn", "iref"] and ports[-2:] == ["vdd", "vss"]
    line = fixtures.lane_instance(fixtures.Codes(), fixtures.default_nets())
    items = " ".join(l.lstrip("+ ") for l in line.splitlines()).split()
    assert items[0] == "xlane" and items[-1] == "rx_lane"
    assert len(items) - 2 == len(ports)


def test_lane_instance_refuses_an_unconnected_port():
    nets = fixtures.default_nets()
    del nets["padp"]
    with pytest.raises(RuntimeError):
        fixtures.lane_instance(fixtures.Codes(), nets)


def test_phases_are_half_a_ui_apart():
    text = lanerun.phase_lines(10e-12)
    rises = [float(m) for m in re.findall(r"\(time-(\S+?)\)", text)]
    assert len(rises) == 8
    # phase k crosses vdd/2 rising at 10 ps + k * 31.25 ps (mod 250 ps)
    want = (10e-12 + np.arange(8) * fixtures.UI / 2) % (4 * fixtures.UI)
    assert np.allclose(rises, want, atol=1e-15)
    assert text.count(" 50\n") == 8          # each through 50 ohm


def test_clock_source_crossings_and_edge():
    """The phase waveform: vdd/2 rising at t_rise, falling half a period later, 10-90 % edge 12 ps
    for 15 ps (a factor of 2 in K or a swapped sign would move these)."""
    import math
    line = fixtures.clock_source("X", "n", 30e-12, 250e-12, "0.7")
    k, w, t0 = [float(x) for x in re.search(r"tanh\((\S+?)\*sin\((\S+?)\*\(time-(\S+?)\)", line).groups()]
    v = lambda t: 0.7 * 0.5 * (1 + math.tanh(k * math.sin(w * (t - t0))))
    assert v(30e-12) == pytest.approx(0.35, abs=1e-9)
    assert v(40e-12) > 0.6 and v(20e-12) < 0.1                # rising at 30 ps
    assert v(155e-12) == pytest.approx(0.35, abs=1e-9)
    assert v(165e-12) < 0.1                                   # falling at 155 ps
    ts = np.linspace(0, 60e-12, 60001)
    vs = np.array([v(t) for t in ts])
    t10 = ts[np.argmax(vs > 0.07)]
    t90 = ts[np.argmax(vs > 0.63)]
    assert t90 - t10 == pytest.approx(12e-12, abs=0.1e-12)


def test_code_for_picks_the_nearest_code():
    codes = [0, 8, 16]
    vals = [0.0, 0.008, 0.016]
    assert blocks.code_for(0.0051, codes, vals) == 5
    assert blocks.code_for(-1.0, codes, vals) == 0
    assert blocks.code_for(1.0, codes, vals) == 16


def test_decision_times_follow_the_slices():
    idx, t = lanerun.decision_times(30e-12, 4, 11)
    assert list(idx % 4) == [0, 1, 2, 3, 0, 1, 2, 3]
    assert t[1] - t[0] == pytest.approx(fixtures.UI)
    assert t[0] == pytest.approx(4 * fixtures.UI + 30e-12)


def test_scaled_wire_header_doubles_only_cwire():
    from pilark.benches import lane
    hdr = "* ss\n.include m.pm\n.temp 85\n.param vdd=0.665\n.param cscale=1.1\n.param cwire=1.5e-16\n"
    out = lane.scaled_wire_header(hdr, 2.0)
    assert ".param cwire=3e-16" in out
    assert out.replace(".param cwire=3e-16", ".param cwire=1.5e-16") == hdr
    with pytest.raises(ValueError):
        lane.scaled_wire_header(hdr.replace(".param cwire=1.5e-16\n", ""), 2.0)
    with pytest.raises(ValueError):
        lane.scaled_wire_header(hdr + ".param cwire=2e-16\n", 2.0)
    with pytest.raises(ValueError):
        lane.scaled_wire_header(hdr.replace("1.5e-16", "abc"), 2.0)


def test_eye_height_loss_pct_sign_and_scale():
    from pilark.benches import lane
    assert lane.eye_height_loss_pct(50.0, 40.0) == pytest.approx(20.0)
    assert lane.eye_height_loss_pct(40.0, 50.0) == pytest.approx(-25.0)
    with pytest.raises(ValueError):
        lane.eye_height_loss_pct(0.0, 10.0)
    with pytest.raises(ValueError):
        lane.eye_height_loss_pct(float("nan"), 10.0)


def test_energy_per_lane_bit_adds_twenty_deser4():
    from pilark.benches import lane
    # 20 deser4 at 4 Gb/s, 0.005 pJ per decision, over 32 Gb/s: 2.5 x 0.005 = 0.0125 pJ per lane bit;
    # the shared divider at 0.016 pJ a 1 GHz period: 0.016 / 32 = 0.0005; the oscillator's 320 uW
    # over 32 Gb/s: 0.01 pJ (tests/test_lane_energy.py)
    assert lane.energy_per_lane_bit(0.7, 0.005, 0.016, 320e-6) == pytest.approx(0.723)
    assert lane.energy_per_lane_bit(0.7, 0.010, 0.016, 320e-6) == pytest.approx(0.7355)
    with pytest.raises(ValueError):
        lane.energy_per_lane_bit(0.7, float("nan"), 0.016, 320e-6)
    with pytest.raises(ValueError):
        lane.energy_per_lane_bit(-0.1, 0.005, 0.016, 320e-6)


def test_received_levels_read_the_deser4_master_inverted_at_its_hold():
    """x1 is the inverse of the latch output; the read is 4.5 UI after the decision (the deser4
    edge 3.5 UI after it, then one UI into the master's hold). A wrong polarity or read time shows."""
    class C:
        vdd = 0.7
    ui = fixtures.UI
    t = np.arange(0, 40 * ui, 0.5e-12)
    idx = np.array([4, 5, 6, 7])
    t_dec = idx * ui + 10e-12
    read = t_dec + lanerun.READ_AFTER_DECISION
    assert lanerun.READ_AFTER_DECISION == pytest.approx(4.5 * ui)
    wave = {"time": t}
    # level 2 for every slice: u1 = u2 = 1, u3 = 0 -> x1 low, low, high at the read instants
    want = {"1": 1, "2": 1, "3": 0}
    for s in fixtures.SLICES:
        for k, bit in want.items():
            v = np.full(t.size, 0.7 if bit else 0.0)      # wrong values everywhere else ...
            for tr in read:
                v[np.abs(t - tr) < 20e-12] = 0.0 if bit else 0.7   # ... x1 = not bit near the read
            wave["v(dx1_q%s%s)" % (s, k)] = v
    assert lanerun.received_levels(C, wave, idx, t_dec).tolist() == [2, 2, 2, 2]
    # read 1 UI early (the old instant would be 2.5 UI): the values there are the wrong ones
    assert lanerun.received_levels(C, wave, idx, t_dec - 2 * ui).tolist() != [2, 2, 2, 2]


def _cdr_run(phases, lock_end=1, slips=0):
    """A made-up training run with the clock recovery: one word a ns, the given phases (UI)."""
    from pilark.logic.training import CDR_NAMES, CODE_NAMES, STATUS_NAMES, TrainResult
    n = len(phases)
    t = np.array([0.0, n * 1e-3])
    cdr = np.zeros((2, len(CDR_NAMES)))
    cdr[:, CDR_NAMES.index("slips")] = [0, slips]
    lock = np.ones(n, dtype=np.int64)
    lock[-1] = lock_end
    return TrainResult(times_us=t, names=list(CODE_NAMES), codes=np.zeros((2, len(CODE_NAMES)), dtype=np.int64),
                       status_names=list(STATUS_NAMES), status=np.zeros((2, len(STATUS_NAMES)), dtype=np.int64),
                       shares=np.zeros((2, 20)), words=n, wall_s=1.0, cdr_names=list(CDR_NAMES), cdr=cdr,
                       word_phase=np.asarray(phases, float), word_code=np.zeros(n, dtype=np.int64),
                       word_lock=lock, word_t0_us=0.0)


def test_cdr_lock_takes_the_last_ten_microseconds_and_moves_the_instant_by_it():
    from pilark.benches import lane
    rng = np.random.default_rng(1)
    # 30 us of words: the first 20 us far off (0.4 UI), the last 10 us at 0.1 UI with 0.02 UI rms
    ph = np.r_[np.full(20_000, 0.4), 0.1 + 0.02 * rng.standard_normal(10_000)]
    lk = lane.cdr_lock(_cdr_run(ph, slips=3))
    assert lk.phase_ui == pytest.approx(0.1, abs=2e-3)                # not 0.2 or the first span's
    assert lk.wander_ui == pytest.approx(0.02, rel=0.05)
    assert (lk.locked, lk.slips) == (1, 3)
    # late is positive: the instant moves later by 0.1 UI (6.25 ps at 16 GBd)
    assert lk.instant(100e-12) == pytest.approx(100e-12 + lk.phase_ui * 62.5e-12, abs=1e-18)
    # a phase held across the wrap (+-1/2 UI) and whole UIs slipped: the circular mean
    ph = np.r_[np.full(20_000, 0.0), 3.49 + 0.02 * np.sign(rng.standard_normal(10_000))]
    lk = lane.cdr_lock(_cdr_run(ph, lock_end=0))
    assert abs(abs(lk.phase_ui) - 0.49) < 0.01 and lk.locked == 0
    assert lk.wander_ui == pytest.approx(0.02, abs=2e-3)


def test_cdr_lock_refuses_a_run_without_the_clock_recovery_or_without_a_lock():
    from pilark.benches import lane
    r = _cdr_run(np.zeros(100))
    r.cdr_names = []
    with pytest.raises(ValueError):
        lane.cdr_lock(r)
    rng = np.random.default_rng(2)
    with pytest.raises(ValueError):                       # phases spread over the UI: no lock
        lane.cdr_lock(_cdr_run(rng.uniform(-0.5, 0.5, 20_000)))
    with pytest.raises(ValueError):
        lane.cdr_lock(_cdr_run([0.1, float("nan"), 0.1]))



def test_rule_figures_compare_the_two_rules_at_their_own_lock_instants(monkeypatch):
    from types import SimpleNamespace
    from pilark.benches import lane
    from pilark.logic import training
    final = {n: 0 for n in training.CODE_NAMES}
    final.update({"tap0": 5, "tap1": 5, "tap2": 5, "tap3": 5, "iir_m": 14, "iir_r": 7, "iir_c": 1})
    fin_e = dict(final, tap0=6, iir_m=20)
    run_d, run_e = SimpleNamespace(final=final), SimpleNamespace(final=fin_e)
    picked = SimpleNamespace(codes=SimpleNamespace(rd=7, cd=4), t_s=100e-12)
    seen = []

    def fake_eye(fe, samp, iir, ls, codes, t_s, noise_in, offset, rate=1e-12):
        seen.append((codes.tap["a"], round(t_s * 1e15), offset))
        # data rules' eye 20 mV (12 with 8 mV), the edge rules' 25 mV (17 with 8 mV)
        return (25.0 if codes.tap["a"] == 6 else 20.0) - 1e3 * offset
    monkeypatch.setattr(lane, "rule_eye_mv", fake_eye)
    runs = {"data": (run_d, 11.0, True, lane.CdrLock(0.0, 1, 0, 0.02)),
            "edge": (run_e, 14.0, True, lane.CdrLock(-0.08, 1, 0, 0.02))}
    f = dict(lane.rule_figures("nominal", None, None, None, None, picked, 1.5e-3, runs,
                               rules=("data", "edge")))
    assert f["rules_nominal_data_eye_1e12_mv"] == 20.0 and f["rules_nominal_edge_eye_1e12_off8_mv"] == 17.0
    assert f["rules_nominal_edge_minus_data_mv"] == pytest.approx(5.0)      # edge less data, not the reverse
    assert f["rules_nominal_edge_cdr_phase_ui"] == -0.08 and f["rules_nominal_edge_iir_m"] == 20
    # each rule's eye at its own lock instant: 100 ps, and 100 ps - 0.08 UI = 95 ps
    assert (5, 100000, 0.0) in seen and (6, 95000, 0.008) in seen
    # the rules in the other order of merit give a negative difference
    runs = {"data": runs["edge"], "edge": runs["data"]}
    f = dict(lane.rule_figures("14db", None, None, None, None, picked, 1.5e-3, runs,
                               rules=("data", "edge")))
    assert f["rules_14db_edge_minus_data_mv"] == pytest.approx(-5.0)
    with pytest.raises(KeyError):
        lane.rule_figures("x", None, None, None, None, picked, 1.5e-3, {"data": runs["data"]},
                          rules=("data", "edge"))
    with pytest.raises(KeyError):                 # the model bench's three rules: "two" missing
        lane.rule_figures("x", None, None, None, None, picked, 1.5e-3, runs)


def test_rule_figures_two_level_less_data_at_both_rates(monkeypatch):
    """The two-level rules' figures beside the others': their eye less the data-instant rules'
    at 1e-12 and at 1e-6 (8 mV offset), each the right way round, unequal values in both
    orders; each rule's eye at its own lock instant and rate."""
    from types import SimpleNamespace
    from pilark.benches import lane
    from pilark.logic import training
    final = {n: 0 for n in training.CODE_NAMES}
    final.update({"tap0": 5, "tap1": 5, "tap2": 5, "tap3": 5, "iir_m": 14, "iir_r": 7, "iir_c": 1})
    fins = {"data": final, "edge": dict(final, tap0=6), "two": dict(final, tap0=7, iir_m=19)}
    picked = SimpleNamespace(codes=SimpleNamespace(rd=7, cd=4), t_s=100e-12)
    base = {5: 20.0, 6: 22.0, 7: 26.0}            # eye at 1e-12 without offset, by slice a's tap
    seen = []

    def fake_eye(fe, samp, iir, ls, codes, t_s, noise_in, offset, rate=1e-12):
        seen.append((codes.tap["a"], rate))
        return base[codes.tap["a"]] - 1e3 * offset + (10.0 if rate == 1e-6 else 0.0) \
            + (3.0 * (codes.tap["a"] == 5) if rate == 1e-6 else 0.0)
    monkeypatch.setattr(lane, "rule_eye_mv", fake_eye)
    lock = lane.CdrLock(0.0, 1, 0, 0.02)
    runs = {k: (SimpleNamespace(final=v), 20.0, True, lock) for k, v in fins.items()}
    f = dict(lane.rule_figures("nominal", None, None, None, None, picked, 1.5e-3, runs))
    assert f["rules_nominal_two_minus_data_mv"] == pytest.approx(6.0)       # 18 - 12
    assert f["rules_nominal_two_minus_data_1e6_mv"] == pytest.approx(3.0)   # 28 - 25
    assert f["rules_nominal_two_eye_1e6_off8_mv"] == pytest.approx(28.0)
    assert f["rules_nominal_two_iir_m"] == 19 and f["rules_nominal_edge_tap_a"] == 6
    assert (7, 1e-6) in seen and (5, 1e-6) in seen
    runs = {"data": runs["two"], "edge": runs["edge"], "two": runs["data"]}
    f = dict(lane.rule_figures("14db", None, None, None, None, picked, 1.5e-3, runs))
    assert f["rules_14db_two_minus_data_mv"] == pytest.approx(-6.0)
    assert f["rules_14db_two_minus_data_1e6_mv"] == pytest.approx(-3.0)


def test_the_lanes_tap_rules_are_the_registers_reset(monkeypatch):
    from pilark.benches import lane
    from pilark.logic import regmap
    ctrl = regmap.register("CTRL")
    e, t = ctrl.field("edge_mode").reset, ctrl.field("two_level").reset
    want = 1 if e else (2 if t else 0)
    assert lane.default_edge_mode() == want and lane.RULES[want] in ("data", "edge", "two")
    # each rule written as both CTRL fields, so that a reset of the other field does not leak in
    assert lane.RULE_CTRL == {0: {"edge_mode": 0, "two_level": 0},
                              1: {"edge_mode": 1, "two_level": 0},
                              2: {"edge_mode": 0, "two_level": 1}}
    with pytest.raises(ValueError):             # a mode that is none of the rules is refused
        lane.train_model(None, None, None, None, None, 1e-3, 10, edge_mode=3)


# ---------------------------------------------------------------------------------------------
# The decision margins, the clocks and the leading decisions (pilark.benches.lanerun)

def test_fed_back_levels_count_the_high_bits_and_mark_an_undecided_one():
    u = {"1": np.array([0, 1, 1, 1, 1, -1]), "2": np.array([0, 0, 1, 1, 0, 1]),
         "3": np.array([0, 0, 0, 1, 1, 1])}
    # a bubble (1, 0, 1) still puts two FIR pairs high; an undecided bit gives -1
    assert lanerun.fed_back_levels(u).tolist() == [0, 1, 2, 3, 2, -1]


def _flat_lane(levels, step=20e-3):
    """Four summer outputs holding symbol n's level over [nUI, (n+1)UI): 20 mV a level about 0."""
    ui = fixtures.UI
    t = np.arange(0, len(levels) * ui, 0.5e-12)
    n = np.minimum((t // ui).astype(int), len(levels) - 1)
    v = step * np.asarray(levels)[n] - 1.5 * step
    wave = {"time": t}
    for s in fixtures.SLICES:
        wave["v(xlane.xs%s.sp)" % s] = 0.5 + v / 2
        wave["v(xlane.xs%s.sn)" % s] = 0.5 - v / 2
    return wave


def test_lane_margins_take_each_sampler_at_its_clock_against_its_own_threshold():
    sent = np.array([0, 1, 2, 3, 3, 2, 1, 0, 0, 2, 1, 3, 2, 0, 3, 1])
    wave = _flat_lane(sent)
    idx = np.arange(3, 15)
    vth = {(s, k): np.full(4, (int(k) - 2) * 20e-3) for s in fixtures.SLICES for k in "123"}
    vth[("c", "3")] = np.array([20e-3, 20e-3, 20e-3, 27e-3])   # 7 mV higher after a level 3

    def want(sent_, fed_, s, k):
        n = idx[1:][(idx[1:] % 4) == fixtures.SLICES.index(s)]
        v = 20e-3 * sent_[n] - 30e-3
        th = vth[(s, k)][fed_[n - idx[0] - 1]]
        return np.where(sent_[n] >= int(k), v - th, th - v)

    fed = sent[idx]                     # the decisions right: decision n - 1 fed back to n
    m = lanerun.lane_margins(wave, sent, idx, fed, 0.5 * fixtures.UI, vth)
    assert sorted(m) == [(s, k) for s in "abcd" for k in "123"]
    for key, v in m.items():
        assert v == pytest.approx(want(sent, fed, *key), abs=1e-9), key
    # slice c's top sampler: symbol 14 (level 3, 30 mV) follows a 0 and keeps 10 mV; a wrong
    # decision fed back to it (a 3 where a 0 was sent) raises its threshold to 27 mV: 3 mV
    fed2 = fed.copy()
    fed2[13 - idx[0]] = 3
    m2 = lanerun.lane_margins(wave, sent, idx, fed2, 0.5 * fixtures.UI, vth)
    assert m2[("c", "3")].min() == pytest.approx(10e-3 - 7e-3, abs=1e-9)
    assert m[("c", "3")].min() == pytest.approx(10e-3, abs=1e-9)
    # a clock a whole UI late reads the next symbol: some margin goes negative
    late = lanerun.lane_margins(wave, sent, idx[:-1], fed[:-1], 0.5 * fixtures.UI, vth,
                                {s: fixtures.UI for s in fixtures.SLICES})
    assert min(v.min() for v in late.values()) < 0
    with pytest.raises(Exception):
        lanerun.lane_margins(wave, sent, idx, fed[:-1], 0.5 * fixtures.UI, vth)


def test_lane_margins_where_the_latch_decides_take_the_own_previous_decision_four_symbols_back():
    sent = np.array([0, 1, 2, 3, 3, 2, 1, 0, 0, 2, 1, 3, 2, 0, 3, 1])
    wave = _flat_lane(sent)
    idx = np.arange(3, 15)
    vth = {(s, k): np.full(4, (int(k) - 2) * 20e-3) for s in fixtures.SLICES for k in "123"}
    fed = sent[idx]
    plain = lanerun.lane_margins(wave, sent, idx, fed, 0.5 * fixtures.UI, vth)
    latch = lanerun.LatchModel(aperture=0.0, shift={"1": (5e-3, 1e-3), "2": (2e-3, 3e-3),
                                                     "3": (4e-3, 0.5e-3)}, offset=0.25e-3)
    got = lanerun.lane_margins(wave, sent, idx, fed, 0.5 * fixtures.UI, vth, latch=latch, decided=sent[idx])
    for (s, k), v in got.items():
        n = idx[1:][(idx[1:] % 4) == fixtures.SLICES.index(s)]
        high = sent[n] >= int(k)
        prev = np.where(n - 4 >= idx[0], sent[np.clip(n - 4, 0, None)], -1)
        opposite = (prev < 0) | ((prev >= int(k)) != high)
        rise, fall = latch.shift[k]
        want = plain[(s, k)] - np.where(opposite, np.where(high, rise, fall), 0.0) - 0.25e-3
        assert v == pytest.approx(want, abs=1e-12), (s, k)
    # symbol 11 (slice d, level 3) after symbol 7 (level 0): the top sampler rises, takes 4 mV;
    # symbol 14 (slice c, level 3) after symbol 10 (level 1): the same
    d3 = got[("d", "3")][list(idx[1:][(idx[1:] % 4) == 3]).index(11)]
    assert d3 == pytest.approx(plain[("d", "3")][list(idx[1:][(idx[1:] % 4) == 3]).index(11)] - 4.25e-3, abs=1e-12)
    # an aperture a whole UI late reads the next symbol: some margin goes negative
    late = lanerun.LatchModel(aperture=fixtures.UI, shift=latch.shift, offset=0.0)
    m_late = lanerun.lane_margins(wave, sent, idx[:-1], fed[:-1], 0.5 * fixtures.UI, vth, latch=late,
                                  decided=sent[idx[:-1]])
    assert min(v.min() for v in m_late.values()) < 0
    with pytest.raises(Exception):
        lanerun.lane_margins(wave, sent, idx, fed, 0.5 * fixtures.UI, vth, latch=latch)       # no decisions
    with pytest.raises(Exception):
        lanerun.lane_margins(wave, sent, idx, fed, 0.5 * fixtures.UI, vth, latch=latch, decided=sent[idx[:-1]])


def test_latch_model_reads_every_corner_of_the_stated_tables_and_refuses_a_missing_one(monkeypatch):
    from pilark.model import stated
    monkeypatch.setattr(stated, "SAMPLER_APERTURE_PS", {"tt": 0.5})
    monkeypatch.setattr(stated, "SAMPLER_LATCH_SHIFT_MV", {"tt": {"1": (3.0, 1.0), "2": (1.0, 1.0), "3": (2.0, 0.5)}})
    monkeypatch.setattr(stated, "SAMPLER_RESIDUAL_OUTER_MV", {"tt": 4.0})
    m = lanerun.LatchModel.at("tt")
    assert m.aperture == pytest.approx(0.5e-12) and m.offset == pytest.approx(4e-3)
    assert m.shift["1"] == pytest.approx((3e-3, 1e-3))
    with pytest.raises(Exception):
        lanerun.LatchModel.at("ss")
    monkeypatch.setattr(stated, "SAMPLER_LATCH_SHIFT_MV", {"tt": {"1": (3.0, 1.0), "2": (1.0, 1.0)}})
    with pytest.raises(Exception):
        lanerun.LatchModel.at("tt")


def test_clock_offset_reads_the_rising_crossings_against_the_intent():
    ui = fixtures.UI
    t = np.arange(0, 100 * ui, 0.25e-12)
    t_nom = 30e-12
    for late in (1.7e-12, -2.3e-12):
        v = 0.35 * (1 + np.sin(2 * np.pi * (t - t_nom - late) / (4 * ui)))
        assert lanerun.clock_offset(t, v, 0.7, t_nom, 10 * ui) == pytest.approx(late, abs=0.05e-12)
    with pytest.raises(Exception):
        lanerun.clock_offset(t, np.zeros_like(t), 0.7, t_nom, 10 * ui)


def test_leading_comparison_reads_the_decisions_before_the_first_compared_symbol():
    from pilark.model import pam4
    sent = pam4.symbols(fixtures.N_SYMBOLS)
    L = fixtures.LEAD
    received = np.asarray(sent[fixtures.N_SETTLE - L:]).copy()
    leading = lanerun.leading_comparison(sent, received, L)
    assert (leading.checked, leading.symbol_errors) == (L, 0)
    received[0] = (received[0] + 1) % 4         # the first leading decision wrong
    leading = lanerun.leading_comparison(sent, received, L)
    assert (leading.checked, leading.symbol_errors) == (L, 1)
    # the compared symbols do not see it
    cmp_ = __import__("pilark.benches.measure", fromlist=["x"]).compare_symbols(
        sent[fixtures.N_SETTLE:], received, max_latency=fixtures.MAX_LATENCY, min_checked=fixtures.MIN_CHECKED)
    assert cmp_.latency == L and cmp_.symbol_errors == 0
    assert lanerun.leading_comparison(sent, received, 0) is None


def test_settle_figure_reads_a_failed_training_as_not_settled():
    from types import SimpleNamespace as NS

    from pilark.benches import lane
    ok = NS(settle_us=23.5, settle_note="", flags={"cal_done": 1, "fail": 0})
    assert lane.settle_figure(ok, 300.0) == (23.5, "")
    failed = NS(settle_us=31.7, settle_note="", flags={"cal_done": 0, "fail": 1})
    s, why = lane.settle_figure(failed, 300.0)
    assert s == 300.0 and "cal_done 0, fail 1" in why
    flagged = NS(settle_us=31.7, settle_note="", flags={"cal_done": 1, "fail": 1})
    assert lane.settle_figure(flagged, 300.0)[0] == 300.0
    undone = NS(settle_us=31.7, settle_note="", flags={"cal_done": 0, "fail": 0})
    assert lane.settle_figure(undone, 300.0)[0] == 300.0
    moving = NS(settle_us=float("nan"), settle_note="tap0 moved at 290 us",
                flags={"cal_done": 1, "fail": 0})
    s, why = lane.settle_figure(moving, 100.0)
    assert s == 100.0 and "tap0 moved" in why
    with pytest.raises(ValueError):
        lane.settle_figure(NS(settle_us=1.0, settle_note="", flags={"cal_done": 1}), 300.0)
    with pytest.raises(ValueError):
        lane.settle_figure(ok, float("nan"))


def test_tau_order_steps_known_answers():
    # the stated table itself: every pair of the loop's order above the last (its own order)
    from pilark.benches import blocks
    from pilark.logic import regmap
    from pilark.model import stated
    _, tau = stated.iir_tables()
    step, falls = blocks.tau_order_steps(tau)
    pairs, taus = regmap.tau_pairs()
    want = min(100.0 * (b - a) / a for a, b in zip(taus, taus[1:]))
    assert step == pytest.approx(want) and step > 0 and falls == 0
    # two pairs of the order given one time constant (as a C-DAC bit that does nothing): 0 %, and a
    # pair moved below the one before it: a negative step; both counted
    t = np.array(tau, dtype=float)
    p0, p1, p2 = pairs[0], pairs[1], pairs[2]
    t[p1 // 8, p1 % 8] = t[p0 // 8, p0 % 8]
    assert blocks.tau_order_steps(t) == (0.0, 1)
    t = np.array(tau, dtype=float)
    t[p2 // 8, p2 % 8] = 0.9 * t[p1 // 8, p1 % 8]
    step, falls = blocks.tau_order_steps(t)
    assert step == pytest.approx(-10.0) and falls == 1
    # the codes the loop does not use move nothing
    t = np.array(tau, dtype=float)
    unused = [k for k in range(64) if k not in pairs][0]
    t[unused // 8, unused % 8] *= 5.0
    assert blocks.tau_order_steps(t) == blocks.tau_order_steps(tau)
    for bad in (np.ones((8, 7)), np.full((8, 8), np.nan), np.zeros((8, 8))):
        with pytest.raises(ValueError):
            blocks.tau_order_steps(bad)
