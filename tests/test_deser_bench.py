"""Tests of the deser bench's measurement (pilark.benches.deser): edge times, the latches' decisions,
word alignment, bit comparison and the misaligned-word count, energy per bit, the outputs' timing
against the word clock, the lane's wiring of the frames, and the reading of a waveform file, on
signals with known answers."""

import numpy as np
import pytest

from pilark.model import pam4
from pilark.benches import deser as db
from pilark.benches.measure import MeasurementError, WaveformError

PS = 1e-12
NS = 1e-9
VDD = 0.7


def _words(sent, newest, latency, order=(0, 1, 2, 3)):
    """Words q0..q3 that a correct deser4 would give at the given latency (q0 earliest)."""
    first = np.asarray(newest) - latency - 3
    w = np.stack([sent[first + k] for k in range(4)], axis=1)
    return w[:, list(order)]


SENT = pam4.prbs7(200).astype(np.int64)
SENT2 = pam4.prbs7(200, seed=0x35).astype(np.int64)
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
    both = db.transitions(t, v, VDD / 2)
    assert np.allclose(both, [0.5 * NS, 1 * NS, 1.5 * NS, 2 * NS, 2.5 * NS, 3 * NS, 3.5 * NS], atol=1.0 * PS)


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
    assert db.transitions(t, np.zeros_like(t), VDD / 2).size == 0   # no change is no change


# --- what the latches are sent ---------------------------------------------------------------

def test_data_and_edge_decisions_known_answers():
    lev = np.array([0, 3, 1, 2, 2, 0, 3, 3, 1, 0, 2, 3])
    # slice b (1) decides symbols 1, 5, 9: levels 3, 0, 0 -> u2 = 1, 0, 0
    assert list(db.data_decisions(lev, 1, 3)) == [1, 0, 0]
    # slice a (0): symbols 0, 4, 8: 0, 2, 1 -> 0, 1, 0
    assert list(db.data_decisions(lev, 0, 3)) == [0, 1, 0]
    # slice c's edge (2): transitions 1->2 (3 -> 1: +1 +(-1/3) > 0), 5->6 (0 -> 3: a tie, the later
    # symbol +1 decides 1), 9->10 (0 -> 2: -1 + 1/3 < 0)
    assert list(db.edge_decisions(lev, 2, 3)) == [1, 1, 0]
    # the tie the other way: 3 -> 0 decides 0
    assert list(db.edge_decisions(np.array([3, 0]), 1, 1)) == [0]
    with pytest.raises(MeasurementError):           # slice a's first edge needs symbol -1
        db.edge_decisions(lev, 0, 2)
    with pytest.raises(MeasurementError):           # too few symbols
        db.data_decisions(lev, 3, 4)


def test_channels_are_two_slices_on_both_frames():
    b, c = db.CHANNELS
    assert (b.s_i, b.w, b.latch_clkbuf, b.deser_clkbuf, b.frame, b.phase) == (1, "2", 2, 5, "fra", 9)
    assert (c.s_i, c.w, c.latch_clkbuf, c.deser_clkbuf, c.frame, c.phase) == (2, "x", 3, 6, "frb", 10)


def test_frames_and_phases_of_the_twenty():
    # capture phases 6..13 in the order of the symbols: edge a, data a, edge b, data b, ...
    phases = {(s, w): db.capture_phase(s, w) for s in range(4) for w in ("1", "2", "3", "e", "x")}
    assert [phases[(s, "x")] for s in range(4)] == [6, 8, 10, 12]
    assert [phases[(s, "2")] for s in range(4)] == [7, 9, 11, 13]
    assert phases[(0, "e")] == 7 and phases[(3, "1")] == 13
    assert [db.deser_frame(s) for s in range(4)] == ["fra", "fra", "frb", "frb"]
    # each group retimes its frame 6 to 9 phases after the frame's edge (fra at 4, frb at 8: the
    # divider on clkbuf 0's outn)
    assert db.WORDCLK_CLKBUF == 0
    for (s, w), p in phases.items():
        edge = 4 if db.deser_frame(s) == "fra" else 8
        assert 6 <= (p + 4) - edge <= 9, (s, w)
    with pytest.raises(ValueError):
        db.deser_frame(4)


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
    # the deser4 sampled one decision late: at the search it is a latency, at a fixed latency errors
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
    with pytest.raises(MeasurementError):         # a missing clock edge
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
    # edges near a boundary, jittered across it: floor would flip, the index must not
    jit = np.array([-3, 2, -1, 3, -2]) * PS
    t_w = t_b0 + np.arange(5) * 4 * tb + jit
    idx, ph = db.word_index(t_w, t_b0, tb)
    assert list(np.diff(idx)) == [4, 4, 4, 4]
    # a given phase is kept (the margin runs keep the plain run's alignment)
    idx2, ph2 = db.word_index(t_w + 10 * PS, t_b0, tb, phase=ph)
    assert list(idx2) == list(idx) and ph2 == ph


