"""pilark_votes (the sequencer's tap votes) alone: Icarus through rtl/tb/tb_votes.sv.

Rows of the stimulus bench: line k of the stimulus is sampled at rising edge k + 1; row r shows
the votes after r rising edges, line k's votes in row k + 2. The rules (the module's header):
data-instant (mode 0): over the level-3 symbols, e against D-1 (FIR, per slice), D-2 (IIR
amplitude) and D-3 (IIR time constant); edge-based (mode 1): the FIR the same, the IIR amplitude
E against D-3 and the time constant E against D-4 over the symmetric transitions; two-level
(mode 2, its outer window; mode 6, its inner window): e against D-1, D-2 and D-4 over the level-3
symbols (outer) or the level-2 symbols (inner). A vote is agreements minus disagreements;
polarity + is u2 (a level >= 2)."""
import random

import pytest

from pilark.benches.reset import RTL, BenchError, icarus

SRC = [RTL / "pilark_tables_pkg.sv", RTL / "pilark_pkg.sv", RTL / "pilark_votes.sv"]
TB = RTL / "tb" / "tb_votes.sv"
SYMMETRIC = {(3, 0), (0, 3), (2, 1), (1, 2)}
H = 4                                    # symbols of history the module keeps


# ---- stimulus and bench ------------------------------------------------------------------------
def therm_bits(lv):
    return int(lv >= 1) | int(lv >= 2) << 1 | int(lv >= 3) << 2


def word_of(bits):
    assert len(bits) == 32
    return sum(int(b) << m for m, b in enumerate(bits))


def line(levels, err, edges, mode, valid=1, bubble_at=()):
    """One cycle: 32 levels, their error and edge bits; a symbol in bubble_at gets the bubble
    thermometer 010 (u2 alone) and its bubble bit."""
    assert len(levels) == 32 and len(err) == 32 and len(edges) == 32
    th = [0b010 if m in bubble_at else therm_bits(lv) for m, lv in enumerate(levels)]
    bub = [int(m in bubble_at) for m in range(32)]
    return dict(mode=int(mode), valid=int(valid), therm=th, bub=bub, err=list(err),
                edge=list(edges))


def idle(mode=0):
    return line([0] * 32, [0] * 32, [0] * 32, mode, valid=0)


def run(tmp_path, lines, name="votes"):
    stim = tmp_path / f"{name}.hex"
    rows = []
    for ln in lines:
        th = sum(b << (3 * m) for m, b in enumerate(ln["therm"]))
        rows.append(f"{ln['mode']:x} {ln['valid']:x} {word_of(ln['edge']):08x} "
                    f"{word_of(ln['err']):08x} {word_of(ln['bub']):08x} {th:024x}\n")
    stim.write_text("".join(rows))
    out = icarus(tmp_path, TB, "tb_votes", SRC, [f"stim={stim}", f"n={len(lines)}"], name=name)
    return parse(out, len(lines) + 1)


def parse(out, n_rows):
    """{row: (fir0..fir3, m, tau, valid)}; raises BenchError on a bench error, a garbled or
    missing row or no end."""
    lines = [ln.split() for ln in out.splitlines()]
    if any(ln and ln[0].startswith("error") for ln in lines):
        raise BenchError("bench error: " + out)
    if ["end"] not in lines:
        raise BenchError("the bench did not reach its end")
    rows = {}
    for ln in lines:
        if ln and ln[0] == "o":
            if len(ln) != 9 or any(ch in "xXzZ" for ch in "".join(ln[1:])):
                raise BenchError(f"garbled row {ln}")
            rows[int(ln[1])] = tuple(int(x) for x in ln[2:9])
    if sorted(rows) != list(range(n_rows)):
        raise BenchError("rows missing or out of order")
    return rows


def votes(rows, k):
    """(fir[4], m, tau) of line k (row k + 2)."""
    r = rows[k + 2]
    return list(r[:4]), r[4], r[5]


