"""Tests of the lane bench's own helpers: code ties, the rx_lane instance, the clock phases."""
import re

import numpy as np
import pytest

from pilark import bench, blocks, lanerun


def test_codes_tie_each_bit_lsb_first():
    c = bench.Codes(rd=5, cd=2, iir_m=33, iir_r=6, iir_c=1)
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
    c = bench.Codes(rd=8)
    with pytest.raises(ValueError):
        c.ports()
    c = bench.Codes()
    c.th[("a", "e")] = 64
    with pytest.raises(ValueError):
        c.ports()


def test_lane_instance_connects_every_port_once():
    ports = bench.lane_ports()
    assert ports[:3] == ["padp", "padn", "iref"] and ports[-2:] == ["vdd", "vss"]
    line = bench.lane_instance(bench.Codes(), bench.default_nets())
    items = " ".join(l.lstrip("+ ") for l in line.splitlines()).split()
    assert items[0] == "xlane" and items[-1] == "rx_lane"
    assert len(items) - 2 == len(ports)


def test_lane_instance_refuses_an_unconnected_port():
    nets = bench.default_nets()
    del nets["padp"]
    with pytest.raises(RuntimeError):
        bench.lane_instance(bench.Codes(), nets)


def test_phases_are_half_a_ui_apart():
    text = lanerun.phase_lines(10e-12)
    tds = [float(m) for m in re.findall(r"pulse\(0 \{vdd\} (\S+) ", text)]
    assert len(tds) == 8
    # crossing = td + edge/2; phase k crosses at 10 ps + k * 31.25 ps (mod 250 ps)
    cross = (np.array(tds) + bench.T_EDGE / 2) % (4 * bench.UI)
    want = (10e-12 + np.arange(8) * bench.UI / 2) % (4 * bench.UI)
    assert np.allclose(cross, want, atol=1e-15)
    assert text.count(" 50\n") == 8          # each through 50 ohm


def test_code_for_picks_the_nearest_code():
    codes = [0, 8, 16]
    vals = [0.0, 0.008, 0.016]
    assert blocks.code_for(0.0051, codes, vals) == 5
    assert blocks.code_for(-1.0, codes, vals) == 0
    assert blocks.code_for(1.0, codes, vals) == 16


def test_decision_times_follow_the_slices():
    idx, t = lanerun.decision_times(30e-12, 4, 11)
    assert list(idx % 4) == [0, 1, 2, 3, 0, 1, 2, 3]
    assert t[1] - t[0] == pytest.approx(bench.UI)
    assert t[0] == pytest.approx(4 * bench.UI + 30e-12)