def test_word_index_not_synchronous_raises():
    t_b0, tb = 0.0, 250 * PS
    t_w = np.array([0, 1000, 2125]) * PS                # the last is half a decision off the others
    with pytest.raises(MeasurementError):
        db.word_index(t_w, t_b0, tb)
    with pytest.raises(MeasurementError):
        db.word_index(np.array([]), t_b0, tb)
    with pytest.raises(MeasurementError):
        db.word_index(t_w[:2], t_b0, tb, phase=1.5)


# --- the misaligned-word count ---------------------------------------------------------------

def test_count_misaligned_aligned_words():
    wb, wc = _words(SENT, NEWEST, 5), _words(SENT2, NEWEST, 5)
    a = db.count_misaligned([SENT, SENT2], [wb, wc], NEWEST, 8, 32)
    assert (a.latency, a.words_checked, a.words_misaligned, a.first_misaligned) == (5, 36, 0, None)


@pytest.mark.parametrize("slip", [1, 3, 4])
def test_count_misaligned_a_deser4_in_another_group_counts_every_word(slip):
    # slice c's deser4 takes its words `slip` decisions later than slice b's: each deser4 alone is
    # right at its own latency (no bit error), together (nearly) no word has the layout: a word
    # of the slipped deser4 matches by chance one time in 16
    wb, wc = _words(SENT, NEWEST, 3), _words(SENT2, NEWEST, 3 + slip)
    assert db.compare_words(SENT, wb, NEWEST, 8, 127).bit_errors == 0
    assert db.compare_words(SENT2, wc, NEWEST, 8, 127).bit_errors == 0
    for sents, words in (([SENT, SENT2], [wb, wc]), ([SENT2, SENT], [wc, wb])):   # both orders
        a = db.count_misaligned(sents, words, NEWEST, 8, 20)
        assert a.words_checked >= 20
        assert a.words_misaligned >= 0.8 * a.words_checked
        assert a.first_misaligned is not None and a.first_misaligned <= 2


def test_count_misaligned_a_few_bad_words_at_the_shared_latency():
    wb, wc = _words(SENT, NEWEST, 5).copy(), _words(SENT2, NEWEST, 5).copy()
    wc[7, 1] ^= 1          # one wrong bit in word 7
    wb[12, 3] = -1         # one undecided bit in word 12
    wb[30, 0] ^= 1
    wc[30, 0] ^= 1         # two wrong bits of one word count once
    a = db.count_misaligned([SENT, SENT2], [wb, wc], NEWEST, 8, 32)
    assert (a.latency, a.words_misaligned, a.first_misaligned) == (5, 3, 7)
    # at a fixed latency one off, every word is misaligned
    a1 = db.count_misaligned([SENT, SENT2], [wb, wc], NEWEST, 8, 32, latency=4)
    assert a1.words_misaligned == a1.words_checked


