"""Tests of the channel model and its SPICE ladder (pilark.channel).

The ngspice tests need ngspice on PATH and fail without it.
"""

import math
import re

import numpy as np
import pytest

from pilark import channel

UI = 62.5e-12
T_EDGE = 15e-12


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("channel") / "channel.sp"
    fit = channel.write_spice(str(path))
    return path, fit


# --- continuous model ---------------------------------------------------------------

def test_loss_at_nyquist_in_window():
    loss = channel.insertion_loss_db(8e9)
    assert 10.0 <= loss <= 10.5
    assert abs(loss - 10.2) < 0.01


def test_length_constant_matches_target():
    assert abs(channel.length_for_loss(10.2) - channel.LENGTH) < 0.5e-3


def test_per_metre_values_at_reference():
    r, l, g, c = channel.rlgc([1e9])
    assert r[0].real == pytest.approx(3.5 + 2.0e-3 * math.sqrt(1e9), rel=1e-9)   # 66.75 ohm/m
    assert r[0].imag == pytest.approx(2.0e-3 * math.sqrt(1e9), rel=1e-9)
    assert c[0] == pytest.approx(130e-12, rel=1e-9)
    assert math.sqrt(l[0] / c[0]) == pytest.approx(50.0, rel=1e-9)
    assert math.sqrt(l[0] * c[0]) == pytest.approx(6.5e-9, rel=1e-9)
    assert g[0] / (2 * math.pi * 1e9 * c[0]) == pytest.approx(0.016, rel=1e-9)
    tand = channel.loss_tangent(np.geomspace(1e8, 32e9, 20))
    assert np.all(np.abs(tand / 0.016 - 1) < 0.04)          # flat loss tangent


def test_loss_matches_low_loss_formula():
    # alpha = R/(2 Z0) + G Z0/2 with R = 3.5 + 2e-3 sqrt(8e9), G = 2 pi 8e9 130p 0.016.
    r = 3.5 + 2.0e-3 * math.sqrt(8e9)
    g = 2 * math.pi * 8e9 * 130e-12 * 0.016
    expected_db = 20 / math.log(10) * channel.LENGTH * (r / 100 + g * 25)
    assert channel.insertion_loss_db(8e9) == pytest.approx(expected_db, rel=0.02)
    assert channel.insertion_loss_db(8e9, 2 * channel.LENGTH) == pytest.approx(
        2 * channel.insertion_loss_db(8e9), rel=0.01)


def test_delay_and_match():
    f = np.linspace(1e9, 4e9, 301)
    ntwk = channel.channel_network(f)
    phase = np.unwrap(np.angle(ntwk.s[:, 1, 0]))
    delay = -np.polyfit(2 * np.pi * f, phase, 1)[0]
    assert delay == pytest.approx(channel.LENGTH * 6.5e-9, rel=0.02)
    assert np.max(np.abs(ntwk.s[:, 0, 0])) < 10 ** (-25 / 20)   # a 50 ohm line


def test_transfer_with_and_without_pads():
    h_no = channel.end_to_end_transfer([8e9], with_pads=False)
    assert -20 * np.log10(abs(2 * h_no[0])) == pytest.approx(channel.insertion_loss_db(8e9), abs=1e-6)
    loss_pads = -20 * np.log10(abs(2 * channel.end_to_end_transfer([8e9])[0]))
    assert 10.3 < loss_pads < 10.8
    dc = channel.end_to_end_transfer([0.0])[0]
    assert dc == pytest.approx(50 / (100 + 3.5 * channel.LENGTH), rel=1e-12)


def test_pulse_area_is_dc_gain_times_ui():
    for pads in (False, True):
        t, h = channel.pulse_response(t_edge=T_EDGE, with_pads=pads)
        area = np.sum(h) * (t[1] - t[0])
        assert area == pytest.approx(UI * 50 / (100 + 3.5 * channel.LENGTH), rel=2e-3)


def test_short_line_pulse_shape_and_convention():
    # 1 mm of line: delay 6.5 ps, nearly no loss. EMF 1 V into matched ports -> 0.5 V.
    t, h = channel.pulse_response(t_edge=T_EDGE, with_pads=False, length=1e-3, t_span=4e-9)
    d = 6.5e-12

    def at(x):
        return float(np.interp(x, t, h))

    assert h.max() == pytest.approx(0.5, rel=0.01)
    assert at(d + T_EDGE / 2) == pytest.approx(0.25, abs=0.01)          # rising edge midpoint
    assert at(d + UI + T_EDGE / 2) == pytest.approx(0.25, abs=0.01)     # falling edge midpoint
    assert at(d + 40e-12) == pytest.approx(0.5, abs=0.01)
    assert abs(at(d + UI + T_EDGE + 10e-12)) < 0.01
    assert abs(at(d - 5e-12)) < 0.01
    # Source and load resistances enter as a divider.
    _, h_src = channel.pulse_response(t_edge=T_EDGE, with_pads=False, length=1e-3,
                                      t_span=4e-9, r_source=25.0)
    _, h_open = channel.pulse_response(t_edge=T_EDGE, with_pads=False, length=1e-3,
                                       t_span=4e-9, r_load=1e5)
    assert h_src.max() == pytest.approx(50 / 75, rel=0.02)
    assert h_open.max() == pytest.approx(1.0, rel=0.02)


