"""The `lane` command bench: block benches, the pulse-response model, and the transistor lane.

Run by the sign-off tool once per corner (`python3 -m pilark.lane`), it prints `name = number`
lines and exits non-zero when any simulation fails or is cut short. What it does, in order:

1. writes the channel's RLGC ladder (pilark.channel) and measures its insertion loss at 8 GHz
   with an ngspice .ac between 50 ohm ports, pads excluded (`channel_loss_db`);
2. block benches on the corner's schematics ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):
   - the front end: an .ac of transmitter source, AC-coupling capacitors, pads, channel and the
     whole rx_lane with static clocks, at each CTLE code of a search list, probed at slice a's
     summer output (the sampler input): the pulse response p1(t) per code;
   - the sampler: its input-referred first-tap weight and threshold per code (DC, track mode);
   - the IIR tap: the RC load's time constant per (R, C) code (.ac, a current injected into the
     mux output) and the tap's amplitude at the summer output per amplitude code (.op);
   - the clock buffer's delay, which sets where the bench puts its phases;
3. the model (pilark.model) from those figures picks the codes: CTLE, per-slice FIR tap, IIR
   amplitude and time constant, and thresholds at two thirds of the outer level; the sequencer of
   the logic takes this over later, so the bench prints `codes_from_logic = 0`;
4. runs the transistor lane deck (circuits/rx_lane.sp with the codes tied to vdd or vss, driven
   by the bench transmitter through pads and channel, clocked by eight bench phases through 50 ohm)
   for PRBS7, long enough to compare at least 127 symbols after settling;
5. compares the twelve data latch outputs with the symbols sent, at the latency it finds, measures
   the DFE-conditioned eyes at the four summer outputs, the energy per bit from the lane's supply,
   and the model's smallest eye height against the lane's.
"""
from __future__ import annotations

import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pilark import channel, measure, model, pam4, tx
from pilark.spice import ROOT, Corner, code_bits, measures, run, run_many, tie

UI = 62.5e-12
BAUD_GBD = 1e-9 / UI
T_EDGE = 15e-12
VCM_TX = 0.0          # the transmitter's own common mode; the board's AC coupling isolates it
C_AC = 100e-9         # board AC-coupling capacitors
PAD_C = 150e-15       # pad and ESD capacitance at each end
T_STEP = "1p"          # largest transient step of the lane run
R_CLK = 50.0          # source impedance of the bench's clock phases
IREF = 20e-6          # the bench's reference current into `bias`
TX_AMPLITUDE = 0.6    # differential EMF of a unit-amplitude symbol (0.6 Vppd into matched loads)

N_SYMBOLS = 142       # symbols sent: N_SETTLE, then at least 127 compared, and one more for the eye
N_SETTLE = 12        # symbols skipped before the comparison starts
MAX_LATENCY = 4       # symbols searched for the latency (the bench expects LEAD)
LEAD = 2              # decisions read before the first compared symbol
MIN_CHECKED = 127     # at least one full PRBS7 period

SLICES = "abcd"
SAMPLERS = ("1", "2", "3", "e", "x")

AC_DF = 50e6          # .ac grid for the pulse responses: 0..AC_FMAX in AC_DF steps
AC_FMAX = 64e9