# ---- reference arithmetic (the module header's rules, written again) -------------------------
def ref_run(lines):
    """[(fir[4], m, tau)] of every line, 0 for an invalid one. History: the last H symbols of
    the last valid line (thermometer 000 and bubble after reset)."""
    hist_th, hist_bub = [0] * H, [1] * H
    out = []
    for ln in lines:
        if not ln["valid"]:
            out.append(([0] * 4, 0, 0))
            continue
        th = hist_th + ln["therm"]
        bub = hist_bub + ln["bub"]
        pol = [(t >> 1) & 1 for t in th]
        fir, m_v, tau_v = [0] * 4, 0, 0
        for m in range(32):
            e = m + H
            sgn = lambda k: pol[e - k]
            top = (th[e] >> 2) & 1 and not bub[e]
            u = lambda x, i: (x >> i) & 1
            sym = (not bub[e] and not bub[e - 1] and u(th[e], 0) != u(th[e - 1], 2)
                   and u(th[e], 1) != u(th[e - 1], 1) and u(th[e], 2) != u(th[e - 1], 0))
            lvl2 = (th[e] >> 1) & 1 and not (th[e] >> 2) & 1 and not bub[e]
            voter = lvl2 if ln["mode"] == 6 else top
            if voter:
                fir[m % 4] += 1 if ln["err"][m] == sgn(1) else -1
            if ln["mode"] == 0 and top:
                m_v += 1 if ln["err"][m] == sgn(2) else -1
                tau_v += 1 if ln["err"][m] == sgn(3) else -1
            if ln["mode"] in (2, 6) and voter:
                m_v += 1 if ln["err"][m] == sgn(2) else -1
                tau_v += 1 if ln["err"][m] == sgn(4) else -1
            if ln["mode"] == 1 and sym:
                m_v += 1 if ln["edge"][m] == sgn(3) else -1
                tau_v += 1 if ln["edge"][m] == sgn(4) else -1
        out.append((fir, m_v, tau_v))
        hist_th, hist_bub = ln["therm"][-H:], ln["bub"][-H:]
    return out


# ---- words of known votes ----------------------------------------------------------------------
def block(p2, p3, p4, rise):
    """Five levels [D-4, D-3, D-2, D-1, D0] whose only symmetric pair is (D-1, D0): (1, 2) when
    rise, else (2, 1); D-k of polarity p_k (1: a level >= 2). D-4 is level 0 or 3, so that no
    block after another (ending at 1 or 2) makes a symmetric pair either."""
    d1, d0 = (1, 2) if rise else (2, 1)
    for a4 in ((3,) if p4 else (0,)):
        for a3 in ((2, 3) if p3 else (0, 1)):
            for a2 in ((2, 3) if p2 else (0, 1)):
                b = [a4, a3, a2, d1, d0]
                if not any(x + y == 3 for x, y in list(zip(b, b[1:]))[:-1]):
                    return b
    raise AssertionError("no block for %r" % ((p2, p3, p4, rise),))


def edge_word(p2, p3, p4, agree_k, agree=True):
    """A word of six blocks (30 symbols, then D0's level held twice): six symmetric transitions,
    alternately rising and falling, D-2, D-3, D-4 of polarities p2, p3, p4, and each edge bit E
    equal to the polarity of D-agree_k (agree) or its inverse. Every error bit is the inverse of
    the edge bit (a rule that took e for E votes the other way). Returns (levels, err, edge,
    the transitions' positions)."""
    levels, pos = [], []
    for j in range(6):
        levels += block(p2, p3, p4, rise=(j % 2 == 0))
        pos.append(len(levels) - 1)
    levels += [levels[-1]] * 2
    pol = {2: p2, 3: p3, 4: p4}[agree_k]
    edge = [0] * 32
    for m in pos:
        edge[m] = int(pol) if agree else 1 - int(pol)
    err = [1 - b for b in edge]
    return levels, err, edge, pos


