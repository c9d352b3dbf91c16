"""Tests of the deser bench's measurement (pilark.deser_bench): edge times, word alignment and
bit comparison, energy per bit, and the reading of a waveform file, on signals with known answers."""

import numpy as np
import pytest

from pilark import pam4
from pilark import deser_bench as db
from pilark.measure import MeasurementError, WaveformError

PS = 1e-12
NS = 1e-9
VDD = 0.7


def _words(sent, newest, latency, order=(0, 1, 2, 3)):
    """Words q0..q3 that a correct deser4 would give at the given latency (q0 earliest)."""
    first = np.asarray(newest) - latency - 3
    w = np.stack([sent[first + k] for k in range(4)], axis=1)
    return w[:, list(order)]


SENT = pam4.prbs7(200).astype(np.int64)
NEWEST = 20 + 4 * np.arange(36)


# --- edges ---------------------------------------------------------------------------------

def test_rising_edges_known_times_and_direction():
    t = np.linspace(0, 3.9 * NS, 3901)
    v = np.where((t % NS) < 0.5 * NS, VDD, 0.0)   # high in the first half of each ns
    r = db.rising_edges(t, v, VDD / 2)
    # rises at 1, 2, 3 ns (the sample step is 1 ps; the crossing is interpolated within it)
    assert np.allclose(r, [1 * NS, 2 * NS, 3 * NS], atol=1.0 * PS)
    f = db.rising_edges(t, -v, -VDD / 2)             # falls at 0.5, 1.5, ... ns: not rises
    assert np.allclose(f, [0.5 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS], atol=1.0 * PS)


def test_rising_edges_interpolates():
    t = np.array([0.0, 10 * PS, 20 * PS])
    v = np.array([0.0, 0.2, 0.6])                    # crosses 0.35 at 10 + 10 * 0.15 / 0.4 ps
    assert db.rising_edges(t, v, 0.35)[0] == pytest.approx(13.75 * PS, rel=1e-9)


