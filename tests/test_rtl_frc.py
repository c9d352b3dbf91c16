"""The forced codes of pilark_logic (rtl/tb/tb_cdr_logic.sv, Icarus, its input words 0): a write to a frc register (TRIM[q],
TH[q], TAP[s], IIR_M, IIR_RC) loads the register that drives the code while the group's OVR bit is
set (the code ports and the read-back at the next clk_i edge), clamped and converted once at the
write (-64 to -63; a word to sign and magnitude); a write while the bit is 0 is ignored; setting
the bit freezes the codes in effect; CTRL.restart and the sequencer's start state keep a forced
code (the trims among them) while its bit is set; clearing the bit gives the adapted codes back.

Row r of the bench is the r-th rising edge of clk_i after the reset's release; line r's register
port is sampled at edge r + 1, so a write on line k is in the ports at row k + 1 and a read on
line k shows in row k + 1. The decision inputs are 0: every sampler reads 0, and the offset trim
runs every trim down to -63 (its search from 0 in steps of 32 .. 1)."""
import pytest

from pilark.logic import regmap
from pilark.benches.reset import RTL, BenchError, bench_rows, icarus, rtl_paths

TB = RTL / "tb" / "tb_cdr_logic.sv"   # the register port's bench, every input word 0
ROW_FIELDS = 13      # r t_r cal fine coarse lock rdata tap th_sign th_mag iir_m iir_r iir_c
LEAD = 4          # lines before the first write (the logic leaves reset after the second edge)
ALL_OVR = dict(trim=1, th=1, tap=1, iir_m=1, iir_rc=1)
RANK_START = regmap.register("IIR_RC").reset          # 39


def ln(we=0, addr=0, wdata=0):
    return (we, addr, wdata)


def wr(name, idx=None, **fields):
    return ln(1, regmap.address(name, idx) if idx is not None else regmap.address(name),
              regmap.encode(name, **fields))


def rd(name, idx=None):
    return ln(0, regmap.address(name, idx) if idx is not None else regmap.address(name), 0)


def s7(v):
    """A signed value -64..63 as the 7-bit field."""
    return v & 0x7F


def run(tmp_path, lines, name="frc"):
    stim = tmp_path / f"{name}.hex"
    stim.write_text("".join(f"{we:x} {addr:x} {wd:x} 0 0 0 0\n" for we, addr, wd in lines))
    out = icarus(tmp_path, TB, "tb_cdr_logic", rtl_paths(), [f"stim={stim}", f"n={len(lines)}"],
                 name=name)
    return parse(out, len(lines))


def parse(out, n):
    rows = []
    for f in bench_rows(out, n, ROW_FIELDS):
        tap, sign, mag = int(f[7], 16), int(f[8], 16), int(f[9], 16)
        rows.append(dict(
            r=int(f[0]), cal=int(f[2]),
            tap=[(tap >> (6 * s)) & 63 for s in range(4)],
            th=[((mag >> (6 * q)) & 63) * (1 if (sign >> q) & 1 else -1) for q in range(20)],
            m=int(f[10]), rc=(int(f[11]), int(f[12])), rdata=int(f[6], 16)))
    return rows


def rc_of(rank):
    """{r, c} that pilark_tables_pkg::tau_rc gives for a rank (regmap.tau_order's pair)."""
    pair = regmap.tau_order()[0][rank]
    return pair >> 3, pair & 7


# ---- the bench's own checks -------------------------------------------------------------------
def test_parse_refuses_garbled_missing_and_unfinished_output():
    # fields: r t_r cal fine coarse lock rdata tap th_sign th_mag iir_m iir_r iir_c
    good = "o 0 6500 1 0 0 0 3f 0 0 0 9 7 2\nend\n"
    row = parse(good, 1)[0]
    assert row["rc"] == (7, 2) and row["m"] == 9 and row["cal"] == 1 and row["rdata"] == 0x3F
    with pytest.raises(BenchError):
        parse("o 0 6500 1 0 0 0 3f 0 0 0 9 7 x\nend\n", 1)     # an unknown bit
    with pytest.raises(BenchError):
        parse("o 0 6500 1 0 0 0 3f 0 0 0 9 7\nend\n", 1)       # a field missing
    with pytest.raises(BenchError):
        parse("o 0 6500 1 0 0 0 3f 0 0 0 9 7 2\n", 1)           # no end
    with pytest.raises(BenchError):
        parse(good, 2)                                          # a row missing
    with pytest.raises(BenchError):
        parse("error: line 0 not read\n", 1)