def top_word(slice_, p1, agree):
    """Level-3 symbols only in slice `slice_` (m = slice_ + 4 j, j = 1..7), D-1 of polarity p1
    (level 2 or 0 before each), the error bit equal to that polarity (agree) or not, every edge
    bit its inverse; level 1 elsewhere. D-2 of each level-3 symbol is level 1 (polarity -).
    Returns (levels, err, edge, count)."""
    levels = [1] * 32
    err = [0] * 32
    n = 0
    for j in range(1, 8):
        m = slice_ + 4 * j
        levels[m] = 3
        levels[m - 1] = 2 if p1 else 0
        err[m] = int(p1) if agree else 1 - int(p1)
        n += 1
    edge = [1 - b for b in err]
    return levels, err, edge, n


# ---- tests -------------------------------------------------------------------------------------
@pytest.mark.parametrize("p1", [0, 1])
def test_fir_vote_the_same_under_both_rules(tmp_path, p1):
    """Seven level-3 symbols in one slice, D-1 of a known polarity, e agreeing (+7) or not (-7)
    in that slice, 0 in the others; the edge bits the inverse of e, so the edge-based rule's
    FIR vote, which takes e, is the same +7 / -7 (a FIR vote taken from E would flip)."""
    lines, want = [], []
    for mode in (0, 1):
        for s in (0, 2):
            for agree in (True, False):
                lv, err, edge, n = top_word(s, p1, agree)
                lines += [idle(mode), line(lv, err, edge, mode)]
                fir = [0] * 4
                fir[s] = n if agree else -n
                want.append((len(lines) - 1, fir))
    rows = run(tmp_path, lines + [idle()] * 3)
    for k, fir in want:
        assert votes(rows, k)[0] == fir, f"line {k}"
    ref = ref_run(lines)
    for k, fir in want:
        assert ref[k][0] == fir


@pytest.mark.parametrize("pols", [(0, 1, 0), (1, 0, 1)])
def test_edge_rule_amplitude_on_d3_and_tau_on_d4(tmp_path, pols):
    """Mode 1, six symmetric transitions a word, D-2, D-3 and D-4 of polarities pols with D-3's
    unlike D-2's and D-4's. E agreeing with D-3: amplitude +6 (and tau -6, D-4 being unlike D-3);
    E against D-3: -6 (+6). E agreeing with D-4: tau +6, amplitude -6; against: -6, +6. A rule on
    D-2 for the amplitude or on D-3 for the time constant gives the opposite signs; one that
    took the error bit (the inverse of E here) too."""
    p2, p3, p4 = pols
    lines, want = [], []
    for k, agree in ((3, True), (3, False), (4, True), (4, False)):
        lv, err, edge, pos = edge_word(p2, p3, p4, k, agree)
        assert len(pos) == 6
        lines += [idle(1), line(lv, err, edge, 1)]
        sgn = 1 if agree else -1
        # D-3 and D-4 are of unlike polarity: agreeing with one is disagreeing with the other
        m_want, tau_want = (6 * sgn, -6 * sgn) if k == 3 else (-6 * sgn, 6 * sgn)
        want.append((len(lines) - 1, m_want, tau_want))
    rows = run(tmp_path, lines + [idle()] * 3)
    ref = ref_run(lines)
    for k, m_want, tau_want in want:
        _fir, m, tau = votes(rows, k)
        assert (m, tau) == (m_want, tau_want), f"line {k}: m {m}, tau {tau}"
        assert ref[k][1:] == (m_want, tau_want)