def test_rising_edges_none_or_garbled_raises():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasurementError):
        db.rising_edges(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(MeasurementError):
        db.rising_edges(t, np.full(t.size, np.nan), VDD / 2)
    with pytest.raises(MeasurementError):
        db.rising_edges(t[::-1], np.linspace(0, VDD, t.size), VDD / 2)


# --- word alignment and bit comparison -----------------------------------------------------

@pytest.mark.parametrize("latency", [0, 3, 5])
def test_compare_words_finds_the_latency(latency):
    w = _words(SENT, NEWEST, latency)
    cmp_ = db.compare_words(SENT, w, NEWEST, max_latency=8, min_bits=127)
    assert cmp_.latency == latency
    assert cmp_.bit_errors == 0
    assert cmp_.bits_checked == 4 * NEWEST.size
    assert cmp_.first_error is None


def test_compare_words_swapped_bit_order_is_caught():
    # q0 and q3 swapped (and the whole word reversed): no latency matches
    for order in [(3, 1, 2, 0), (3, 2, 1, 0)]:
        w = _words(SENT, NEWEST, 3, order)
        cmp_ = db.compare_words(SENT, w, NEWEST, max_latency=8, min_bits=127)
        assert cmp_.bit_errors >= 20, order


def test_compare_words_counts_a_flipped_and_an_undecided_bit():
    w = _words(SENT, NEWEST, 3).copy()
    w[10, 2] ^= 1
    w[20, 0] = -1
    cmp_ = db.compare_words(SENT, w, NEWEST, max_latency=8, min_bits=127)
    assert cmp_.latency == 3
    assert cmp_.bit_errors == 2
    assert cmp_.first_error == 10 * 4 + 2


def test_compare_words_fixed_latency_reports_a_bit_slip():
    # the deser4 sampled one bit late: at the search it is a latency, at a fixed latency errors
    w = _words(SENT, NEWEST, 2)
    assert db.compare_words(SENT, w, NEWEST, 8, 127).bit_errors == 0
    assert db.compare_words(SENT, w, NEWEST, 8, 127, latency=3).bit_errors >= 20


def test_compare_words_stuck_output_fails():
    w = np.zeros((NEWEST.size, 4), dtype=np.int64)
    assert db.compare_words(SENT, w, NEWEST, 8, 127).bit_errors >= 40


def test_compare_words_bad_input_raises():
    w = _words(SENT, NEWEST, 3)
    with pytest.raises(MeasurementError):         # too few bits
        db.compare_words(SENT, w[:10], NEWEST[:10], 8, 127)
    with pytest.raises(MeasurementError):         # a missing clkout edge
        db.compare_words(SENT, np.delete(w, 5, axis=0), np.delete(NEWEST, 5), 8, 100)
    with pytest.raises(MeasurementError):         # three bits a word
        db.compare_words(SENT, w[:, :3], NEWEST, 8, 100)
    with pytest.raises(MeasurementError):         # a bit that is not 0, 1 or -1
        bad = w.copy()
        bad[0, 0] = 2
        db.compare_words(SENT, bad, NEWEST, 8, 100)
    with pytest.raises(MeasurementError):         # garbled sent bits
        db.compare_words(np.array([0, 1, 2]), w, NEWEST, 8, 100)


def test_word_index_known_phase_and_wrap():
    t_b0, tb = 130 * PS, 250 * PS
    t_w = t_b0 + np.array([0, 4, 8]) * tb + 60 * PS     # phase 0.24
    idx, ph = db.word_index(t_w, t_b0, tb)
    assert list(idx) == [0, 4, 8] and ph == pytest.approx(0.24, abs=1e-9)
    # edges near a bit boundary, jittered across it: floor would flip, the index must not
    jit = np.array([-3, 2, -1, 3, -2]) * PS
    t_w = t_b0 + np.arange(5) * 4 * tb + jit
    idx, ph = db.word_index(t_w, t_b0, tb)
    assert list(np.diff(idx)) == [4, 4, 4, 4]
    # a given phase is kept (the margin runs keep the plain run's alignment)
    idx2, ph2 = db.word_index(t_w + 10 * PS, t_b0, tb, phase=ph)
    assert list(idx2) == list(idx) and ph2 == ph


def test_word_index_not_synchronous_raises():
    t_b0, tb = 0.0, 250 * PS
    t_w = np.array([0, 1000, 2125]) * PS                # the last is half a bit off the others
    with pytest.raises(MeasurementError):
        db.word_index(t_w, t_b0, tb)
    with pytest.raises(MeasurementError):
        db.word_index(np.array([]), t_b0, tb)
    with pytest.raises(MeasurementError):
        db.word_index(t_w[:2], t_b0, tb, phase=1.5)


# --- energy --------------------------------------------------------------------------------

def test_energy_known_current():
    t = np.linspace(0, 10 * NS, 10001)
    i = np.full(t.size, 20e-6)                     # 20 uA drawn at 0.7 V: 14 uW
    edges = np.arange(1, 9) * NS                    # 7 whole periods of 1 ns, 4 bits each
    e_bit, periods = db.energy_per_bit_periods(t, i, VDD, edges)
    assert periods == 7
    assert e_bit == pytest.approx(14e-6 * 1 * NS / 4, rel=1e-9)   # 3.5 fJ per bit
    e2, _ = db.energy_per_bit_periods(t, 2 * i, VDD, edges)
    assert e2 == pytest.approx(2 * e_bit, rel=1e-9)


def test_energy_pulsed_current():
    # 100 uA for 100 ps in each ns: 0.7 V * 100 uA * 100 ps = 7 fJ a period, 1.75 fJ a bit
    t = np.arange(0, 6 * NS + 0.5 * PS, 1 * PS)
    i = np.where((t % NS) < 100 * PS, 100e-6, 0.0)
    e_bit, _ = db.energy_per_bit_periods(t, i, VDD, np.array([0.5, 1.5, 2.5, 3.5]) * NS)
    assert e_bit == pytest.approx(1.75e-15, rel=0.02)


def test_energy_bad_input_raises():
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasurementError):            # current sign reversed
        db.energy_per_bit_periods(t, np.full(t.size, -1e-6), VDD, np.array([1, 2]) * NS)
    with pytest.raises(MeasurementError):            # one edge
        db.energy_per_bit_periods(t, np.full(t.size, 1e-6), VDD, np.array([1]) * NS)
    with pytest.raises(MeasurementError):            # outside the waveform
        db.energy_per_bit_periods(t, np.full(t.size, 1e-6), VDD, np.array([5, 12]) * NS)


# --- the bench's reading of a waveform file ------------------------------------------------