def test_parse_reads_signs_and_slices():
    # word of sampler 1 = +40, sampler 2 = -5; tap of slice 3 = 45
    sign = 1 << 1
    mag = (40 << 6) | (5 << 12)
    row = parse(f"o 0 6500 0 0 0 0 0 {45 << 18:x} {sign:x} {mag:x} 0 0 0\nend\n", 1)[0]
    assert row["th"][:3] == [0, 40, -5] and row["tap"] == [0, 0, 0, 45]


def test_rc_of_matches_the_start_rank():
    assert rc_of(RANK_START) == (7, 2)                 # the regmap's text: 39 is {7, 2}
    assert rc_of(0) != rc_of(63)


# ---- the logic --------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def forced(tmp_path_factory):
    """OVR set for every group, then each frc register written (unequal values, both signs, -64),
    read back, a CTRL.restart 60 lines on, read again, then OVR cleared inside the start state."""
    lines = [ln()] * LEAD + [wr("OVR", **ALL_OVR)]
    w0 = len(lines)                                   # the first code write
    lines += [wr("TAP", 2, tap=45), wr("TAP", 0, tap=7), wr("IIR_M", m=33), wr("IIR_RC", index=5),
              wr("TH", 3, word=s7(40)), wr("TH", 7, word=s7(-40)), wr("TH", 19, word=s7(-64)),
              wr("TH", 0, word=63), wr("TRIM", 5, trim=17), wr("TRIM", 12, trim=s7(-64))]
    rb = len(lines)
    reads = [("TAP", 2), ("TAP", 0), ("TAP", 1), ("IIR_M", None), ("IIR_RC", None), ("TH", 3),
             ("TH", 7), ("TH", 19), ("TH", 0), ("TH", 1), ("TRIM", 5), ("TRIM", 12), ("TRIM", 0)]
    lines += [rd(nm, i) for nm, i in reads]
    rs = len(lines)
    lines += [wr("CTRL", restart=1, bg_adapt=1)] + [ln()] * 60
    rb2 = len(lines)
    lines += [rd(nm, i) for nm, i in reads] + [rd("STATUS")]
    clr = len(lines)
    lines += [wr("CTRL", restart=1, bg_adapt=1), ln(), ln(), wr("OVR")] + [ln()] * 40
    rows = run(tmp_path_factory.mktemp("frc"), lines)
    return dict(rows=rows, w0=w0, rb=rb, rs=rs, rb2=rb2, clr=clr, reads=reads)


WANT = {("TAP", 2): 45, ("TAP", 0): 7, ("TAP", 1): 0, ("IIR_M", None): 33, ("IIR_RC", None): 5,
        ("TH", 3): 40, ("TH", 7): s7(-40), ("TH", 19): s7(-63), ("TH", 0): 63, ("TH", 1): 0,
        ("TRIM", 5): 17, ("TRIM", 12): s7(-63), ("TRIM", 0): 0}


