"""Block benches of one corner, run on its schematics ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).

- the channel's insertion loss at 8 GHz between 50 ohm ports, pads excluded;
- the front end: an .ac of transmitter source, AC-coupling capacitors, pads, channel and the whole
  rx_lane with static clocks, at each CTLE code of a search list, probed at slice a's summer
  output (the sampler input): the pulse response p1(t) per code;
- the sampler: its input-referred first-tap weight and threshold per code (DC, track mode);
- the IIR tap: the RC load's time constant per (R, C) code (.ac, a current injected into the mux
  output) and the tap's amplitude at the summer output per amplitude code (.op);
- the clock buffer's delay, which sets where the bench puts its phases.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from pilark import measure, model
from pilark.bench import (AC_DF, AC_FMAX, R_CLK, SLICES, SUPPLY_AND_BIAS, T_EDGE, TX_AMPLITUDE, UI,
                          Codes, clock_source, default_nets, deser_loads, front_board,
                          lane_instance, levels_includes, static_phase_lines)
from pilark.spice import Corner, measures, run, run_many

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
    return frontend_ac_from_files(c.workdir, ctle_codes, logs)


FE_OP = ["v(xlane.xsa.sp)", "v(xlane.xsa.sn)", "v(xlane.ctp)", "v(xlane.ctn)", "v(xlane.iirp)",
         "v(xlane.vbn)", "v(xlane.vcm)"]


def frontend_ac_from_files(workdir, ctle_codes, logs=None):
    """frontend_ac's result from its files fe_<i>.txt and logs fe_<i>.log in workdir (code i of
    ctle_codes)."""
    workdir = Path(workdir)
    results = {}
    for i, (rd, cd) in enumerate(ctle_codes):
        logp = logs[i] if logs is not None else workdir / ("fe_%d.log" % i)
        op = measures(logp, FE_OP)
        data = np.loadtxt(workdir / ("fe_%d.txt" % i))
        f_n = int(round(AC_FMAX / AC_DF))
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
    taps = SAMPLER_TAPS
    ths = SAMPLER_THS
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
    return sampler_dc_from_log(logp)


SAMPLER_TAPS = [0, 4, 8, 16, 24, 32, 48, 63]
SAMPLER_THS = [0, 2, 4, 8, 12, 16, 24, 32, 40, 48, 63]


def sampler_dc_from_log(logp):
    """sampler_dc's result from its ngspice log (so a saved run folder can be read again)."""
    taps, ths = SAMPLER_TAPS, SAMPLER_THS
    names = (["vth_t%d_L%d" % (t_, L) for t_ in taps for L in (0, 3)]
             + ["vth_h%d_p" % h for h in ths] + ["vth_h%d_n" % h for h in (8, 32)])
    vals = measures(logp, names)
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
        for m in IIR_AMP_M:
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
    return iir_bench_from_log(logp)


IIR_AMP_M = (0, 8, 16, 32, 48, 63)


def iir_bench_from_log(logp):
    """iir_bench's result from its ngspice log."""
    names_tau = [(r, cc) for r in range(8) for cc in range(8)]
    names_amp = [(r, m) for r in range(8) for m in IIR_AMP_M]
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
        clock_source("P", "php", 100e-12 + T_EDGE / 2, per),
        clock_source("N", "phn", 100e-12 + T_EDGE / 2 + per / 2, per),
        "RP php inp %g" % R_CLK, "RN phn inn %g" % R_CLK,
        "XCK inp inn ckp ckn vbn vsup 0 clkbuf",
        "* its load in the lane: five samplers and their five latches (with their deser4 input stages)",
    ]) + "\n"
    for i in range(5):
        deck += ("XS%d sp sn ckp ckn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o%dp o%dn vbn vsup 0 cml_sampler\n"
                 % (i, i, i))
        deck += "XL%d o%dp o%dn ckp ckn q%d vsup 0 cml2cmos\n" % (i, i, i, i)
    deck += "VDES vdes 0 {vdd}\n" + deser_loads([("q%d" % i, "ckn") for i in range(5)])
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
