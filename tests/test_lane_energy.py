"""Tests of the lane bench's energy per block: the metered level netlists and the energy split."""
import numpy as np
import pytest

from pilark import lanerun, measure

SLICE = """* a slice
.subckt rx_slice a b vdd vss
xsum a b s
+ vdd vss summer
xl1 s q vdd vss cml2cmos
CW1 s vss 1f
.ends rx_slice
"""
LANE = """.subckt rx_lane p n vdd vss
xctle p n c vdd vss ctle
xsa c q vdd vss rx_slice
xsb c r vdd vss rx_slice
.ends rx_lane
"""


def test_each_leaf_gets_its_own_meter_and_the_rest_is_unchanged():
    text, meters = lanerun.meter_subckts(SLICE)
    assert meters == {"rx_slice": [("xsum", "summer"), ("xl1", "cml2cmos")]}
    assert "xsum a b s vdd_m_xsum vss summer" in text
    assert "vm_xsum vdd vdd_m_xsum 0" in text and "vm_xl1 vdd vdd_m_xl1 0" in text
    assert "CW1 s vss 1f" in text
    # the subcircuit's own vdd port is untouched
    assert ".subckt rx_slice a b vdd vss" in text


def test_lane_meters_name_each_slice_instance():
    m = {}
    m.update(lanerun.meter_subckts(SLICE)[1])
    m.update(lanerun.meter_subckts(LANE)[1])
    got = lanerun.lane_meters(m, LANE)
    assert got == [("i(v.xlane.vm_xctle)", "ctle"),
                   ("i(v.xlane.xsa.vm_xsum)", "summer"), ("i(v.xlane.xsa.vm_xl1)", "cml2cmos"),
                   ("i(v.xlane.xsb.vm_xsum)", "summer"), ("i(v.xlane.xsb.vm_xl1)", "cml2cmos")]


def test_a_leaf_without_vdd_or_an_open_subckt_fails():
    with pytest.raises(ValueError):
        lanerun.meter_subckts(".subckt s a vss\nxsum a vss summer\n.ends\n")
    with pytest.raises(ValueError):
        lanerun.meter_subckts(".subckt s a vdd vss\nxsum a vdd vdd summer\n.ends\n")
    with pytest.raises(ValueError):
        lanerun.meter_subckts(".subckt s a vdd vss\nxsum a vdd vss summer\n")
    with pytest.raises(ValueError):
        lanerun.lane_meters({"rx_slice": []}, LANE)


def test_the_committed_levels_meter_every_leaf(tmp_path):
    paths, meters = lanerun.metered_levels(tmp_path)
    cells = [c for _, c in meters]
    assert len(paths) == 2
    counts = {c: cells.count(c) for c in set(cells)}
    assert counts == {"rx_term": 1, "bias": 1, "ctle": 1, "clkbuf": 8, "summer": 4,
                      "cml_sampler": 20, "cml2cmos": 20, "iir_mux": 1}


def _wave(ui=62.5e-12, n=8):
    t = np.linspace(0.0, n * ui, 801)
    return t, ui


def test_block_energies_known_answer_and_order():
    t, ui = _wave()
    vdd = 0.7
    i_a, i_b = np.full(t.size, 2e-3), np.full(t.size, 1e-3)     # 2 mA and 1 mA, constant
    cur = {"m1": ("ctle", i_a), "m2": ("summer", i_b), "m3": ("summer", i_b)}
    e = lanerun.block_energies(t, cur, i_a + 2 * i_b, vdd, 0.0, 8 * ui, ui)
    # E per bit = I * VDD * (8 UI) / 16 bits = I * VDD * UI / 2
    assert e["ctle"] == pytest.approx(2e-3 * vdd * ui / 2, rel=1e-9)
    assert e["summer"] == pytest.approx(2 * 1e-3 * vdd * ui / 2, rel=1e-9)
    # swapped currents swap the figures
    cur = {"m1": ("ctle", i_b), "m2": ("summer", i_a), "m3": ("summer", i_a)}
    e = lanerun.block_energies(t, cur, i_b + 2 * i_a, vdd, 0.0, 8 * ui, ui)
    assert e["summer"] == pytest.approx(4 * e["ctle"], rel=1e-9)


def test_block_energies_fail_when_the_meters_miss_current_or_are_absent():
    t, ui = _wave()
    i = np.full(t.size, 1e-3)
    with pytest.raises(measure.MeasurementError):
        lanerun.block_energies(t, {"m1": ("ctle", i)}, 2 * i, 0.7, 0.0, 8 * ui, ui)
    with pytest.raises(measure.MeasurementError):
        lanerun.block_energies(t, {}, i, 0.7, 0.0, 8 * ui, ui)