def _write_wave(path, latency, n_words=db.N_WORDS, order=(0, 1, 2, 3), cut=None, garble=False):
    """A wrdata file as the bench's deck writes it: clkout rising 0.5 ns into each word, q0..q3
    a correct word at `latency`, d and the clocks as flat lines, i(vdes) -10 uA."""
    t_stop = db.T_SETTLE + (n_words + 0.75) * NS
    t = np.arange(0.0, t_stop + 0.5 * PS, 2 * PS)
    phase = 0.3 * NS
    clkout = np.where(((t - phase) % NS) < 0.5 * NS, VDD, 0.0)
    # word k is valid over [phase - 0.5 ns + k ns, phase + 0.5 ns + k ns): its clkout edge in the middle
    k = np.floor((t - phase + 0.5 * NS) / NS).astype(int)
    t_edge = phase + k * NS
    newest = np.floor((t_edge - db.T0 - db.T_CML) / db.T_BIT).astype(int)
    sent = pam4.prbs7(db._n_bits(n_words)).astype(np.int64)
    first = np.clip(newest - latency - 3, 0, sent.size - 4)
    q = [VDD * sent[first + j] for j in range(4)]
    q = [q[o] for o in order]
    cols = {"time": t, "v(d)": np.zeros_like(t), "v(ck0n)": np.zeros_like(t),
            "v(ck3n)": np.zeros_like(t), "v(q0)": q[0], "v(q1)": q[1], "v(q2)": q[2],
            "v(q3)": q[3], "v(clkout)": clkout, "i(vdes)": np.full(t.size, -10e-6),
            "v(xd.d1)": np.zeros_like(t), "v(xd.d2)": np.zeros_like(t)}
    names = ["time"] + db.VECTORS
    rows = np.stack([cols[n] for n in names], axis=1)
    if cut is not None:
        rows = rows[: int(cut * len(rows))]
    lines = [" ".join(names)] + [" ".join("%.9e" % x for x in r) for r in rows]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return sent, t_stop


def test_analyse_known_file(tmp_path):
    f = tmp_path / "deser.txt"
    sent, t_stop = _write_wave(f, latency=3)
    cmp_, e_bit, periods, _ = db.analyse(f, sent, VDD, t_stop, db.N_WORDS)
    assert (cmp_.bit_errors, cmp_.latency, cmp_.bits_checked) == (0, 3, 4 * db.N_WORDS)
    assert periods == db.N_WORDS - 1
    assert e_bit == pytest.approx(VDD * 10e-6 * NS / 4, rel=1e-6)      # 1.75 fJ per bit


def test_analyse_swapped_q0_q3_is_caught(tmp_path):
    f = tmp_path / "deser.txt"
    sent, t_stop = _write_wave(f, latency=3, order=(3, 1, 2, 0))
    cmp_, _, _, _ = db.analyse(f, sent, VDD, t_stop, db.N_WORDS)
    assert cmp_.bit_errors > 0


def test_analyse_missing_short_or_garbled_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        db.analyse(tmp_path / "none.txt", SENT, VDD, 30 * NS, db.N_WORDS)
    f = tmp_path / "short.txt"
    sent, t_stop = _write_wave(f, latency=3, cut=0.8)
    with pytest.raises(WaveformError):
        db.analyse(f, sent, VDD, t_stop, db.N_WORDS)
    g = tmp_path / "garbled.txt"
    sent, t_stop = _write_wave(g, latency=3, garble=True)
    with pytest.raises(WaveformError):
        db.analyse(g, sent, VDD, t_stop, db.N_WORDS)


# --- the divider's start states ------------------------------------------------------------

def test_johnson_cycle_known_and_wrong_sequences():
    assert db.is_johnson_cycle([(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)])
    assert db.is_johnson_cycle([(1, 1), (0, 1), (0, 0)])
    assert not db.is_johnson_cycle([(0, 0), (0, 1)])          # counting the wrong way
    assert not db.is_johnson_cycle([(1, 0), (1, 0), (1, 1)])  # stuck for a period
    assert not db.is_johnson_cycle([(0, 0)])                  # too short to tell


def test_divider_sequence_reads_levels_and_raises_between():
    t = np.arange(0, 1001) * PS
    d1 = np.where(t < 500 * PS, 0.0, VDD)
    d2 = np.full(t.size, VDD)
    assert db.divider_sequence(t, d1, d2, VDD, [250 * PS, 750 * PS]) == [(0, 1), (1, 1)]
    with pytest.raises(MeasurementError):
        db.divider_sequence(t, np.full(t.size, VDD / 2), d2, VDD, [250 * PS])