def log(msg: str) -> None:
    """Progress to stderr (stdout carries only the figures)."""
    print("lane: " + msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------
# Codes of the lane and how they appear on rx_lane's ports

@dataclass
class Codes:
    rd: int = 0
    cd: int = 0
    cal: int = 0
    iir_m: int = 0
    iir_r: int = 0
    iir_c: int = 0
    tap: dict = field(default_factory=lambda: {s: 0 for s in SLICES})
    # threshold words per slice and sampler: signed integers -63..63
    th: dict = field(default_factory=lambda: {(s, k): 0 for s in SLICES for k in SAMPLERS})

    def ports(self) -> dict[str, int]:
        """rx_lane code port name -> bit."""
        p = {"cal": self.cal}
        for k, b in enumerate(code_bits(self.rd, 3)):
            p["rd%d" % k] = b
        for k, b in enumerate(code_bits(self.cd, 3)):
            p["cd%d" % k] = b
        for k, b in enumerate(code_bits(self.iir_m, 6)):
            p["im%d" % k] = b
        for k, b in enumerate(code_bits(self.iir_r, 3)):
            p["ir%d" % k] = b
        for k, b in enumerate(code_bits(self.iir_c, 3)):
            p["ic%d" % k] = b
        for s in SLICES:
            for k, b in enumerate(code_bits(self.tap[s], 6)):
                p["%stap%d" % (s, k)] = b
            for w in SAMPLERS:
                v = int(self.th[(s, w)])
                if abs(v) > 63:
                    raise ValueError("threshold code %d of sampler %s%s out of range" % (v, s, w))
                p["%s%ss" % (s, w)] = 1 if v > 0 else 0
                for k, b in enumerate(code_bits(abs(v), 6)):
                    p["%s%s%d" % (s, w, k)] = b
        return p

    def describe(self) -> str:
        t = " ".join("%s:%d" % (s, self.tap[s]) for s in SLICES)
        th = " ".join("%s%s:%+d" % (s, w, self.th[(s, w)]) for s in SLICES for w in ("1", "2", "3"))
        return ("ctle rd=%d cd=%d; iir m=%d r=%d c=%d; taps %s; data thresholds %s"
                % (self.rd, self.cd, self.iir_m, self.iir_r, self.iir_c, t, th))


def lane_ports() -> list[str]:
    """rx_lane's port list, read from circuits/rx_lane.sp."""
    text = (ROOT / "circuits" / "rx_lane.sp").read_text().splitlines()
    ports: list[str] = []
    grab = False
    for line in text:
        if line.lower().startswith(".subckt rx_lane"):
            ports += line.split()[2:]
            grab = True
        elif grab and line.startswith("+"):
            ports += line[1:].split()
        elif grab:
            break
    if not ports:
        raise RuntimeError("circuits/rx_lane.sp has no .subckt rx_lane line")
    return ports


def lane_instance(codes: Codes, nets: dict[str, str]) -> str:
    """The rx_lane instance line: signal ports from `nets`, code ports tied by `codes`."""
    bits = codes.ports()
    items = []
    for p in lane_ports():
        if p in nets:
            items.append(nets[p])
        elif p in bits:
            items.append(tie(bits[p]))
        else:
            raise RuntimeError("rx_lane port %s has no connection in the bench" % p)
    lines = ["xlane " + " ".join(items[:10])]
    for i in range(10, len(items), 10):
        lines.append("+ " + " ".join(items[i:i + 10]))
    lines[-1] += " rx_lane"
    return "\n".join(lines)


def default_nets(phase_nets=None) -> dict[str, str]:
    nets = {"padp": "padp", "padn": "padn", "iref": "iref", "vdd": "vsup", "vss": "0"}
    for k in range(8):
        nets["ph%d" % k] = (phase_nets or {}).get(k, "ph%d" % k)
    for s in SLICES:
        for w in SAMPLERS:
            nets["q%s%s" % (s, w)] = "q%s%s" % (s, w)
    return nets


def levels_includes() -> list[Path]:
    return [ROOT / "circuits" / "rx_slice.sp", ROOT / "circuits" / "rx_lane.sp"]


def front_board(include_source=True) -> str:
    """Transmitter-side board: AC coupling, pads at both ends, the channel, the reference current."""
    return "\n".join([
        "CACP txp chp %g" % C_AC,
        "CACN txn chn %g" % C_AC,
        "CPAD1 chp 0 %g" % PAD_C,
        "CPAD2 chn 0 %g" % PAD_C,
        "xch chp chn padp padn channel",
        "CPAD3 padp 0 %g" % PAD_C,
        "CPAD4 padn 0 %g" % PAD_C,
        "* reference current: a bench current source with 100 kohm of output resistance",
        "IREF vsup iref %g" % IREF,
        "RREF vsup iref 100k",
    ]) + "\n"


# A block bench's supply, reference current and its own bias block (vbn for the tails)
SUPPLY_AND_BIAS = "\n".join([
    "VDD vsup 0 {vdd}",
    "* reference current: a bench current source with 100 kohm of output resistance",
    "IREF vsup iref %g" % IREF,
    "RREF vsup iref 100k",
    "xbias iref vbn vcmx vsup 0 bias",
])


# ---------------------------------------------------------------------------------------------
# 1. Channel

def channel_loss_db(c: Corner, chan: Path) -> float:
    deck = "\n".join([
        "* channel insertion loss between 50 ohm ports (Pilark, corner %s)" % c.name,
        ".include %s" % chan,
        "VS src 0 dc 0 ac 1",
        "RS src in 50",
        "xch in out channel_se",
        "RL out 0 50",
        ".control",
        "ac lin 3 7.9e9 8.1e9",
        "let s21 = 2*v(out)",
        "let loss = -db(s21)",
        "print loss[1]",
        ".endc",
        ".end", ""])
    logp = run(deck, "channel_ac", c.workdir)
    return measures(logp, ["loss[1]"])["loss[1]"]


# ---------------------------------------------------------------------------------------------
# 2a. Front end: pulse responses per CTLE code

STATIC_PHASES = {k: (0 if k < 4 else 1) for k in range(8)}   # slices a, b track; c, d hold


def static_phase_lines(vdd_name="vdd") -> str:
    out = []
    for k in range(8):
        out.append("RPH%d php%d ph%d %g" % (k, k, k, R_CLK))
        out.append("VPH%d php%d 0 %s" % (k, k, "{vdd}" if STATIC_PHASES[k] else "0"))
    return "\n".join(out) + "\n"


def frontend_ac(c: Corner, chan: Path, ctle_codes, base: Codes):
    """H(f) from the transmitter's differential EMF to slice a's summer output, per CTLE code."""
    f_n = int(round(AC_FMAX / AC_DF))
    blocks = []
    for i, (rd, cd) in enumerate(ctle_codes):
        cc = Codes(**{**base.__dict__, "rd": rd, "cd": cd})
        blocks.append((i, rd, cd, cc))
    # one deck per code (the code is on the instance line as tied nets), run side by side
    decks = []
    for i, rd, cd, cc in blocks:
        deck = c.preamble("front-end pulse response, ctle rd=%d cd=%d" % (rd, cd),
                          [chan] + levels_includes())
        deck += "\n".join([
            "VDD vsup 0 {vdd}",
            "VTXP txs_p 0 dc 0 ac 0.5",
            "VTXN txs_n 0 dc 0 ac -0.5",
            "RTXP txs_p txp 50",
            "RTXN txs_n txn 50",
        ]) + "\n" + front_board() + static_phase_lines()
        deck += lane_instance(cc, default_nets()) + "\n"
        deck += "\n".join([
            ".control",
            "op",
            "print v(xlane.xsa.sp) v(xlane.xsa.sn) v(xlane.ctp) v(xlane.ctn) v(xlane.iirp) v(xlane.vbn) v(xlane.vcm)",
            "ac lin %d %g %g" % (f_n, AC_DF, AC_FMAX),
            "let hd = v(xlane.xsa.sp) - v(xlane.xsa.sn)",
            "let hr = real(hd)",
            "let hi = imag(hd)",
            "wrdata fe_%d.txt hr hi" % i,
            ".endc",
            ".end", ""])
        decks.append((deck, "fe_%d" % i))
    logs = run_many(decks, c.workdir)
    results = {}
    for (i, rd, cd, cc), logp in zip(blocks, logs):
        op = measures(logp, ["v(xlane.xsa.sp)", "v(xlane.xsa.sn)", "v(xlane.ctp)", "v(xlane.ctn)",
                             "v(xlane.iirp)", "v(xlane.vbn)", "v(xlane.vcm)"])
        data = np.loadtxt(c.workdir / ("fe_%d.txt" % i))
        if data.ndim != 2 or data.shape[0] != f_n:
            raise measure.SimulationError("front-end .ac of code rd=%d cd=%d gave %s rows, not %d"
                                          % (rd, cd, data.shape[0] if data.ndim == 2 else 0, f_n))
        f = data[:, 0]
        h = data[:, 1] + 1j * data[:, 3]
        f = np.concatenate([[0.0], f])
        h = np.concatenate([[h[0].real + 0j], h])       # DC: the AC coupling's corner is far below df
        t, p1 = model.pulse_from_ac(f, h, TX_AMPLITUDE)
        results[(rd, cd)] = (t, p1, op)
    return results


# ---------------------------------------------------------------------------------------------
# 2b. Sampler: FIR weight and threshold per code (DC, track mode)

def sampler_dc(c: Corner, vcm_in: float):
    """Input-referred threshold of one cml_sampler in track mode for a list of code settings.

    Returns (tap_codes, w1_volts), (th_codes, vth_volts): w1 per unit of 2L-3 (from L = 0 and
    L = 3), and the threshold for positive codes (the sign bit mirrors it; checked at two codes).
    """
    vdd = c.vdd
    taps = [0, 4, 8, 16, 24, 32, 48, 63]
    ths = [0, 2, 4, 8, 12, 16, 24, 32, 40, 48, 63]
    runs = []     # (name, tap, L, th, sign)
    for t_ in taps:
        for L in (0, 3):
            runs.append(("t%d_L%d" % (t_, L), t_, L, 0, 0))
    for h in ths:
        runs.append(("h%d_p" % h, 0, 0, h, 1))
    for h in (8, 32):
        runs.append(("h%d_n" % h, 0, 0, h, 0))
    deck = c.preamble("sampler threshold and first-tap weight (DC, track mode)")
    deck += "\n".join([
        SUPPLY_AND_BIAS,
        "VCKN clkn 0 {vdd}",
        "VCKP clkp 0 0",
        "VCM cm 0 %g" % vcm_in,
        "VID d 0 0",
        "* the sweep moves inp alone: the differential input is VIP, inn stays at the common mode",
        "VIP inp cm dc 0",
        "RIN cm inn 50",
    ]) + "\n"
    for k in (1, 2, 3):
        deck += "VF%dP f%dp 0 %g\nVF%dN f%dn 0 %g\n" % (k, k, vdd - 0.33, k, k, vdd)
    for k in range(6):
        deck += "VT%d tap%d 0 0\nVH%d th%d 0 0\n" % (k, k, k, k)
    deck += "VS ths 0 0\n"
    deck += ("X1 inp inn clkp clkn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5 "
             "ths th0 th1 th2 th3 th4 th5 op on vbn vsup 0 cml_sampler\n")
    ctl = [".control"]
    for name, t_, L, h, sgn in runs:
        for k in range(6):
            ctl.append("alter VT%d dc=%g" % (k, vdd * ((t_ >> k) & 1)))
            ctl.append("alter VH%d dc=%g" % (k, vdd * ((h >> k) & 1)))
        ctl.append("alter VS dc=%g" % (vdd * sgn))
        for k in (1, 2, 3):
            on = L >= k
            ctl.append("alter VF%dP dc=%g" % (k, vdd if on else vdd - 0.33))
            ctl.append("alter VF%dN dc=%g" % (k, vdd - 0.33 if on else vdd))
        ctl.append("dc VIP -0.2 0.2 0.001")
        ctl.append("let od = v(op) - v(on)")
        ctl.append("meas dc vth_%s when od=0" % name)
    ctl += [".endc", ".end", ""]
    deck += "\n".join(ctl)
    logp = run(deck, "sampler_dc", c.workdir)
    vals = measures(logp, ["vth_%s" % r[0] for r in runs])
    # the sweep moves only inp: the differential input is VIP, so vth is read directly
    w1 = [(vals["vth_t%d_L3" % t_] - vals["vth_t%d_L0" % t_]) / 6.0 for t_ in taps]
    vth = [vals["vth_h%d_p" % h] - vals["vth_h0_p"] for h in ths]
    mirror = [(vals["vth_h%d_n" % h] - vals["vth_h0_p"], vals["vth_h%d_p" % h] - vals["vth_h0_p"]) for h in (8, 32)]
    for neg, pos in mirror:
        if not (neg < 0 < pos) or abs(neg + pos) > 0.25 * pos:
            raise measure.SimulationError("threshold sign bit does not mirror the DAC: %g vs %g" % (neg, pos))
    if not all(b > a for a, b in zip(vth, vth[1:])):
        raise measure.SimulationError("threshold DAC not monotonic: %s" % vth)
    if not all(b >= a for a, b in zip(w1, w1[1:])) or w1[-1] <= 0:
        raise measure.SimulationError("tap DAC not monotonic or of the wrong sign: %s" % w1)
    return (np.array(taps), np.array(w1)), (np.array(ths), np.array(vth)), vals["vth_h0_p"]


def code_for(value: float, codes, values) -> int:
    """The code whose measured value is nearest `value` (monotonic table, interpolated)."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    full = np.arange(int(codes[0]), int(codes[-1]) + 1)
    v = np.interp(full, codes, values)
    return int(full[int(np.argmin(np.abs(v - value)))])


def value_at(code: int, codes, values) -> float:
    return float(np.interp(code, np.asarray(codes, float), np.asarray(values, float)))


# ---------------------------------------------------------------------------------------------
# 2c. IIR tap: time constant per (R, C) code and amplitude per amplitude code

def iir_bench(c: Corner, ct_cm: float):
    """Time constant (from the RC load's impedance) and amplitude at the summer output."""
    vdd = c.vdd
    deck = c.preamble("IIR tap: RC load time constant and amplitude at the summer output")
    deck += "\n".join([
        SUPPLY_AND_BIAS,
        "* window of slice a held open: cka and ckb high, ckc and ckd low",
        "VCKA ckap 0 {vdd}", "VCKAN ckan 0 0", "VCKB ckbp 0 {vdd}", "VCKBN ckbn 0 0",
        "VCKC ckcp 0 0", "VCKCN ckcn 0 {vdd}", "VCKD ckdp 0 0", "VCKDN ckdn 0 {vdd}",
        "* slice a's decisions: level set by VLH/VLL (CML high and low)",
        "VXH xh 0 {vdd}", "VXL xl 0 %g" % (vdd - 0.33),
        "* the CTLE output the summers see: its common mode",
        "VCT ct 0 %g" % ct_cm,
        "IINJ 0 outp dc 0 ac 0.5", "IINJN 0 outn dc 0 ac -0.5",
    ]) + "\n"
    for k in range(6):
        deck += "VM%d m%d 0 0\n" % (k, k)
    for k in range(3):
        deck += "VR%d r%d 0 0\nVC%d c%d 0 0\n" % (k, k, k, k)
    ins = []
    for s in SLICES:
        for k in (1, 2, 3):
            if s == "a":
                ins += ["a%dp" % k, "a%dn" % k]
            else:
                ins += ["xl", "xh"]       # other slices at level 0; their windows are closed
    deck += "VA1P a1p 0 0\nVA1N a1n 0 0\nVA2P a2p 0 0\nVA2N a2n 0 0\nVA3P a3p 0 0\nVA3N a3n 0 0\n"
    deck += ("XMUX " + " ".join(ins) + " ckap ckan ckbp ckbn ckcp ckcn ckdp ckdn outp outn "
             "m0 m1 m2 m3 m4 m5 r0 r1 r2 c0 c1 c2 vbn vsup 0 iir_mux\n")
    for k in range(4):
        deck += "XS%d ct ct outp outn s%dp s%dn vbn vsup 0 summer\n" % (k, k, k)
    ctl = [".control"]

    def set_bits(prefix, value, width):
        for k in range(width):
            ctl.append("alter V%s%d dc=%g" % (prefix, k, vdd * ((value >> k) & 1)))

    def set_level(L):
        for k in (1, 2, 3):
            on = L >= k
            ctl.append("alter VA%dP dc=%g" % (k, vdd if on else vdd - 0.33))
            ctl.append("alter VA%dN dc=%g" % (k, vdd - 0.33 if on else vdd))

    m_ref = 32
    names_tau = []
    set_level(3)
    set_bits("M", m_ref, 6)
    for r in range(8):
        for cc in range(8):
            set_bits("R", r, 3)
            set_bits("C", cc, 3)
            ctl.append("ac dec 40 1e8 1e12")
            ctl.append("let z = mag(v(outp) - v(outn))")
            ctl.append("let zt = z[0]*0.7071")
            ctl.append("meas ac f3_%d_%d when z=$&zt fall=1" % (r, cc))
            names_tau.append((r, cc))
    names_amp = []
    for r in range(8):
        set_bits("R", r, 3)
        set_bits("C", 0, 3)
        for m in (0, 8, 16, 32, 48, 63):
            set_bits("M", m, 6)
            for L in (0, 3):
                set_level(L)
                ctl.append("op")
                ctl.append("let sd_%d_%d_%d = v(s0p) - v(s0n)" % (r, m, L))
                ctl.append("let oc_%d_%d_%d = (v(outp) + v(outn))/2" % (r, m, L))
                ctl.append("print sd_%d_%d_%d oc_%d_%d_%d" % (r, m, L, r, m, L))
            names_amp.append((r, m))
    ctl += [".endc", ".end", ""]
    deck += "\n".join(ctl)
    logp = run(deck, "iir_bench", c.workdir)
    f3 = measures(logp, ["f3_%d_%d" % rc for rc in names_tau])
    tau = np.zeros((8, 8))
    for r, cc in names_tau:
        tau[r, cc] = 1.0 / (2 * math.pi * f3["f3_%d_%d" % (r, cc)])
    sd_names = ["sd_%d_%d_%d" % (r, m, L) for r, m in names_amp for L in (0, 3)]
    oc_names = ["oc_%d_%d_%d" % (r, m, L) for r, m in names_amp for L in (0, 3)]
    vals = measures(logp, sd_names + oc_names)
    amp = {}
    ocm = {}
    for r, m in names_amp:
        # the summer subtracts the tap: level 3 (a = +1) lowers its output by A_iir
        amp[(r, m)] = (vals["sd_%d_%d_0" % (r, m)] - vals["sd_%d_%d_3" % (r, m)]) / 2.0
        ocm[(r, m)] = min(vals["oc_%d_%d_0" % (r, m)], vals["oc_%d_%d_3" % (r, m)])
    return tau, amp, ocm


# ---------------------------------------------------------------------------------------------
# 2d. Clock buffer delay

def clkbuf_delay(c: Corner) -> float:
    """Delay from a bench phase's crossing of vdd/2 to the buffered clock at a sampler's gate."""
    deck = c.preamble("clock buffer delay at its lane load", levels_includes())
    per = 4 * UI
    deck += "\n".join([
        SUPPLY_AND_BIAS,
        "VP php 0 pulse(0 {vdd} 100p %g %g %g %g)" % (T_EDGE, T_EDGE, per / 2 - T_EDGE, per),
        "VN phn 0 pulse({vdd} 0 100p %g %g %g %g)" % (T_EDGE, T_EDGE, per / 2 - T_EDGE, per),
        "RP php inp %g" % R_CLK, "RN phn inn %g" % R_CLK,
        "XCK inp inn ckp ckn vbn vsup 0 clkbuf",
        "* its load in the lane: five samplers and their five latches",
    ]) + "\n"
    for i in range(5):
        deck += ("XS%d sp sn ckp ckn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o%dp o%dn vbn vsup 0 cml_sampler\n"
                 % (i, i, i))
        deck += "XL%d o%dp o%dn ckp ckn q%d vsup 0 cml2cmos\n" % (i, i, i, i)
    deck += "VSP sp 0 0.56\nVSN sn 0 0.56\n"
    deck += "\n".join([
        ".tran 0.25p 700p",
        ".control",
        "run",
        "meas tran tin when v(inp)=%g rise=2" % (c.vdd / 2),
        "meas tran tout when v(ckp)=%g rise=2" % (c.vdd / 2),
        "let d = tout - tin",
        "print d",
        ".endc", ".end", ""])
    logp = run(deck, "clkbuf_delay", c.workdir)
    return measures(logp, ["d"])["d"]


# ---------------------------------------------------------------------------------------------
# 3. The model picks the codes

@dataclass
class Picked:
    codes: Codes
    t_s: float            # sampling instant after a symbol's start at the transmitter
    t: np.ndarray         # pulse response (with the transmitter's pre-cursor tap)
    p: np.ndarray
    w1: dict              # realised first-tap weight per slice (V per unit of 2L-3)
    a_iir: float          # realised IIR amplitude (V at the summer output for a = 1)
    tau: float            # realised IIR time constant
    model_eye_mv: float   # peak-distortion estimate of the smallest eye at these codes
    h0: float


def main_cursor_phase(t, p, t_max=8e-9):
    sel = t < t_max
    i = int(np.argmax(p[sel]))
    return float(t[sel][i])


def pick_codes(fe, samp, iir, pre_tap) -> Picked:
    (tap_codes, w1_tab), (th_codes, vth_tab), _off = samp
    tau_tab, amp_tab, ocm_tab = iir
    taus = sorted({float(x) for x in tau_tab.ravel()})
    best = None
    for (rd, cd), (t, p1, _op) in fe.items():
        p = model.with_pre_tap(t, p1, pre_tap)
        t_s = main_cursor_phase(t, p)
        k, h = model.cursors(t, p, t_s)
        h0 = float(h[k == 0][0])
        if h0 <= 0:
            continue
        # FIR: the sampler subtracts w1 (2L-3) = 3 w1 a, so it cancels h1 with w1 = h1 / 3
        tap = code_for(float(h[k == 1][0]) / 3.0, tap_codes, w1_tab)
        w1 = value_at(tap, tap_codes, w1_tab)
        # IIR: best (A, tau) on h2.., then the nearest realisable tau and amplitude
        a_fit, tau_fit, _res = model.fit_iir(k, h, taus)
        r, cc = np.unravel_index(int(np.argmin(np.abs(tau_tab - tau_fit))), tau_tab.shape)
        ms = sorted(m for (rr, m) in amp_tab if rr == r)
        amps = [amp_tab[(r, m)] for m in ms]
        m = code_for(a_fit, ms, amps) if a_fit > 0 else 0
        a_iir = value_at(m, ms, amps)
        tau = float(tau_tab[r, cc])
        eye = model.peak_distortion_eye(k, h, w1, a_iir, tau)
        if best is None or eye > best[0]:
            best = (eye, rd, cd, t, p, t_s, tap, w1, int(r), int(cc), int(m), a_iir, tau, h0)
    if best is None:
        raise measure.SimulationError("no CTLE code gave a positive main cursor")
    eye, rd, cd, t, p, t_s, tap, w1, r, cc, m, a_iir, tau, h0 = best
    codes = Codes(rd=rd, cd=cd, iir_m=m, iir_r=r, iir_c=cc)
    th_top = code_for(2.0 / 3.0 * h0, th_codes, vth_tab)
    th_err = code_for(h0, th_codes, vth_tab)
    for s in SLICES:
        codes.tap[s] = tap
        codes.th[(s, "1")] = -th_top
        codes.th[(s, "2")] = 0
        codes.th[(s, "3")] = th_top
        codes.th[(s, "e")] = th_err
        codes.th[(s, "x")] = 0
    return Picked(codes=codes, t_s=t_s, t=t, p=p, w1={s: w1 for s in SLICES}, a_iir=a_iir,
                  tau=tau, model_eye_mv=eye * 1e3, h0=h0)


# ---------------------------------------------------------------------------------------------
# 4. The transistor lane

def phase_lines(t0: float, vdd_expr="{vdd}") -> str:
    """Eight 4 GHz phases, 0/vdd, 15 ps edges, through 50 ohm; phase k crosses vdd/2 rising at
    t0 + k * UI/2 (mod one period)."""
    per = 4 * UI
    out = []
    for k in range(8):
        td = (t0 + k * UI / 2 - T_EDGE / 2) % per
        out.append("VPH%d php%d 0 pulse(0 %s %.6g %g %g %g %g)"
                   % (k, k, vdd_expr, td, T_EDGE, T_EDGE, per / 2 - T_EDGE, per))
        out.append("RPH%d php%d ph%d %g" % (k, k, k, R_CLK))
    return "\n".join(out) + "\n"


def lane_deck(c: Corner, chan: Path, txf: Path, codes: Codes, t0: float, t_stop: float) -> str:
    deck = c.preamble("transistor lane, PRBS7 through pads and channel", [chan, txf] + levels_includes())
    deck += "VDD vsup 0 {vdd}\n"
    deck += "xtx txp txn bench_tx\n"
    deck += front_board()
    deck += phase_lines(t0)
    deck += lane_instance(codes, default_nets()) + "\n"
    # each latch output drives 0.5 fF, a capacitor standing in for the deser4 input (a few fins of
    # gate and its wire) until that block exists (signoff/pending, lane-latch-load)
    for s in SLICES:
        for w in SAMPLERS:
            deck += "CQ%s%s q%s%s 0 0.5f\n" % (s, w, s, w)
    vecs = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    vecs += ["v(xlane.xs%s.sp)" % s for s in SLICES] + ["v(xlane.xs%s.sn)" % s for s in SLICES]
    vecs += ["i(vdd)", "v(xlane.ck0p)", "v(ph0)"]
    deck += ".save " + " ".join(vecs) + "\n"
    deck += ".tran %s %.6g\n" % (T_STEP, t_stop)
    deck += "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata lane.txt " + " ".join(vecs),
        "meas tran tlast max v(ph0)",
        ".endc", ".end", ""])
    return deck