def test_data_rule_iir_votes_on_d2_and_d3(tmp_path):
    """Mode 0 (the reset default, unchanged): seven level-3 symbols, D-1 level 0, D-2 and D-3
    level 1 (polarity -): e = 0 gives amplitude and tau +7, e = 1 gives -7, the edge bits the
    inverse of e. The same words in mode 1 vote on their seven (0, 3) transitions with E instead
    (the reference's figures)."""
    lines, want = [], []
    for e in (0, 1):
        lv, _err, _edge, n = top_word(1, 0, True)
        err = [e if lv[m] == 3 else 1 - e for m in range(32)]
        edge = [1 - b for b in err]
        lines += [idle(0), line(lv, err, edge, 0)]
        want.append((len(lines) - 1, 0, 7 if e == 0 else -7))
        lines += [idle(1), line(lv, err, edge, 1)]
        want.append((len(lines) - 1, 1, None))
    rows = run(tmp_path, lines + [idle()] * 3)
    ref = ref_run(lines)
    for k, mode, v in want:
        _fir, m, tau = votes(rows, k)
        if mode == 0:
            assert (m, tau) == (v, v), f"line {k}"
        else:
            # levels 1 1 .. 0 3 1 ..: (0, 3) is symmetric; D-3 and D-4 of those are level 1
            assert (m, tau) == ref[k][1:]
        assert ref[k][1:] == (m, tau)


def test_history_of_four_symbols_across_words(tmp_path):
    """Symmetric transitions at m = 0 .. 3 of a word take D-1 .. D-4 from the previous valid
    word's last four symbols; an invalid word between keeps the history; after reset the
    history is no transition with polarity - (thermometer 000)."""
    # previous word ending ... 2 2 2 1 (polarities +, +, +, -) and a word starting 2 1 2 1
    prev = [1] * 28 + [2, 2, 2, 1]
    cur = [2, 1, 2, 1] + [1] * 28
    # transitions: (1, 2) at m = 0, (2, 1) at 1, (1, 2) at 2, (2, 1) at 3; E = 1 on all four
    e_all = [1] * 4 + [0] * 28
    z = [0] * 32
    lines = [line(cur, z, e_all, 1),                     # first word after reset
             line(prev, z, z, 1), line(cur, z, e_all, 1),
             line(prev, z, z, 1), idle(1), line(cur, z, e_all, 1),
             idle(1), idle(1), idle(1)]
    rows = run(tmp_path, lines)
    ref = ref_run(lines)
    # D-3 / D-4 of m = 0 .. 3: 2/2, 2/2, 1/2, 2/1 (E = 1: +1 where the level is >= 2)
    ext = [2, 2, 2, 1] + cur
    pol = [int(x >= 2) for x in ext]
    m_hand = sum(1 if 1 == pol[m + H - 3] else -1 for m in range(4))
    tau_hand = sum(1 if 1 == pol[m + H - 4] else -1 for m in range(4))
    assert (m_hand, tau_hand) == (2, 2)
    for k in (2, 5):
        assert votes(rows, k)[1:] == (m_hand, tau_hand), f"line {k}"
    # after reset: m = 0 is no transition (bubble history); m = 1..3 see polarity - before m = 0
    pol0 = [0] * 4 + [int(x >= 2) for x in cur]
    m0 = sum(1 if 1 == pol0[m + H - 3] else -1 for m in range(1, 4))
    tau0 = sum(1 if 1 == pol0[m + H - 4] else -1 for m in range(1, 4))
    assert votes(rows, 0)[1:] == (m0, tau0) == (-1, -3)
    for k in range(len(lines) - 2):
        assert votes(rows, k) == (list(ref[k][0]), ref[k][1], ref[k][2]), f"line {k}"


def random_lines(rnd, n, mode, mode_of, err_p, sym_p):
    """n lines of random words: each level random, then (sym_p > 0) every third symbol from 1 on
    made the other half of a symmetric pair with chance sym_p, error bits 1 with chance err_p,
    edge bits with 0.4, a few bubbles; an idle line in `mode` now and then; a word's rule
    mode_of(i)."""
    lines = []
    for i in range(n):
        if rnd.random() < 0.05:
            lines.append(idle(mode))
            continue
        lv = [rnd.randrange(4) for _ in range(32)]
        if sym_p > 0:
            for m in range(1, 32, 3):
                if rnd.random() < sym_p:
                    lv[m] = 3 - lv[m - 1]
        err = [int(rnd.random() < err_p) for _ in range(32)]
        edge = [int(rnd.random() < 0.4) for _ in range(32)]
        bub = tuple(m for m in range(32) if rnd.random() < 0.02)
        lines.append(line(lv, err, edge, mode_of(i), bubble_at=bub))
    return lines + [idle()] * 3