def test_forced_codes_reach_the_ports_at_the_next_edge(forced):
    rows, w0 = forced["rows"], forced["w0"]
    # TAP[2] written on line w0: tap_o's slice 2 is 45 from row w0 + 1, not before
    assert rows[w0]["tap"][2] == 0 and rows[w0 + 1]["tap"][2] == 45
    assert rows[w0 + 1]["tap"][0] == 0 and rows[w0 + 2]["tap"][0] == 7
    assert rows[w0 + 2]["m"] == 0 and rows[w0 + 3]["m"] == 33
    assert rows[w0 + 3]["rc"] == rc_of(RANK_START) and rows[w0 + 4]["rc"] == rc_of(5)
    assert rows[w0 + 4]["th"][3] == 0 and rows[w0 + 5]["th"][3] == 40
    assert rows[w0 + 5]["th"][7] == 0 and rows[w0 + 6]["th"][7] == -40
    assert rows[w0 + 6]["th"][19] == 0 and rows[w0 + 7]["th"][19] == -63   # -64 clamped to -63
    assert rows[w0 + 7]["th"][0] == 0 and rows[w0 + 8]["th"][0] == 63
    end = rows[forced["rb"]]
    assert end["tap"] == [7, 0, 45, 0] and end["m"] == 33 and end["rc"] == rc_of(5)
    assert [end["th"][q] for q in (0, 1, 3, 7, 19)] == [63, 0, 40, -40, -63]


def test_forced_codes_read_back(forced):
    rows, rb = forced["rows"], forced["rb"]
    for k, key in enumerate(forced["reads"]):
        assert rows[rb + k + 1]["rdata"] == WANT[key], key


def test_a_restart_keeps_every_forced_code(forced):
    rows, rs, rb2 = forced["rows"], forced["rs"], forced["rb2"]
    # 60 cycles after the restart: the start state (16 cycles) cleared the loops, the trim phase
    # was skipped (OVR.trim), and every forced code is where it was written
    for k, key in enumerate(forced["reads"]):
        assert rows[rb2 + k + 1]["rdata"] == WANT[key], key
    assert all(row["tap"] == [7, 0, 45, 0] and row["m"] == 33 and row["rc"] == rc_of(5)
               for row in rows[rs:rb2 + len(forced["reads"])])
    assert all(row["th"][3] == 40 and row["th"][7] == -40 for row in rows[rs:rb2])
    status = regmap.decode("STATUS", rows[rb2 + len(forced["reads"]) + 1]["rdata"])
    assert status["phase"] == 7                         # past the (skipped) trim: the CDR wait


def test_clearing_ovr_gives_the_loops_codes_back(forced):
    rows, clr = forced["rows"], forced["clr"]
    off = clr + 3                                        # OVR written 0 on this line
    # OVR's register takes the write at edge off + 1, the code registers follow at the next edge
    assert rows[off + 1]["tap"] == [7, 0, 45, 0] and rows[off + 1]["m"] == 33
    # there: the loops' codes (their start values, the restart's start state cleared them)
    assert rows[off + 2]["tap"] == [0, 0, 0, 0] and rows[off + 2]["m"] == 0
    assert rows[off + 2]["rc"] == rc_of(RANK_START)
    # the words are the engine's within ThLatency (25): OVR.trim, cleared in the start state,
    # let the start state clear the trims (the trim phase's first step comes a window later), and
    # the adapted codes are 0 there: every word 0
    assert rows[off + 1]["th"][3] == 40                   # not before the engine's round
    assert rows[off + 26]["th"] == [0] * 20
    assert rows[off + 26]["cal"] == 1                     # the start state or the trim


def test_writes_with_ovr_clear_are_ignored_and_setting_it_freezes_the_codes(tmp_path):
    lines = [ln()] * LEAD
    w0 = len(lines)
    lines += [wr("TAP", 1, tap=20), wr("IIR_M", m=9), wr("IIR_RC", index=3),
              wr("TH", 4, word=12), wr("TRIM", 5, trim=17)] + [ln()] * 30
    reads = [("TAP", 1), ("IIR_M", None), ("IIR_RC", None), ("TH", 4), ("TRIM", 5)]
    r1 = len(lines)
    lines += [rd(nm, i) for nm, i in reads]
    o = len(lines)
    lines += [wr("OVR", **ALL_OVR)] + [ln()] * 30
    r2 = len(lines)
    lines += [rd(nm, i) for nm, i in reads] + [ln()]
    rows = run(tmp_path, lines, "ignored")
    want = [0, 0, RANK_START, 0, 0]            # the start codes: the writes left no trace
    for base in (r1, r2):
        assert [rows[base + k + 1]["rdata"] for k in range(len(reads))] == want
    assert all(row["tap"] == [0, 0, 0, 0] and row["m"] == 0 and row["rc"] == rc_of(RANK_START)
               and row["th"][4] == 0 for row in rows[w0:])
    assert rows[o + 1]["cal"] == 1                      # OVR.trim set inside the start state


