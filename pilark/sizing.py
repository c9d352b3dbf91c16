"""gm/ID, fT and delay sizing tables for the ASAP7 FinFETs, and the junction-area rule.

The tables come from ngspice DC sweeps of the kit's BSIM-CMG model cards
($PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm, compiled model loaded as OSDI).
Each device (nmos/pmos, lvt/rvt/slvt, l = 21 nm) is swept at the three sign-off corners:

    tt  7nm_TT.pm  vdd = 0.700 V   25 C
    ss  7nm_SS.pm  vdd = 0.665 V   85 C
    ff  7nm_FF.pm  vdd = 0.735 V    0 C

VGS runs from 0.1 V to vdd in 10 mV steps at a few VDS values (PMOS: magnitudes, source and
bulk at 0 V, gate and drain negative). At every point the OSDI device's own operating-point
quantities are saved during the sweep:

    @n1[ids] @n1[gm] @n1[gds] @n1[cgg] @n1[cdd] @n1[vth] @n1[vdssat] @n1[t_total_c]

(`cgg` = dQg/dVg and `cdd` = dQd/dVd, both with the other terminals held; `t_total_c` is the
device temperature, compared with the corner's .temp). From them:

    gm/ID           = gm / ID                                  [S/A]
    intrinsic gain  = gm / gds
    fT              = gm / (2 pi Cgg)
    tau             = Cgg / gm                                 (intrinsic time constant)
    t_FO4           = ln 2 * R_L * (4 Cgg + Cdd),  R_L = A / gm,  A = 2

t_FO4 is the RC delay of a resistor-loaded (CML-like) stage whose load gives a small-signal
gain gm R_L = 2 and drives the gates of four copies of itself; Cdd is the stage's own drain
capacitance including the junction rule below. It neglects the Miller multiplication of the
loads' Cgd and any wire.

Per-fin columns are the reference device's values (nfin = 2 with the junction rule) divided by
nfin. ID, gm, gds and Cgg scale with nfin; Cdd does not quite, because the junction perimeter
carries a 2 x 34 nm part that is independent of nfin.

Junction-area rule. BSIM-CMG's asej, adej, psej, pdej default to zero and the kit's cards set no
junction parameters of their own, so the model's default junction capacitances per area and per
perimeter apply only when the areas are given. The rule, from ASAP7's fin pitch of 27 nm and a
source/drain length of 34 nm between gates (54 nm contacted poly pitch minus a 20 nm gate):

    asej = adej = nfin * 27 nm * 34 nm
    psej = pdej = 2 * 34 nm + nfin * 27 nm

`device_params(nfin)` gives the instance-parameter string that circuit files paste.

Command line:

    python -m pilark.sizing --out build/sizing [--doc docs/sizing.md]
    python -m pilark.sizing --junction 1 2 4 8 16 32
    python -m pilark.sizing --junction-check

A run that fails, stops short, or returns data of the wrong shape or sign raises SizingError and
the command exits non-zero.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# --- Geometry of the junction rule (ASAP7) -------------------------------------------------
FIN_PITCH = 27e-9  # m
SD_LENGTH = 34e-9  # m, 54 nm contacted poly pitch minus a 20 nm gate
GATE_LENGTH = "21n"  # the kit's drawn gate length

# --- Sweep definition ----------------------------------------------------------------------
REF_NFIN = 2
VGS_START = 0.1  # V
VGS_STEP = 0.01  # V
VDS_FIXED = (0.05, 0.1, 0.2, 0.35, 0.5)  # V; vdd/2 and vdd of each corner are added
DOC_VDS = 0.35  # V, the VDS of the summary tables
VDSAT_VDS = (0.1, 0.35)  # V, the VDS pair of the saturation guidance
VDSAT_VGS = (0.4, 0.5, 0.6)  # V
DOC_GM_ID = (8.0, 12.0, 16.0, 20.0)  # S/A
CML_STAGE_GAIN = 2.0  # gm * R_L of the delay figure's stage
FANOUT = 4
AC_FREQ = 1e9  # Hz, frequency of the junction check's AC currents
MAX_JOBS = 2
JUNCTION_MODEL_PARAMS = ("cjs", "cjsws", "cjswgs")  # F/m^2, F/m, F/m

DEVICES = ("nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt", "nmos_slvt", "pmos_slvt")
LVT_DEVICES = ("nmos_lvt", "pmos_lvt")

SAVED = ("ids", "gm", "gds", "cgg", "cdd", "vth", "vdssat", "t_total_c")

# CSV columns: (key, header name with unit)
COLUMNS = (
    ("vds", "vds_V"),
    ("vgs", "vgs_V"),
    ("id", "id_per_fin_A"),
    ("gm", "gm_per_fin_S"),
    ("gds", "gds_per_fin_S"),
    ("gm_id", "gm_over_id_S_per_A"),
    ("gain", "gain_gm_over_gds"),
    ("cgg", "cgg_per_fin_F"),
    ("cdd", "cdd_per_fin_F"),
    ("ft", "ft_Hz"),
    ("tau", "tau_cgg_over_gm_s"),
    ("t_fo4", "t_fo4_s"),
    ("vth", "vth_V"),
    ("vdsat", "vdsat_V"),
)

# ngspice log lines that mean the run did not do what was asked
_FATAL = re.compile(
    r"^\s*error|unknown model type|unable to find definition|aborted|interrupted|"
    r"doanalyses|singular matrix|timestep too small|stepping failed|no such vector|"
    r"could not|cannot open|can't open",
    re.IGNORECASE | re.MULTILINE,
)


class SizingError(RuntimeError):
    """A sweep failed, stopped short or returned data that cannot be right."""


@dataclass(frozen=True)
class Corner:
    name: str
    model_file: str
    vdd: float  # V
    temp_c: float  # C


CORNERS = {
    "tt": Corner("tt", "7nm_TT.pm", 0.700, 25.0),
    "ss": Corner("ss", "7nm_SS.pm", 0.665, 85.0),
    "ff": Corner("ff", "7nm_FF.pm", 0.735, 0.0),
}


# --- Junction-area rule --------------------------------------------------------------------
def _check_nfin(nfin) -> int:
    if isinstance(nfin, bool) or not isinstance(nfin, (int, np.integer)) or nfin < 1:
        raise ValueError(f"nfin must be a positive integer, got {nfin!r}")
    return int(nfin)


def junction(nfin: int) -> dict[str, float]:
    """Junction areas (m^2) and perimeters (m) of a device with nfin fins."""
    n = _check_nfin(nfin)
    area = n * FIN_PITCH * SD_LENGTH
    perimeter = 2.0 * SD_LENGTH + n * FIN_PITCH
    return {"asej": area, "adej": area, "psej": perimeter, "pdej": perimeter}


def eng(x: float) -> str:
    """Engineering form: mantissa in [1, 1000), exponent a multiple of 3 (918e-18, 1.836e-15)."""
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"cannot write {x!r} in engineering form")
    if x == 0.0:
        return "0"
    exp3 = 3 * math.floor(math.log10(abs(x)) / 3)
    mant = float(f"{x / 10.0 ** exp3:.6g}")
    if abs(mant) >= 1000.0:
        exp3 += 3
        mant = float(f"{mant / 1000.0:.6g}")
    text = f"{mant:.6g}"
    return text if exp3 == 0 else f"{text}e{exp3}"


def device_params(nfin: int) -> str:
    """Instance parameters of an ASAP7 device line: 'nfin=N l=21n asej=... adej=... ...'."""
    j = junction(nfin)
    geometry = " ".join(f"{key}={eng(j[key])}" for key in ("asej", "adej", "psej", "pdej"))
    return f"nfin={int(nfin)} l={GATE_LENGTH} {geometry}"


# --- Kit, simulator and run folder ---------------------------------------------------------
def polarity(device: str) -> int:
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    return 1 if device.startswith("nmos") else -1


def corner_of(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def pdk_root_of(pdk_root: str | os.PathLike | None) -> Path:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SizingError("PDK_ROOT is not set and no kit root was given")
    return Path(pdk_root)


def model_path(pdk_root: Path, corner: Corner) -> Path:
    path = pdk_root / "asap7" / "models" / "ngspice" / corner.model_file
    if not path.is_file():
        raise FileNotFoundError(f"model card {corner.model_file} of corner {corner.name} "
                                f"not found at {path}")
    return path


def osdi_path(pdk_root: Path) -> Path:
    path = pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise FileNotFoundError(f"BSIM-CMG OSDI model not found at {path}")
    return path


def ngspice_path() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise FileNotFoundError("ngspice is not on PATH")
    return exe


def prepare_run_dir(run_dir: str | os.PathLike | None, pdk_root: Path) -> Path:
    """Make the run folder and its .spiceinit (one thread, the OSDI load)."""
    osdi = osdi_path(pdk_root)
    rd = Path(tempfile.mkdtemp(prefix="pilark-sizing-")) if run_dir is None else Path(run_dir)
    rd.mkdir(parents=True, exist_ok=True)
    (rd / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return rd


def run_ngspice(deck: str, workdir: Path, init_dir: Path) -> str:
    """Run one deck in batch mode in workdir; return its log or raise SizingError."""
    exe = ngspice_path()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "deck.cir").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir))
    proc = subprocess.run([exe, "-b", "deck.cir"], cwd=workdir, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    (workdir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise SizingError(f"ngspice exited with {proc.returncode} in {workdir}")
    bad = _FATAL.search(log)
    if bad:
        line = log[log.rfind("\n", 0, bad.start()) + 1:log.find("\n", bad.start())]
        raise SizingError(f"ngspice reported '{line.strip()}' in {workdir}")
    return log


def read_wrdata(path: Path, names: list[str]) -> np.ndarray:
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames): scale column + names."""
    if not path.is_file():
        raise SizingError(f"ngspice wrote no data file {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise SizingError(f"data file {path} is empty")
    header = lines[0].split()
    if header[1:] != names:
        raise SizingError(f"data file {path} has columns {header}, expected scale + {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise SizingError(f"{path} line {number}: not numbers: {line.strip()!r}") from None
        if len(values) != len(header):
            raise SizingError(f"{path} line {number}: {len(values)} fields, "
                              f"expected {len(header)}")
        rows.append(values)
    if not rows:
        raise SizingError(f"data file {path} holds no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SizingError(f"data file {path} holds non-finite values")
    return data


# --- Sweep grid ----------------------------------------------------------------------------
def _grid_steps(corner: Corner) -> int:
    return math.floor((corner.vdd - VGS_START) / VGS_STEP + 1e-9)


def vdd_off_grid(corner: Corner) -> bool:
    return corner.vdd - (VGS_START + _grid_steps(corner) * VGS_STEP) > 1e-9


def vgs_grid(corner: Corner) -> np.ndarray:
    """VGS magnitudes: 0.1 V to vdd in 10 mV steps, vdd appended where it is off the grid."""
    grid = [round(VGS_START + k * VGS_STEP, 6) for k in range(_grid_steps(corner) + 1)]
    if vdd_off_grid(corner):
        grid.append(round(corner.vdd, 6))
    return np.array(grid)


def vds_points(corner: Corner) -> list[float]:
    points = {round(v, 6) for v in VDS_FIXED}
    points |= {round(corner.vdd / 2, 6), round(corner.vdd, 6)}
    return sorted(points)


def _vec(name: str) -> str:
    return f"@n1[{name}]"


def sweep_deck(device: str, corner: Corner, model_file: Path, vds_list: list[float],
               nfin: int) -> str:
    """One deck: a DC sweep of VGS at each VDS, each written to its own data file."""
    pol = polarity(device)
    on_grid_stop = round(VGS_START + _grid_steps(corner) * VGS_STEP, 6)
    vectors = " ".join(_vec(n) for n in SAVED)
    lines = [
        f"* pilark sizing sweep: {device} at {corner.name}",
        f".include {model_file}",
        f".temp {corner.temp_c:g}",
        f"vd d 0 dc {pol * vds_list[0]:.6g}",
        f"vg g 0 dc {pol * VGS_START:.6g}",
        f"N1 d g 0 0 {device} {device_params(nfin)}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for k, vds in enumerate(vds_list):
        lines.append(f"alter vd dc = {pol * vds:.6g}")
        lines.append(f"dc vg {pol * VGS_START:.6g} {pol * on_grid_stop:.6g} "
                     f"{pol * VGS_STEP:.6g}")
        lines.append(f"wrdata vds{k}_grid.txt {vectors}")
        if vdd_off_grid(corner):
            lines.append(f"dc vg {pol * corner.vdd:.6g} {pol * corner.vdd:.6g} "
                         f"{pol * VGS_STEP:.6g}")
            lines.append(f"wrdata vds{k}_vdd.txt {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# --- Tables --------------------------------------------------------------------------------
def derive(vds: float, vgs: np.ndarray, ids: np.ndarray, gm: np.ndarray, gds: np.ndarray,
           cgg: np.ndarray, cdd: np.ndarray, vth: np.ndarray, vdsat: np.ndarray,
           nfin: int) -> dict[str, np.ndarray]:
    """Per-fin figures of merit from the device's magnitudes (all positive)."""
    for name, values in (("ID", ids), ("gm", gm), ("gds", gds), ("Cgg", cgg), ("Cdd", cdd)):
        if np.any(values <= 0):
            raise SizingError(f"{name} is not positive at every point of the VDS = {vds} V sweep")
    return {
        "vds": np.full(vgs.shape, vds),
        "vgs": vgs,
        "id": ids / nfin,
        "gm": gm / nfin,
        "gds": gds / nfin,
        "gm_id": gm / ids,
        "gain": gm / gds,
        "cgg": cgg / nfin,
        "cdd": cdd / nfin,
        "ft": gm / (2 * math.pi * cgg),
        "tau": cgg / gm,
        "t_fo4": math.log(2) * (CML_STAGE_GAIN / gm) * (FANOUT * cgg + cdd),
        "vth": np.abs(vth),
        "vdsat": np.abs(vdsat),
    }


def curve_from_data(device: str, corner: Corner, vds: float, data: np.ndarray,
                    nfin: int) -> dict[str, np.ndarray]:
    """One VDS curve from the raw sweep columns (scale, then SAVED), sign-checked."""
    pol = polarity(device)
    expected = vgs_grid(corner)
    if data.ndim != 2 or data.shape[1] != 1 + len(SAVED):
        raise SizingError(f"{device} {corner.name} VDS = {vds} V: data of shape {data.shape}")
    if data.shape[0] != len(expected):
        raise SizingError(f"{device} {corner.name} VDS = {vds} V: sweep stopped short: "
                          f"{data.shape[0]} of {len(expected)} points")
    vgs = pol * data[:, 0]
    if np.max(np.abs(vgs - expected)) > 1e-6:
        raise SizingError(f"{device} {corner.name} VDS = {vds} V: VGS points differ from the "
                          f"grid (polarity {pol:+d})")
    col = {name: data[:, 1 + i] for i, name in enumerate(SAVED)}
    if np.max(np.abs(col["t_total_c"] - corner.temp_c)) > 1e-6:
        raise SizingError(f"{device} {corner.name}: device temperature "
                          f"{col['t_total_c'][0]:g} C is not the corner's {corner.temp_c:g} C")
    signed = pol * col["ids"]
    if np.any(signed <= 0):
        raise SizingError(f"{device} {corner.name} VDS = {vds} V: drain current has the wrong "
                          f"sign for a {'n' if pol > 0 else 'p'}-channel device")
    return derive(vds, vgs, signed, col["gm"], col["gds"], col["cgg"], col["cdd"],
                  col["vth"], col["vdssat"], nfin)


@dataclass
class Table:
    device: str
    corner: Corner
    nfin: int
    curves: dict[float, dict[str, np.ndarray]] = field(default_factory=dict)

    def curve(self, vds: float) -> dict[str, np.ndarray]:
        for key, curve in self.curves.items():
            if abs(key - vds) < 1e-6:
                return curve
        raise SizingError(f"{self.device} {self.corner.name}: no sweep at VDS = {vds} V")

    def column(self, key: str) -> np.ndarray:
        return np.concatenate([self.curves[v][key] for v in sorted(self.curves)])

    def write_csv(self, path: Path) -> None:
        c = self.corner
        head = [
            f"# pilark sizing table: {self.device} at corner {c.name}",
            f"# model card $PDK_ROOT/asap7/models/ngspice/{c.model_file}, vdd = {c.vdd:g} V, "
            f"temperature = {c.temp_c:g} C",
            f"# reference device: {device_params(self.nfin)}; per-fin columns = device / nfin",
            "# ngspice DC sweeps; ID gm gds Cgg Cdd Vth Vdsat are the OSDI device's operating-point"
            " quantities ids gm gds cgg cdd vth vdssat",
            "# PMOS: magnitudes. ft = gm/(2 pi Cgg); tau = Cgg/gm; "
            f"t_fo4 = ln2 * ({CML_STAGE_GAIN:g}/gm) * ({FANOUT}*Cgg + Cdd)",
            ",".join(name for _, name in COLUMNS),
        ]
        body = np.column_stack([self.column(key) for key, _ in COLUMNS])
        with open(path, "w") as fh:
            fh.write("\n".join(head) + "\n")
            for row in body:
                fh.write(",".join(f"{v:.6g}" for v in row) + "\n")

    def summary(self) -> str:
        c = self.corner
        top = self.curve(c.vdd)
        sat = self.curve(DOC_VDS)
        return (f"{self.device:9s} {c.name}: vdd {c.vdd:.3f} V {c.temp_c:4g} C | "
                f"ID/fin at VGS=VDS=vdd {top['id'][-1] * 1e6:6.2f} uA | "
                f"at VDS={DOC_VDS} V: max gm/ID {np.max(sat['gm_id']):5.1f} S/A, "
                f"peak fT {np.max(sat['ft']) / 1e9:6.1f} GHz, "
                f"min t_FO4 {np.min(sat['t_fo4']) * 1e12:5.2f} ps | "
                f"{len(self.curves)} VDS x {len(sat['vgs'])} VGS")


def sweep(device: str, corner: str | Corner, pdk_root=None, run_dir=None,
          nfin: int = REF_NFIN, vds_list: list[float] | None = None) -> Table:
    """Sweep one device at one corner; return its table or raise."""
    c = corner if isinstance(corner, Corner) else corner_of(corner)
    polarity(device)
    nfin = _check_nfin(nfin)
    root = pdk_root_of(pdk_root)
    model = model_path(root, c)
    rd = prepare_run_dir(run_dir, root)
    vds_list = vds_points(c) if vds_list is None else sorted(round(v, 6) for v in vds_list)
    work = rd / f"{device}_{c.name}"
    if work.exists():
        for stale in work.glob("vds*.txt"):
            stale.unlink()
    run_ngspice(sweep_deck(device, c, model, vds_list, nfin), work, rd)
    names = [_vec(n) for n in SAVED]
    table = Table(device, c, nfin)
    for k, vds in enumerate(vds_list):
        data = read_wrdata(work / f"vds{k}_grid.txt", names)
        if vdd_off_grid(c):
            data = np.vstack([data, read_wrdata(work / f"vds{k}_vdd.txt", names)])
        table.curves[vds] = curve_from_data(device, c, vds, data, nfin)
    return table


# --- Reading the tables --------------------------------------------------------------------
def at_gm_over_id(curve: dict[str, np.ndarray], target: float) -> dict[str, float] | None:
    """Interpolate a curve (VGS ascending) at gm/ID = target on the strong-inversion side of
    its gm/ID peak; None when the target is above the peak or needs a VGS beyond the sweep."""
    vgs = curve["vgs"]
    if len(vgs) < 2 or np.any(np.diff(vgs) <= 0):
        raise SizingError("a curve must have VGS strictly ascending")
    g = curve["gm_id"]
    peak = int(np.argmax(g))
    if g[peak] < target:
        return None
    for k in range(peak + 1, len(g)):
        if g[k] <= target < g[k - 1] or g[k] == target:
            t = (g[k - 1] - target) / (g[k - 1] - g[k])
            return {key: float(val[k - 1] + t * (val[k] - val[k - 1]))
                    for key, val in curve.items()}
    return None


def at_vgs(curve: dict[str, np.ndarray], vgs: float) -> dict[str, float]:
    grid = curve["vgs"]
    if not grid[0] - 1e-9 <= vgs <= grid[-1] + 1e-9:
        raise SizingError(f"VGS = {vgs} V is outside the sweep {grid[0]}..{grid[-1]} V")
    return {key: float(np.interp(vgs, grid, val)) for key, val in curve.items()}


# --- Junction check ------------------------------------------------------------------------
def junction_check(device: str = "nmos_lvt", corner: str | Corner = "tt", pdk_root=None,
                   run_dir=None, nfin: int = REF_NFIN, vgs: float = 0.45,
                   vds: float = 0.35) -> dict[str, float]:
    """Drain-node and gate capacitance with and without the junction rule.

    Four copies of the device at the same bias; an AC source of 1 V at AC_FREQ on the drain
    (gate held) or on the gate (drain held) of each; C = -Im(I) / (2 pi f). Also returns the
    OSDI operating-point cdd, cgg and cjdt of each copy.
    """
    c = corner if isinstance(corner, Corner) else corner_of(corner)
    pol = polarity(device)
    nfin = _check_nfin(nfin)
    root = pdk_root_of(pdk_root)
    model = model_path(root, c)
    rd = prepare_run_dir(run_dir, root)
    bare = f"nfin={nfin} l={GATE_LENGTH}"
    full = device_params(nfin)
    copies = {"1": bare, "2": full, "3": bare, "4": full}  # 1,2 drain AC; 3,4 gate AC
    lines = [f"* pilark junction check: {device} at {c.name}", f".include {model}",
             f".temp {c.temp_c:g}"]
    for k, params in copies.items():
        d_ac = " ac 1" if k in "12" else ""
        g_ac = " ac 1" if k in "34" else ""
        lines += [f"vd{k} d{k} 0 dc {pol * vds:.6g}{d_ac}",
                  f"vg{k} g{k} 0 dc {pol * vgs:.6g}{g_ac}",
                  f"N{k} d{k} g{k} 0 0 {device} {params}"]
    op_vecs = [f"@n{k}[{q}]" for k in copies for q in ("cdd", "cgg", "cjdt")]
    ac_vecs = ["i(vd1)", "i(vd2)", "i(vg3)", "i(vg4)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(op_vecs), "op", "wrdata op.txt " + " ".join(op_vecs),
              "print " + " ".join(f"@{device}[{q}]" for q in JUNCTION_MODEL_PARAMS),
              "save " + " ".join(ac_vecs), f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
              "wrdata ac.txt " + " ".join(f"imag({v})" for v in ac_vecs),
              ".endc", ".end", ""]
    work = rd / f"junction_{device}_{c.name}"
    for stale in ("op.txt", "ac.txt"):
        if (work / stale).exists():
            (work / stale).unlink()
    log = run_ngspice("\n".join(lines), work, rd)
    model = {}
    for q in JUNCTION_MODEL_PARAMS:
        found = re.search(rf"^@{device}\[{q}\]\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if found is None:
            raise SizingError(f"junction check: ngspice printed no model parameter {q}")
        model[q] = float(found.group(1))
    op = read_wrdata(work / "op.txt", op_vecs)
    ac = read_wrdata(work / "ac.txt", [f"imag({v})" for v in ac_vecs])
    if op.shape[0] != 1 or ac.shape[0] != 1:
        raise SizingError(f"junction check: expected one point, got {op.shape[0]} op and "
                          f"{ac.shape[0]} ac rows")
    opv = dict(zip(op_vecs, op[0, 1:] + 0.0))
    w = 2 * math.pi * AC_FREQ
    cap = -ac[0, 1:] / w + 0.0
    return {
        "cdd_ac_bare": cap[0], "cdd_ac_junction": cap[1],
        "cgg_ac_bare": cap[2], "cgg_ac_junction": cap[3],
        "cdd_op_bare": opv["@n1[cdd]"], "cdd_op_junction": opv["@n2[cdd]"],
        "cgg_op_bare": opv["@n1[cgg]"], "cgg_op_junction": opv["@n2[cgg]"],
        "cjdt_bare": opv["@n1[cjdt]"], "cjdt_junction": opv["@n2[cjdt]"],
        "vgs": vgs, "vds": vds, "nfin": nfin,
        **{f"model_{q}": v for q, v in model.items()},
    }


def junction_report(device: str, corner: str, result: dict[str, float]) -> str:
    r = result
    return (f"{device} {corner} nfin={r['nfin']} VGS={r['vgs']} V VDS={r['vds']} V: "
            f"drain-node C at {AC_FREQ / 1e9:g} GHz {r['cdd_ac_bare'] * 1e18:.1f} aF without, "
            f"{r['cdd_ac_junction'] * 1e18:.1f} aF with junction areas "
            f"(op cdd {r['cdd_op_bare'] * 1e18:.1f} -> {r['cdd_op_junction'] * 1e18:.1f} aF, "
            f"cjdt {r['cjdt_bare'] * 1e18:.1f} -> {r['cjdt_junction'] * 1e18:.1f} aF); "
            f"gate C {r['cgg_ac_bare'] * 1e18:.1f} -> {r['cgg_ac_junction'] * 1e18:.1f} aF; "
            f"model cjs {r['model_cjs']:.3g} F/m^2, cjsws {r['model_cjsws']:.3g} F/m, "
            f"cjswgs {r['model_cjswgs']:.3g} F/m")


# --- Summary document ----------------------------------------------------------------------
def _fmt(value: float | None, scale: float, digits: int) -> str:
    return "n/r" if value is None else f"{value * scale:.{digits}f}"


def write_doc(tables: dict[tuple[str, str], Table], checks: dict[str, dict[str, float]],
              path: Path, command: str) -> None:
    """The short summary that circuit files cite."""
    out = [
        "# ASAP7 sizing summary (gm/ID, fT, delay, junction areas)",
        "",
        f"Generated by `{command}` (module `pilark.sizing`); do not edit by hand.",
        "The numbers come from ngspice DC sweeps of the kit's BSIM-CMG model cards",
        "(7nm_TT.pm, 7nm_SS.pm, 7nm_FF.pm under $PDK_ROOT/asap7/models/ngspice, loaded through",
        "the OSDI build of BSIM-CMG) and the AC run of the junction check below. ID, gm, gds,",
        "Cgg, Cdd, Vth and Vdsat are the OSDI device's operating-point quantities `@n1[ids]`,",
        "`gm`, `gds`, `cgg`, `cdd`, `vth`, `vdssat`, saved at each sweep point; `t_total_c` is",
        "compared with the corner temperature and `cjdt` is read in the junction check.",
        f"Reference device: `{device_params(REF_NFIN)}`; per-fin values are the",
        "device's divided by nfin (Cdd per fin holds the 2-fin junction). PMOS values are",
        "magnitudes.",
        "The full tables (every VGS at 10 mV, VDS = 0.05 to vdd) are CSV files in build/sizing/.",
        "",
        "Corners: tt = 7nm_TT.pm, 0.700 V, 25 C; ss = 7nm_SS.pm, 0.665 V, 85 C;",
        "ff = 7nm_FF.pm, 0.735 V, 0 C.",
        "",
        "Definitions: fT = gm / (2 pi Cgg); gain = gm / gds; t_FO4 = ln2 * (2 / gm) *",
        "(4 Cgg + Cdd), the RC delay of a resistor-loaded stage of small-signal gain 2 driving four",
        "copies of itself (no wire, no Miller multiplication). Values at a gm/ID are linear",
        "interpolations between 10 mV points on the strong-inversion side of the gm/ID peak;",
        "n/r = not reached within the sweep. The peak row is the largest gm/ID of the sweep,",
        "which starts at VGS = 0.1 V.",
    ]
    for device in LVT_DEVICES:
        out += ["", f"## {device} at VDS = {DOC_VDS} V", "",
                "| corner | gm/ID (S/A) | VGS (V) | ID/fin (uA) | fT (GHz) | gm/gds | t_FO4 (ps) |",
                "|---|---|---|---|---|---|---|"]
        for cname in CORNERS:
            curve = tables[(device, cname)].curve(DOC_VDS)
            for target in DOC_GM_ID:
                p = at_gm_over_id(curve, target)
                g = lambda k, s, d: _fmt(None if p is None else p[k], s, d)  # noqa: E731
                out.append(f"| {cname} | {target:g} | {g('vgs', 1, 3)} | {g('id', 1e6, 2)} | "
                           f"{g('ft', 1e-9, 0)} | {g('gain', 1, 1)} | {g('t_fo4', 1e12, 2)} |")
            peak = int(np.argmax(curve["gm_id"]))
            out.append(f"| {cname} | peak {curve['gm_id'][peak]:.1f} | {curve['vgs'][peak]:.3f} "
                       f"| {curve['id'][peak] * 1e6:.4f} | {curve['ft'][peak] * 1e-9:.1f} "
                       f"| {curve['gain'][peak]:.1f} | {curve['t_fo4'][peak] * 1e12:.0f} |")
    out += ["", "## VDS(sat) guidance (ID per fin at VDS = 0.1 V and 0.35 V)", "",
            "Vdsat is the model's `vdssat` at VDS = 0.35 V.", "",
            "| device | corner | VGS (V) | ID/fin at 0.1 V (uA) | ID/fin at 0.35 V (uA) | ratio "
            "| Vdsat (V) |", "|---|---|---|---|---|---|---|"]
    for device in LVT_DEVICES:
        for cname in CORNERS:
            t = tables[(device, cname)]
            for v in VDSAT_VGS + (t.corner.vdd,):
                lo = at_vgs(t.curve(VDSAT_VDS[0]), v)
                hi = at_vgs(t.curve(VDSAT_VDS[1]), v)
                out.append(f"| {device} | {cname} | {v:.3f} | {lo['id'] * 1e6:.2f} | "
                           f"{hi['id'] * 1e6:.2f} | {lo['id'] / hi['id']:.2f} | "
                           f"{hi['vdsat']:.3f} |")
    out += ["", "## Junction-area rule", "",
            "BSIM-CMG's asej, adej, psej, pdej default to zero and the kit's cards set no junction",
            "parameters, so the model's default junction capacitance applies only when the areas",
            "are given. Rule (fin pitch 27 nm; source/drain length 34 nm = 54 nm contacted poly",
            "pitch - 20 nm gate): asej = adej = nfin * 27 nm * 34 nm; psej = pdej = 2 * 34 nm +",
            "nfin * 27 nm. `python -m pilark.sizing --junction 1 2 4 8 16 32` prints:", ""]
    out += [f"    {device_params(n)}" for n in (1, 2, 4, 8, 16, 32)]
    out += ["", "Check (ngspice op and AC at 1 GHz, one copy without and one with the areas,",
            "C = -Im(I)/(2 pi f) of the driven terminal, the other terminal held):", "",
            "| device | corner | bias | drain C without (aF) | drain C with (aF) | cjdt with (aF) "
            "| gate C without / with (aF) |", "|---|---|---|---|---|---|---|"]
    for key, r in checks.items():
        device, cname = key.split(" ")
        out.append(f"| {device} | {cname} | VGS {r['vgs']:g} V, VDS {r['vds']:g} V, nfin "
                   f"{r['nfin']} | {r['cdd_ac_bare'] * 1e18:.1f} | "
                   f"{r['cdd_ac_junction'] * 1e18:.1f} | {r['cjdt_junction'] * 1e18:.1f} | "
                   f"{r['cgg_ac_bare'] * 1e18:.1f} / {r['cgg_ac_junction'] * 1e18:.1f} |")
    for key, r in checks.items():
        j = junction(int(r["nfin"]))
        out += ["", f"{key}: the areas add {(r['cdd_ac_junction'] - r['cdd_ac_bare']) * 1e18:.1f} aF "
                f"to the drain node ({r['cdd_ac_junction'] / r['cdd_ac_bare']:.2f} times) and leave",
                f"the gate at {r['cgg_ac_junction'] * 1e18:.1f} aF. The cards set no junction "
                "parameter; ngspice reports for the card",
                f"cjs = {r['model_cjs']:.2e} F/m^2, cjsws = {r['model_cjsws']:.2e} F/m, "
                f"cjswgs = {r['model_cjswgs']:.2e} F/m, so at zero bias",
                f"the area term is {r['model_cjs'] * j['adej'] * 1e18:.1f} aF and the perimeter "
                f"term {r['model_cjsws'] * j['pdej'] * 1e18:.1f} aF per junction."]
    path.write_text("\n".join(out) + "\n")


# --- Command line --------------------------------------------------------------------------
def _sweep_all(devices, corners, pdk_root, run_dir, jobs, nfin) -> dict[tuple[str, str], Table]:
    jobs = max(1, min(jobs, MAX_JOBS))
    pairs = [(d, c) for d in devices for c in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(sweep, pair[0], pair[1], pdk_root, run_dir, nfin)
                   for pair in pairs}
        return {pair: fut.result() for pair, fut in futures.items()}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pilark.sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, help="folder for the CSV tables (e.g. build/sizing)")
    ap.add_argument("--doc", type=Path, help="also write the summary document here")
    ap.add_argument("--devices", nargs="+", default=list(DEVICES), choices=DEVICES)
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    ap.add_argument("--nfin", type=int, default=REF_NFIN, help="fins of the reference device")
    ap.add_argument("--run-dir", type=Path, help="ngspice run folder (default: a new temp folder)")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs (<= {MAX_JOBS})")
    ap.add_argument("--pdk-root", help="kit root (default: $PDK_ROOT)")
    ap.add_argument("--junction", type=int, nargs="+", metavar="NFIN",
                    help="print the device parameters of these fin counts and stop")
    ap.add_argument("--junction-check", action="store_true",
                    help="compare drain-node capacitance with and without junction areas")
    args = ap.parse_args(argv)

    try:
        if args.junction:
            for n in args.junction:
                print(device_params(n))
            return 0
        if args.junction_check:
            for device in LVT_DEVICES:
                r = junction_check(device, "tt", args.pdk_root, args.run_dir, args.nfin)
                print(junction_report(device, "tt", r))
            return 0
        if args.out is None:
            ap.error("--out is required for a sweep")
        if args.doc is not None:
            missing = {(d, c) for d in LVT_DEVICES for c in CORNERS} - \
                      {(d, c) for d in args.devices for c in args.corners}
            if missing or args.nfin != REF_NFIN:
                ap.error(f"--doc needs the LVT devices at all corners with nfin={REF_NFIN}")
        args.out.mkdir(parents=True, exist_ok=True)
        tables = _sweep_all(args.devices, args.corners, args.pdk_root, args.run_dir,
                            args.jobs, args.nfin)
        for (device, cname), table in tables.items():
            csv_path = args.out / f"{device}_{cname}.csv"
            table.write_csv(csv_path)
            print(f"{table.summary()} -> {csv_path}")
        if args.doc is not None:
            checks = {f"{d} tt": junction_check(d, "tt", args.pdk_root, args.run_dir)
                      for d in LVT_DEVICES}
            write_doc(tables, checks, args.doc,
                      f"python -m pilark.sizing --out {args.out} --doc {args.doc}")
            print(f"summary -> {args.doc}")
    except (SizingError, FileNotFoundError, ValueError) as exc:
        print(f"Error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