def check_against_the_rules(tmp_path, lines, name):
    """Every registered vote of the bench over `lines` is the reference's, and both signs of
    both IIR votes occur."""
    rows = run(tmp_path, lines, name=name)
    ref = ref_run(lines)
    seen = set()
    for k, (fir, m, tau) in enumerate(ref[:-2]):       # the last two lines' votes: no row
        assert votes(rows, k) == (list(fir), m, tau), f"cycle {k}"
        seen.add((m > 0, tau > 0))
    assert len(seen) == 4                       # both signs of both IIR votes occurred


@pytest.mark.parametrize("mode", [0, 1])
def test_random_words_every_cycle_against_the_rules(tmp_path, mode):
    """300 cycles of random words (more symmetric pairs than PRBS gives, biased edge and error
    bits, a few bubbles, an invalid word now and then) in one mode, then the same words with the
    mode flipped every 7 cycles: every registered vote is the reference's."""
    lines = random_lines(random.Random(5 + mode), 300, mode,
                         lambda i: mode if i < 150 else (mode ^ ((i // 7) & 1)), 0.6, 0.6)
    check_against_the_rules(tmp_path, lines, f"rand{mode}")


def level2_word(slice_, p1, p2, p4, agree_k, agree):
    """Level-2 symbols only in slice `slice_` (m = slice_ + 8 j, j = 1..3), each after
    [D-4, D-3, D-2, D-1] of polarities (p4, -, p2, p1) (levels 3 or 0 and 2 or 1 that never make
    level 2 themselves where they stand: D-1 level 3 or 0, D-2 level 3 or 0, D-3 level 1, D-4
    level 3 or 0), the error bit equal to the polarity of D-agree_k (agree) or its inverse; every
    other symbol level 1 or as placed. Returns (levels, err, edge, count)."""
    levels = [1] * 32
    err = [0] * 32
    n = 0
    pol = {1: p1, 2: p2, 4: p4}
    for j in range(1, 4):
        m = slice_ + 8 * j
        levels[m] = 2
        levels[m - 1] = 3 if p1 else 0
        levels[m - 2] = 3 if p2 else 0
        levels[m - 3] = 1
        levels[m - 4] = 3 if p4 else 0
        n += 1
    for j in range(1, 4):
        m = slice_ + 8 * j
        if levels[m] == 2:
            err[m] = int(pol[agree_k]) if agree else 1 - int(pol[agree_k])
    edge = [1 - b for b in err]
    return levels, err, edge, n


@pytest.mark.parametrize("pols", [(1, 0, 1), (0, 1, 0)])
def test_two_level_inner_window_votes_on_level_2(tmp_path, pols):
    """Two-level rules, inner window (mode 6): the level-2 symbols of one slice vote, e against
    D-1 (FIR), D-2 (amplitude) and D-4 (time constant; D-3 is level 1, polarity -, unlike D-4
    in the first case). e agreeing with D-1: FIR +n, against: -n; the amplitude and tau votes
    follow D-2's and D-4's polarities against e. The same word in the outer window (mode 2) or
    under the data-instant rules (mode 0) has no level-3 symbol of that slice vote with those
    error bits: its votes are the reference's (the level-3 D-1 and D-2 symbols with e = 0)."""
    p1, p2, p4 = pols
    lines, want = [], []
    for k in (1, 2, 4):
        for agree in (True, False):
            lv, err, edge, n = level2_word(1, p1, p2, p4, k, agree)
            assert n == 3
            lines += [idle(6), line(lv, err, edge, 6)]
            pol = {1: p1, 2: p2, 4: p4}
            e_bit = int(pol[k]) if agree else 1 - int(pol[k])
            s = lambda kk: n if e_bit == pol[kk] else -n
            fir = [0] * 4
            fir[1] = s(1)
            want.append((len(lines) - 1, fir, s(2), s(4)))
            for md in (2, 0):
                lines += [idle(md), line(lv, err, edge, md)]
                want.append((len(lines) - 1, None, None, None))
    rows = run(tmp_path, lines + [idle()] * 3, name="inner")
    ref = ref_run(lines)
    for k, fir, m_w, tau_w in want:
        got = votes(rows, k)
        assert got == (list(ref[k][0]), ref[k][1], ref[k][2]), f"line {k}"
        if fir is not None:
            assert got == (fir, m_w, tau_w), f"line {k}: {got}"
    # both signs of the FIR vote and of the tau vote occurred in the inner window
    inner = [votes(rows, k) for k, fir, _m, _t in want if fir is not None]
    assert {v[0][1] > 0 for v in inner} == {True, False}
    assert {v[2] > 0 for v in inner} == {True, False}


def test_two_level_outer_window_tau_on_d4(tmp_path):
    """Two-level rules, outer window (mode 2): seven level-3 symbols, D-1 level 0, D-2 and D-3
    level 1 (polarity -), D-4 set to level 3 (polarity +) before every one: e = 0 gives FIR,
    amplitude +7 and tau -7 (the data-instant rule, on D-3, gives +7 for all three on the
    same word), e = 1 the opposite."""
    lines, want = [], []
    for e in (0, 1):
        lv, _err, _edge, n = top_word(1, 0, True)
        for m in range(32):
            if lv[m] == 3 and m >= 4:
                lv[m - 4] = 3 if lv[m - 4] != 3 else 3
        lv2 = list(lv)
        for m in range(4, 32):
            if lv[m] == 3:
                lv2[m - 4] = 3
                lv2[m - 3] = 1
                lv2[m - 2] = 1
                lv2[m - 1] = 0
        lv2 = [3 if x == 3 else x for x in lv2]
        err = [e if lv2[m] == 3 else 1 - e for m in range(32)]
        edge = [1 - b for b in err]
        for md in (2, 0):
            lines += [idle(md), line(lv2, err, edge, md)]
            want.append((len(lines) - 1, md))
    rows = run(tmp_path, lines + [idle()] * 3, name="outer")
    ref = ref_run(lines)
    for k, md in want:
        got = votes(rows, k)
        assert got == (list(ref[k][0]), ref[k][1], ref[k][2]), f"line {k}"
    # the sign of tau differs between the two rules on the same word, and flips with e
    taus = {(md, k): votes(rows, k)[2] for k, md in want}
    t2 = [votes(rows, k)[2] for k, md in want if md == 2]
    t0 = [votes(rows, k)[2] for k, md in want if md == 0]
    assert t2[0] < 0 < t2[1] and t0[0] > 0 > t0[1], taus


@pytest.mark.parametrize("mode", [2, 6])
def test_two_level_random_words_against_the_rules(tmp_path, mode):
    """300 cycles of random words under the two-level rules, the window (mode 2 outer, 6 inner)
    flipped every 5 cycles after the first 150: every registered vote is the reference's."""
    lines = random_lines(random.Random(11 + mode), 300, mode,
                         lambda i: mode if i < 150 else (mode ^ (4 if (i // 5) & 1 else 0)),
                         0.55, 0)
    check_against_the_rules(tmp_path, lines, f"rand2_{mode}")


def test_garbled_stimulus_fails(tmp_path):
    stim = tmp_path / "bad.hex"
    stim.write_text("0 1 00000000 00000000\n")
    out = icarus(tmp_path, TB, "tb_votes", SRC, [f"stim={stim}", "n=1"], name="bad")
    with pytest.raises(BenchError):
        parse(out, 2)
    with pytest.raises(BenchError):
        parse("o 0 1 2 3 4 5 6 1\nend\n", 2)          # a row missing
    with pytest.raises(BenchError):
        parse("o 0 1 2 3 4 5 x 1\no 1 0 0 0 0 0 0 1\nend\n", 2)