@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    """From reset with OVR 0 the trim phase on decisions of 0 (every trim to -63); a TRIM write
    with OVR.trim 0; OVR.trim set (the found trims frozen); TRIM writes; a CTRL.restart; OVR.trim
    cleared and a second restart (the trims cleared)."""
    lines = [ln()] * 700
    reads = [("TRIM", 5), ("TRIM", 12), ("TRIM", 0), ("TRIM", 19), ("TH", 5)]
    r0 = len(lines)
    lines += [rd(nm, i) for nm, i in reads]
    a = len(lines)
    lines += [wr("TRIM", 5, trim=17), rd("TRIM", 5), wr("OVR", trim=1), rd("TRIM", 5),
              wr("TRIM", 5, trim=17), wr("TRIM", 12, trim=s7(-64))] + [ln()] * 30
    r1 = len(lines)
    lines += [rd(nm, i) for nm, i in reads]
    b = len(lines)
    lines += [wr("CTRL", restart=1, bg_adapt=1)] + [ln()] * 200
    r2 = len(lines)
    lines += [rd(nm, i) for nm, i in reads] + [rd("STATUS")]
    c = len(lines)
    lines += [wr("OVR"), wr("CTRL", restart=1, bg_adapt=1)] + [ln()] * 6
    r3 = len(lines)
    lines += [rd(nm, i) for nm, i in reads] + [rd("STATUS"), ln()]
    rows = run(tmp_path_factory.mktemp("trim"), lines, "trim")
    return dict(rows=rows, r0=r0, a=a, r1=r1, b=b, r2=r2, c=c, r3=r3, n=len(reads))


def _reads(t, base, n):
    return [t["rows"][base + k + 1]["rdata"] for k in range(n)]


def test_the_trim_phase_on_zeros_finds_minus_63(trimmed):
    assert _reads(trimmed, trimmed["r0"], 4) == [s7(-63)] * 4
    assert trimmed["rows"][trimmed["r0"] + 5]["rdata"] == s7(-63)     # TH[5]: THER 0 + trim


def test_a_trim_write_with_ovr_trim_clear_is_ignored(trimmed):
    rows, a = trimmed["rows"], trimmed["a"]
    assert rows[a + 2]["rdata"] == s7(-63)              # TRIM[5] read after the ignored write
    assert rows[a + 4]["rdata"] == s7(-63)              # OVR.trim set: the found trim frozen


def test_forced_trims_load_clamp_and_reach_the_words(trimmed):
    got = _reads(trimmed, trimmed["r1"], trimmed["n"])
    assert got == [17, s7(-63), s7(-63), s7(-63), 17]   # TRIM[12] -64 clamped; TH[5] = its trim


def test_a_restart_keeps_the_forced_trims(trimmed):
    got = _reads(trimmed, trimmed["r2"], trimmed["n"])
    assert got == [17, s7(-63), s7(-63), s7(-63), 17]
    status = regmap.decode("STATUS", trimmed["rows"][trimmed["r2"] + trimmed["n"] + 1]["rdata"])
    assert status["phase"] == 7 and status["cal"] == 0  # the trim phase skipped: the CDR wait


def test_a_restart_with_ovr_trim_clear_clears_the_trims(trimmed):
    got = _reads(trimmed, trimmed["r3"], 4)
    assert got == [0, 0, 0, 0]
    status = regmap.decode("STATUS", trimmed["rows"][trimmed["r3"] + trimmed["n"] + 1]["rdata"])
    assert status["phase"] in (0, 1)                    # the start state or the trim's first window