def test_count_misaligned_bad_input_raises():
    wb, wc = _words(SENT, NEWEST, 5), _words(SENT2, NEWEST, 5)
    with pytest.raises(MeasurementError):         # one deser4 alone proves no alignment
        db.count_misaligned([SENT], [wb], NEWEST, 8, 10)
    with pytest.raises(MeasurementError):         # words not taken on the same edges
        db.count_misaligned([SENT, SENT2], [wb, wc[:-1]], NEWEST, 8, 10)
    with pytest.raises(MeasurementError):         # sent and words lists of different lengths
        db.count_misaligned([SENT, SENT2], [wb], NEWEST, 8, 10)
    with pytest.raises(MeasurementError):         # a missing word-clock edge
        db.count_misaligned([SENT, SENT2], [np.delete(wb, 3, axis=0), np.delete(wc, 3, axis=0)],
                            np.delete(NEWEST, 3), 8, 10)
    with pytest.raises(MeasurementError):         # fewer words than asked for
        db.count_misaligned([SENT, SENT2], [wb[:5], wc[:5]], NEWEST[:5], 8, 32)
    with pytest.raises(MeasurementError):         # a garbled bit
        bad = wc.copy()
        bad[2, 2] = 7
        db.count_misaligned([SENT, SENT2], [wb, bad], NEWEST, 8, 10)
    with pytest.raises(MeasurementError):         # no word within the decisions sent
        db.count_misaligned([SENT[:10], SENT2[:10]], [wb, wc], NEWEST + 400, 8, 1)


# --- energy and timing -----------------------------------------------------------------------

def test_energy_known_current():
    t = np.linspace(0, 10 * NS, 10001)
    i = np.full(t.size, 20e-6)                     # 20 uA drawn at 0.7 V: 14 uW
    edges = np.arange(1, 9) * NS                    # 7 whole periods of 1 ns, 4 bits each
    e_bit, periods = db.energy_per_bit_periods(t, i, VDD, edges)
    assert periods == 7
    assert e_bit == pytest.approx(14e-6 * 1 * NS / 4, rel=1e-9)   # 3.5 fJ per bit
    e2, _ = db.energy_per_bit_periods(t, 2 * i, VDD, edges)
    assert e2 == pytest.approx(2 * e_bit, rel=1e-9)
    e_word, _ = db.energy_per_bit_periods(t, i, VDD, edges, bits_per_period=1)
    assert e_word == pytest.approx(14e-15, rel=1e-9)              # 14 fJ a 1 GHz period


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
    with pytest.raises(MeasurementError):            # no bits a period
        db.energy_per_bit_periods(t, np.full(t.size, 1e-6), VDD, np.array([1, 2]) * NS, 0)


def test_change_after_edges_known_delays():
    edges = np.arange(1, 6) * NS
    changes = np.array([0.5, 1.3, 2.7, 2.71, 4.05, 5.95]) * NS     # the first is before any edge
    d = db.change_after_edges(changes, edges, NS)
    assert np.allclose(d, np.array([0.3, 0.7, 0.71, 0.05, 0.95]) * NS)
    with pytest.raises(MeasurementError):            # an edge missing
        db.change_after_edges(changes, np.delete(edges, 2), NS)
    with pytest.raises(MeasurementError):            # nothing changed
        db.change_after_edges(np.array([0.2]) * NS, edges, NS)


def test_lane_window_from_the_phases_both_ways():
    # b is on capture phase 9, c on 10; the twenty span phases 6..13, so a deser4's earliest change
    # moves 3 (b) or 4 (c) phases earlier and its latest 4 (b) or 3 (c) phases later
    ph = db.T_PHASE
    lo, hi = db.lane_window({"b": np.array([300, 310]) * PS, "c": np.array([340, 400]) * PS})
    assert lo == pytest.approx(300 * PS - 3 * ph)      # 206.25 ps, from b (c gives 215)
    assert hi == pytest.approx(400 * PS + 3 * ph)      # 493.75 ps, from c (b gives 435)
    lo, hi = db.lane_window({"b": np.array([340, 400]) * PS, "c": np.array([300, 310]) * PS})
    assert lo == pytest.approx(300 * PS - 4 * ph)      # 175 ps, from c
    assert hi == pytest.approx(400 * PS + 4 * ph)      # 525 ps, from b
    with pytest.raises(MeasurementError):
        db.lane_window({"b": np.array([]), "c": np.array([1.0]) * PS})


# --- the bench's reading of a waveform file ------------------------------------------------

def _square(t, t_rise, period, t_edge=20 * PS):
    """A clock of 0/VDD with linear edges of t_edge, crossing VDD/2 rising at t_rise + k period and
    falling half a period later."""
    x = (t - t_rise + period / 4) % period - period / 4
    return VDD * np.clip(np.minimum(0.5 + x / t_edge, 0.5 + (period / 2 - x) / t_edge), 0.0, 1.0)