def decision_times(t_s: float, first: int, last: int) -> tuple[np.ndarray, np.ndarray]:
    """Transmitted symbol i is decided at i*UI + t_s by slice i mod 4 (the bench sets phase 0 so)."""
    idx = np.arange(first, last + 1)
    return idx, idx * UI + t_s


def received_levels(c: Corner, wave: dict, idx, t_dec) -> np.ndarray:
    """Levels read from the twelve data latches, each half-way through its hold (2.5 UI after
    the decision), or -1 where a latch is undecided or the code is a bubble."""
    t = wave["time"]
    u = {}
    for kk in ("1", "2", "3"):
        vals = np.full(len(idx), -1)
        for s_i, s in enumerate(SLICES):
            sel = (idx % 4) == s_i
            vals[sel] = measure.sample_latches(t, wave["v(q%s%s)" % (s, kk)], t_dec[sel] + 2.5 * UI, c.vdd)
        u[kk] = vals
    return measure.thermometer_to_level(u["1"], u["2"], u["3"])


def lane_eyes(wave: dict, levels, t_s: float, first: int, last: int, w1: dict):
    """The DFE-conditioned eyes at the four summer outputs; the worst of all."""
    t = wave["time"]
    levels = np.asarray(levels)
    out = {}
    for s_i, s in enumerate(SLICES):
        idx = np.array([i for i in range(first, last + 1) if i % 4 == s_i])
        v = wave["v(xlane.xs%s.sp)" % s] - wave["v(xlane.xs%s.sn)" % s]
        eyes = measure.dfe_eyes(t, v, levels[idx], idx * UI + t_s, levels[idx - 1], w1[s], UI)
        out[s] = measure.worst_eye(eyes)
    return out