def test_pads_delay_short_line_by_their_rc():
    # Both pads on a short line act as 300 fF behind 25 ohm: about 7.5 ps later at the midpoint.
    kw = dict(t_edge=T_EDGE, length=1e-3, t_span=4e-9, dt=0.1e-12)
    t, h0 = channel.pulse_response(with_pads=False, **kw)
    _, h1 = channel.pulse_response(with_pads=True, **kw)
    rise = t < 40e-12
    t0 = np.interp(0.25, h0[rise], t[rise])
    t1 = np.interp(0.25, h1[rise], t[rise])
    assert (t1 - t0) == pytest.approx(25 * 300e-15, abs=1.5e-12)


@pytest.mark.parametrize("call", [
    lambda: channel.channel_network([8e9], length=-0.1),
    lambda: channel.insertion_loss_db(8e9, length=0.0),
    lambda: channel.insertion_loss_db(-8e9),
    lambda: channel.insertion_loss_db(float("nan")),
    lambda: channel.channel_network([0.0, 1e9]),
    lambda: channel.pulse_response(length=-1.0),
    lambda: channel.pulse_response(t_edge=70e-12),
    lambda: channel.pulse_response(dt=0.0),
    lambda: channel.pulse_response(r_source=-50.0),
    lambda: channel.pulse_response(pads_f=-1e-15),
    lambda: channel.fit_ladder(section_delay=0.0),
])
def test_garbled_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


def test_write_spice_rejects_negative_length(tmp_path):
    with pytest.raises(ValueError):
        channel.write_spice(str(tmp_path / "bad.sp"), length=-0.2644)
    assert not (tmp_path / "bad.sp").exists()


# --- SPICE ladder ---------------------------------------------------------------------

def test_netlist_form(netlist):
    path, fit = netlist
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by pilark.channel; do not edit")
    assert "python -m pilark.channel --spice channel.sp" in lines[1]
    assert "{" not in text and "/" not in "".join(ln for ln in lines if not ln.startswith("*"))
    assert not re.search(r"^\s*[OTUYBEFGHKM]", text, re.MULTILINE | re.IGNORECASE)
    assert ".subckt channel_se in out" in lines
    assert ".subckt channel inp inn outp outn" in lines
    # Section delay well under a tenth of the UI.
    assert channel.LENGTH * 6.5e-9 / fit.n_sections <= 1.5e-12 + 1e-18
    # Series R elements (Rn, not the skin or dielectric branches) add up to the DC resistance.
    series = [float(ln.split()[3]) for ln in lines if re.match(r"R\d+ ", ln)]
    assert len(series) == fit.n_sections
    assert sum(series) == pytest.approx(3.5 * channel.LENGTH, rel=1e-5)


def test_closed_form_ladder_close_to_model(netlist):
    _, fit = netlist
    f = np.array([1e9, 4e9, 8e9, 16e9])
    ratio_db = 20 * np.log10(np.abs(fit.s21(f) / channel.channel_network(f).s[:, 1, 0]))
    assert np.all(np.abs(ratio_db) < 0.3)


def test_ngspice_ac_at_nyquist_within_0p3_db(netlist, tmp_path):
    path, _ = netlist
    f, s21 = channel.ladder_ac_s21(str(path), f_start=4e9, f_stop=8e9, points=3, sweep="lin",
                                   folder=str(tmp_path))
    assert f[-1] == pytest.approx(8e9, rel=1e-6)
    ladder_db = -20 * np.log10(abs(s21[-1]))
    assert ladder_db == pytest.approx(channel.insertion_loss_db(8e9), abs=0.3)


def test_ngspice_pulse_response_matches_fft_of_model(netlist, tmp_path):
    """Transient of the ladder (50 ohm source and load, no pads) against the FFT of the model.

    Tolerances: peak within 3 %, peak time within 5 ps, largest pointwise difference
    (0 to 2.6 ns after the pulse starts) under 3 % of the peak. ngspice uses trapezoidal
    integration with a 0.5 ps largest step.
    """
    path, _ = netlist
    start = 50e-12
    pwl = (f"0 0 {start * 1e12:g}p 0 {(start + T_EDGE) * 1e12:g}p 1 "
           f"{(start + UI) * 1e12:g}p 1 {(start + UI + T_EDGE) * 1e12:g}p 0")
    deck = "\n".join([
        "pilark channel pulse response",
        f'.include "{path}"',
        f"Vsrc src 0 PWL({pwl})",
        "Rsrc src in 50",
        "Xch in out channel_se",
        "Rload out 0 50",
        ".tran 0.5p 2.7n",
        ".control",
        "run",
        "wrdata pulse_out.txt v(out)",
        ".endc",
        ".end",
        "",
    ])
    channel.run_ngspice(deck, str(tmp_path), "pulse")
    data = channel.read_wrdata(str(tmp_path / "pulse_out.txt"), 2)
    assert data[-1, 0] == pytest.approx(2.7e-9, rel=1e-6)          # the run finished
    t_sp, v_sp = data[:, 0] - start, data[:, 1]
    t, h = channel.pulse_response(t_edge=T_EDGE, with_pads=False)
    window = t <= 2.6e-9
    v = np.interp(t[window], t_sp, v_sp)
    peak = h.max()
    assert v.max() == pytest.approx(peak, rel=0.03)
    assert abs(t[window][np.argmax(v)] - t[np.argmax(h)]) < 5e-12
    assert np.max(np.abs(v - h[window])) < 0.03 * peak