def _write_wave(path, latency=5, slip_c=0, n_words=db.N_WORDS, cut=None, garble=False, offset=0,
                skew=3 * PS, drop_500=None, d3_stuck=False):
    """A wrdata file as the bench's deck writes it: clk1g rising at 0.3 ns + k ns; both deser4's
    q0..q3 a correct word at `latency` (slice c's `slip_c` decisions later), changing 0.4 ns after
    each edge; the supplies drawing 10, 12 and 3 uA; the divider counting from 00 with D3 from 0,
    toggling on D2's rises; clk500 rising `skew` after every other clk1g rise (0.3 ns + 2 k ns;
    its rise k = `drop_500` left out); the divider's ck rising at each of its moves, and D3's
    input changing 60 ps after one ck rise of four and 90 ps after another."""
    t_stop = db.T_SETTLE + (n_words + 0.75) * NS
    t = np.arange(0.0, t_stop + 0.5 * PS, 2 * PS)
    t_clk = 0.3 * NS
    clk1g = _square(t, t_clk, NS)
    # the word held around edge k is valid from 0.6 ns before it to 0.4 ns after it
    k = np.floor((t - t_clk + 0.6 * NS) / NS).astype(int)
    t_edge = t_clk + k * NS
    x = (t_edge - db.cml_first_edge(db.CHANNELS[0])) / db.T_BIT
    newest = np.round(x - (x[0] % 1.0)).astype(int)           # word_index's rounding at its phase
    n_dec = db._n_decisions(n_words)
    sent = db.sent_decisions(n_dec, offset)
    cols = {"time": t, "v(clk1g)": clk1g, "i(vdb)": np.full(t.size, -10e-6),
            "i(vdc)": np.full(t.size, -12e-6), "i(vdw)": np.full(t.size, -3e-6)}
    for tag, lat in (("b", latency), ("c", latency + slip_c)):
        first = np.clip(newest - lat - 3, 0, n_dec - 4)
        for j in range(4):
            cols["v(%sq%d)" % (tag, j)] = VDD * sent[tag][first + j]
    # the divider from 00: D1' = not D2, D2' = D1 a quarter-rate period apart
    seq = [(0, 0), (1, 0), (1, 1), (0, 1)]
    ph = np.floor((t - db.divider_samples(1)[0] - db.T_BIT / 2) / db.T_BIT).astype(int) + 1
    cols["v(xw.d1)"] = VDD * np.array([seq[p % 4][0] for p in ph])
    cols["v(xw.d2)"] = VDD * np.array([seq[p % 4][1] for p in ph])
    d3 = ((ph + 2) // 4) % 2                         # D3 toggles as D2 rises (10 -> 11)
    cols["v(xw.d3)"] = VDD * (np.zeros_like(d3) if d3_stuck else d3)
    t_move = db.divider_samples(1)[0] + db.T_BIT / 2
    cols["v(xw.ck)"] = np.where(((t - t_move) % db.T_BIT) < db.T_BIT / 2, VDD, 0.0)
    kk = np.floor((t - t_move) / db.T_BIT).astype(int)            # the ck rise before t
    dt = t - (t_move + kk * db.T_BIT)
    # D3's input toggles 60 ps after ck rises 4 m and 90 ps after ck rises 4 m + 2
    n_tog = 2 * (kk // 4) + ((kk % 4 > 0) | (dt >= 60 * PS)) + ((kk % 4 > 2) | ((kk % 4 == 2) & (dt >= 90 * PS)))
    cols["v(xw.d3n)"] = VDD * (n_tog % 2)
    t500 = t_clk + skew
    k500 = np.floor((t - t500) / (2 * NS)).astype(int)
    clk500 = _square(t, t500, 2 * NS)
    if drop_500 is not None:
        clk500[(k500 == drop_500) & (t >= t500)] = 0.0
    cols["v(clk500)"] = clk500
    for n in ("v(db)", "v(dc)", "v(fra)", "v(frb)"):
        cols[n] = np.zeros_like(t)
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
    sent, t_stop = _write_wave(f, latency=5)
    cmps, align, e_des, e_div, periods, q_delay, phase, wave = db.analyse(f, sent, VDD, t_stop, db.N_WORDS)
    for tag in ("b", "c"):
        assert (cmps[tag].bit_errors, cmps[tag].latency, cmps[tag].bits_checked) == (0, 5, 4 * db.N_WORDS)
        assert np.all(np.abs(q_delay[tag] - 0.4 * NS) < 3 * PS)
    assert (align.latency, align.words_checked, align.words_misaligned) == (5, db.N_WORDS, 0)
    assert periods == db.N_WORDS - 1
    assert e_des["b"] == pytest.approx(VDD * 10e-6 * NS / 4, rel=1e-6)      # 1.75 fJ per decision
    assert e_des["c"] == pytest.approx(VDD * 12e-6 * NS / 4, rel=1e-6)      # 2.1 fJ
    assert e_div == pytest.approx(VDD * 3e-6 * NS, rel=1e-6)                # 2.1 fJ per word
    seq = db.divider_sequence(wave["time"], wave["v(xw.d1)"], wave["v(xw.d2)"], VDD, db.divider_samples(6))
    assert seq[0] == (0, 0) and db.is_johnson_cycle(seq)


def test_analyse_a_deser4_one_decision_late_is_misaligned(tmp_path):
    f = tmp_path / "deser.txt"
    sent, t_stop = _write_wave(f, latency=5, slip_c=1)
    cmps, align, *_ = db.analyse(f, sent, VDD, t_stop, db.N_WORDS)
    assert cmps["b"].bit_errors == 0 and cmps["c"].bit_errors == 0      # each alone looks right
    assert cmps["c"].latency == 6
    assert align.words_checked == db.N_WORDS
    assert align.words_misaligned >= db.N_WORDS - 2     # a word matches by chance one time in 16


def test_analyse_missing_short_or_garbled_file_raises(tmp_path):
    sent = db.sent_decisions(db._n_decisions(db.N_WORDS), 0)
    with pytest.raises(WaveformError):
        db.analyse(tmp_path / "none.txt", sent, VDD, 30 * NS, db.N_WORDS)
    f = tmp_path / "short.txt"
    sent, t_stop = _write_wave(f, cut=0.8)
    with pytest.raises(WaveformError):
        db.analyse(f, sent, VDD, t_stop, db.N_WORDS)
    g = tmp_path / "garbled.txt"
    sent, t_stop = _write_wave(g, garble=True)
    with pytest.raises(WaveformError):
        db.analyse(g, sent, VDD, t_stop, db.N_WORDS)
    h = tmp_path / "few.txt"                         # fewer word-clock edges than asked for
    sent, t_stop = _write_wave(h, n_words=4)
    with pytest.raises(MeasurementError):
        db.analyse(h, sent, VDD, t_stop, db.N_WORDS)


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


def test_divider_samples_sit_between_its_clock_edges():
    # the divider's clock (clkbuf 0's outn) rises at phase 4: T0 + 4 T_PHASE (mod T_BIT); each
    # sample lies half a period before a rising edge, the first one within the first period
    s = db.divider_samples(4)
    rise = (db.T0 + 4 * db.T_PHASE) % db.T_BIT
    assert 0 < s[0] < db.T_BIT
    assert np.allclose(((rise - s) % db.T_BIT), db.T_BIT / 2)
    assert np.allclose(np.diff(s), db.T_BIT)


def _result(states, words=9, bits=72, edges_500=5):
    runs = tuple(db.RunResult(st, {}, db.WordAlignment(3, words, 0, None), {}, 1e-15, 8, {}, None, 50e-12,
                              [], 0.1, 1.0)
                 for st in states)
    return db.DeserResult("tt", 0, bits * len(states), 0, words * len(states), (3,) * len(states),
                          0.005, 0.013, 32, (0, 1), (0, 1), (0, 0, 0), (2000, 2000), 0,
                          edges_500 * len(states), 50.0, runs, 1.0)


def test_check_counts_wants_every_start_state_and_enough_words():
    db.check_counts(_result(db.START_STATES))                      # 36 words, 288 bits
    with pytest.raises(MeasurementError):                           # a start state left out
        db.check_counts(_result(db.START_STATES[:3]))
    with pytest.raises(MeasurementError):                           # one state run twice
        db.check_counts(_result(db.START_STATES[:3] + db.START_STATES[:1]))
    with pytest.raises(MeasurementError):                           # 28 words
        db.check_counts(_result(db.START_STATES, words=7))
    with pytest.raises(MeasurementError):                           # 120 bits
        db.check_counts(_result(db.START_STATES, bits=30))
    with pytest.raises(MeasurementError):                           # 12 clk500 rises
        db.check_counts(_result(db.START_STATES, edges_500=3))
    with pytest.raises(MeasurementError):                           # D3 started at 0 only
        db.check_counts(_result([(0, 0), (1, 1), (0, 0), (1, 1)]))


def test_deser_run_refuses_a_state_off_the_cycle(tmp_path):
    with pytest.raises(ValueError):
        db.deser_run(None, tmp_path, states=[(2, 0)])
    with pytest.raises(ValueError):
        db.deser_run(None, tmp_path, states=[])


# --- the 500 MHz output: D3's start states and sequence, clk500 against clk1g --------------------

def test_d3_starts_at_both_levels_with_clk1g_low_and_high():
    start = {st: db.d3_start(st) for st in db.START_STATES}
    assert start == {(0, 0): 0, (1, 0): 1, (1, 1): 0, (0, 1): 1}
    # each D3 level once with D2 (clk1g) low and once high
    assert {(d3, st[1]) for st, d3 in start.items()} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_d3_follows_toggles_on_the_rise_of_d2_only():
    seq = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (1, 1)]
    assert db.d3_follows(seq, [0, 0, 1, 1, 1, 1, 0])
    assert db.d3_follows(seq, [1, 1, 0, 0, 0, 0, 1])
    assert not db.d3_follows(seq, [0, 0, 0, 0, 0, 0, 0])          # stuck
    assert not db.d3_follows(seq, [0, 1, 1, 1, 1, 0, 0])          # toggling as D1 rises
    assert not db.d3_follows(seq, [0, 0, 1, 0, 1, 0, 1])          # toggling at every edge
    assert not db.d3_follows(seq, [0, 0, 1])                      # a level per state wanted
    assert not db.d3_follows(seq[:1], [0])                        # too short to tell
    assert not db.d3_follows(seq[:3], [0, 0, -1])                 # undecided


_R1G = 0.3 * NS + np.arange(12) * NS                             # clk1g rises, 1 ns apart


def test_pair_clocks_known_skew_and_sign():
    for skew in (3 * PS, -4 * PS):
        r500 = _R1G[::2] + skew
        p = db.pair_clocks(_R1G, r500, NS, 1.0 * NS)
        # clk1g rises after 1 ns: 1.3 .. 11.3 ns; clk500's at 2.3, 4.3, ..., 10.3 ns (+ skew)
        assert p.edges_1g == 11
        assert p.skews.size == 5
        assert np.allclose(p.skews, skew, rtol=0, atol=1e-15)
        assert np.allclose(p.periods, 2 * NS, rtol=0, atol=1e-15)
        assert p.bad_edges == 0
    # on the other parity of clk1g's rises (an odd D3 start): the same
    p = db.pair_clocks(_R1G, _R1G[1::2] + 2 * PS, NS, 1.0 * NS)
    assert (p.skews.size, p.bad_edges) == (6, 0) and np.allclose(p.skews, 2 * PS, rtol=0, atol=1e-15)


def test_pair_clocks_counts_missing_and_extra_rises():
    r500 = _R1G[::2] + 1 * PS
    assert db.pair_clocks(_R1G, np.delete(r500, 3), NS, 1.0 * NS).bad_edges == 1        # one missing
    extra = np.sort(np.append(r500, _R1G[5] + 1 * PS))
    p = db.pair_clocks(_R1G, extra, NS, 1.0 * NS)
    assert p.bad_edges == 1                                                              # one extra
    assert db.pair_clocks(_R1G, _R1G + 1 * PS, NS, 1.0 * NS).bad_edges == 5              # 1 GHz: 5 of 11
    assert db.pair_clocks(_R1G, _R1G[::4] + 1 * PS, NS, 0.0).bad_edges == 3              # 250 MHz
    glitch = np.sort(np.append(r500, r500[2] + 30 * PS))                                 # two rises at one edge
    assert db.pair_clocks(_R1G, glitch, NS, 1.0 * NS).bad_edges == 1
    # a rise far off its clk1g edge is still paired (and shows in the skew), not dropped
    off = r500.copy()
    off[2] += 300 * PS
    p = db.pair_clocks(_R1G, off, NS, 1.0 * NS)
    assert p.bad_edges == 0 and p.skews.max() == pytest.approx(301 * PS, abs=1e-15)


def test_pair_clocks_garbled_or_missing_input_raises():
    r500 = _R1G[::2] + 1 * PS
    for bad_1g, bad_500 in [(None, r500), (_R1G, None), (np.array([]), r500), (_R1G, np.array([])),
                            (_R1G[::-1], r500), (_R1G, np.append(r500, np.nan)),
                            (np.delete(_R1G, 6), r500),             # a clk1g rise missing
                            (_R1G, np.array([0.2 * NS]))]:          # no clk500 rise beside clk1g's
        with pytest.raises(MeasurementError):
            db.pair_clocks(bad_1g, bad_500, NS, 1.0 * NS)
    with pytest.raises(MeasurementError):
        db.pair_clocks(_R1G, r500, 0.0, 1.0 * NS)
    with pytest.raises(MeasurementError):                           # fewer clk500 rises than asked
        db.pair_clocks(_R1G, r500, NS, 1.0 * NS, min_edges=6)


def test_skew_range_picks_the_worst_either_way():
    a, b = np.array([2.0, -5.0]) * PS, np.array([1.0, 7.0]) * PS
    for parts in ([a, b], [b, a], [a[::-1], b[::-1]]):
        lo, hi, mag = db.skew_range(parts)
        assert (lo, hi, mag) == pytest.approx((-5 * PS, 7 * PS, 7 * PS), abs=1e-18)
    lo, hi, mag = db.skew_range([np.array([-9.0, 3.0]) * PS])
    assert mag == pytest.approx(9 * PS, abs=1e-18)                  # the magnitude of a negative worst
    for bad in (None, [], [np.array([])], [np.array([1.0, np.nan])]):
        with pytest.raises(MeasurementError):
            db.skew_range(bad)


def test_analyse_divider_known_file(tmp_path):
    f = tmp_path / "deser.txt"
    _, t_stop = _write_wave(f, skew=-2 * PS)
    wave = db.measure.read_wrdata(f, db.VECTORS, t_stop=t_stop)
    seq, clocks, settle = db.analyse_divider(wave, (0, 0), VDD)
    assert seq[:5] == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]
    assert np.allclose(clocks.skews, -2 * PS, rtol=0, atol=0.05 * PS)
    assert clocks.bad_edges == 0 and clocks.skews.size >= 4
    assert np.allclose(clocks.periods, 2 * NS, rtol=0, atol=0.1 * PS)
    assert settle == pytest.approx(90 * PS, abs=1 * PS)             # the later of 60 and 90 ps
    with pytest.raises(db.SimulationError):                          # started from another state
        db.analyse_divider(wave, (1, 0), VDD)


def test_analyse_divider_a_missing_clk500_rise_or_a_stuck_d3(tmp_path):
    f = tmp_path / "drop.txt"
    _, t_stop = _write_wave(f, drop_500=2)                            # the rise at 4.3 ns missing
    wave = db.measure.read_wrdata(f, db.VECTORS, t_stop=t_stop)
    assert db.analyse_divider(wave, (0, 0), VDD)[1].bad_edges == 1
    del wave["v(clk500)"]                                             # no clk500 vector
    with pytest.raises(MeasurementError):
        db.analyse_divider(wave, (0, 0), VDD)
    g = tmp_path / "stuck.txt"
    _, t_stop = _write_wave(g, d3_stuck=True)
    wave = db.measure.read_wrdata(g, db.VECTORS, t_stop=t_stop)
    with pytest.raises(db.SimulationError):
        db.analyse_divider(wave, (0, 0), VDD)