def model_eyes(picked: Picked, levels, first: int, last: int):
    """The model's DFE-conditioned eyes for the same symbols, measured as the lane's are."""
    levels = np.asarray(levels)
    amps = np.asarray(pam4.level_to_amplitude(levels), dtype=float)
    out = {}
    t_grid = np.arange((first - 1) * UI + picked.t_s - UI, (last + 1) * UI + picked.t_s + UI, 0.5e-12)
    v = model.summer_waveform(t_grid, amps, picked.t, picked.p, picked.a_iir, picked.tau, picked.t_s)
    for s_i, s in enumerate(SLICES):
        idx = np.array([i for i in range(first, last + 1) if i % 4 == s_i])
        eyes = measure.dfe_eyes(t_grid, v, levels[idx], idx * UI + picked.t_s, levels[idx - 1],
                                picked.w1[s], UI)
        out[s] = measure.worst_eye(eyes)
    return out


CTLE_SEARCH = [(rd, cd) for rd in (0, 3, 7) for cd in (0, 2, 4, 6, 7)]
BASE_IIR = dict(iir_m=16, iir_r=3, iir_c=3)


def main() -> int:
    t_start = time.time()
    c = Corner.from_env()
    wd = c.workdir
    chan = wd / "channel.sp"
    channel.write_spice(chan)
    loss = channel_loss_db(c, chan)
    log("channel loss at 8 GHz %.2f dB" % loss)

    fe = frontend_ac(c, chan, CTLE_SEARCH, Codes(**BASE_IIR))
    op = next(iter(fe.values()))[2]
    vcm_in = 0.5 * (op["v(xlane.xsa.sp)"] + op["v(xlane.xsa.sn)"])
    ct_cm = 0.5 * (op["v(xlane.ctp)"] + op["v(xlane.ctn)"]) if "v(xlane.ctn)" in op else op["v(xlane.ctp)"]
    log("front end: %d codes, summer output common mode %.3f V, CTLE output %.3f V"
        % (len(fe), vcm_in, ct_cm))
    samp = sampler_dc(c, vcm_in)
    log("sampler: w1 per tap code %s mV" % np.round(samp[0][1] * 1e3, 2))
    iir = iir_bench(c, ct_cm)
    log("iir: tau %.1f .. %.1f ps" % (iir[0].min() * 1e12, iir[0].max() * 1e12))
    d_clk = clkbuf_delay(c)
    log("clock buffer delay %.1f ps" % (d_clk * 1e12))
    picked = pick_codes(fe, samp, iir, tx.PRE_TAP)
    log("codes: " + picked.codes.describe())
    log("model: t_s %.1f ps, h0 %.1f mV, w1 %.2f mV, IIR %.2f mV / %.1f ps, eye estimate %.1f mV"
        % (picked.t_s * 1e12, picked.h0 * 1e3, picked.w1["a"] * 1e3, picked.a_iir * 1e3,
           picked.tau * 1e12, picked.model_eye_mv))

    n_tx = N_SYMBOLS
    txf = wd / "bench_tx.sp"
    sent = tx.write_bench_tx(txf, n_tx, vcm=VCM_TX, t0=0.0, ui=UI, t_edge=T_EDGE, idle_mid=True)[0]
    sent = np.asarray(sent)
    if not np.array_equal(sent, pam4.symbols(n_tx)):
        raise measure.SimulationError("bench transmitter's sequence differs from PRBS7 Gray PAM4")
    t0 = (picked.t_s - d_clk) % (4 * UI)
    t_stop = picked.t_s + (n_tx + 3) * UI
    deck = lane_deck(c, chan, txf, picked.codes, t0, t_stop)
    log("lane: %.2f ns of transient" % (t_stop * 1e9))
    t_lane = time.time()
    logp = run(deck, "lane", wd)
    log("lane simulated in %.0f s" % (time.time() - t_lane))
    names = ["v(q%s%s)" % (s, w) for s in SLICES for w in ("1", "2", "3")]
    names += ["v(xlane.xs%s.sp)" % s for s in SLICES] + ["v(xlane.xs%s.sn)" % s for s in SLICES]
    names += ["i(vdd)"]
    wave = measure.read_wrdata(wd / "lane.txt", names, t_stop=t_stop)

    lead = LEAD
    last = n_tx - 1
    idx, t_dec = decision_times(picked.t_s, N_SETTLE - lead, last)
    received = received_levels(c, wave, idx, t_dec)
    cmp_ = measure.compare_symbols(sent[N_SETTLE:last + 1], received, max_latency=MAX_LATENCY,
                                   min_checked=MIN_CHECKED)
    eyes = lane_eyes(wave, sent, picked.t_s, N_SETTLE, last - 1, picked.w1)
    eye_h = min(e.height for e in eyes.values())
    eye_w = min(e.width for e in eyes.values())
    meyes = model_eyes(picked, sent, N_SETTLE, last - 1)
    m_h = min(e.height for e in meyes.values())
    t_a = N_SETTLE * UI + picked.t_s
    t_b = last * UI + picked.t_s
    e_bit = measure.energy_per_bit(wave["time"], -wave["i(vdd)"], c.vdd, t_a, t_b, UI)
    np.savez_compressed(wd / "eye_slice_a.npz", t=wave["time"],
                        v=wave["v(xlane.xsa.sp)"] - wave["v(xlane.xsa.sn)"], levels=sent,
                        t_s=picked.t_s, ui=UI, w1=picked.w1["a"], first=N_SETTLE, last=last - 1,
                        corner=c.name)
    err_pct = abs(m_h - eye_h) / abs(eye_h) * 100.0 if eye_h != 0 else float("inf")
    log("latency %d symbols; first error %s; %.0f s in all" % (cmp_.latency, cmp_.first_error,
                                                                time.time() - t_start))
    figures = [
        ("symbol_errors", cmp_.symbol_errors),
        ("bit_errors", cmp_.bit_errors),
        ("symbols_checked", cmp_.checked),
        ("bits_checked", 2 * cmp_.checked),
        ("latency_symbols", cmp_.latency),
        ("baud_gbd", BAUD_GBD),
        ("channel_loss_db", loss),
        ("eye_height_mv", eye_h * 1e3),
        ("eye_width_ui", eye_w),
        ("model_eye_height_mv", m_h * 1e3),
        ("model_eye_error_pct", err_pct),
        ("energy_pj_per_bit", e_bit * 1e12),
        ("codes_from_logic", 0),
        ("ctle_rd", picked.codes.rd), ("ctle_cd", picked.codes.cd),
        ("fir_tap_code", picked.codes.tap["a"]), ("iir_m_code", picked.codes.iir_m),
        ("iir_r_code", picked.codes.iir_r), ("iir_c_code", picked.codes.iir_c),
        ("threshold_code", picked.codes.th[("a", "3")]),
        ("fir_w1_mv", picked.w1["a"] * 1e3), ("iir_amplitude_mv", picked.a_iir * 1e3),
        ("iir_tau_ps", picked.tau * 1e12), ("sample_phase_ps", picked.t_s * 1e12),
    ]
    for s in SLICES:
        figures.append(("eye_height_%s_mv" % s, eyes[s].height * 1e3))
    for name, val in figures:
        print("%s = %.6g" % (name, val))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, measure.SimulationError, RuntimeError, ValueError, OSError) as e:
        print("lane failed: %s" % e, file=sys.stderr)
        sys.exit(1)
