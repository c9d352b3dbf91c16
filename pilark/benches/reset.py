"""The `reset` command bench: pilark_logic's reset test in Icarus Verilog.

The testbench rtl/tb/tb_reset.sv drives every input of pilark_logic to X while rst_ni is low,
then gives the inputs known values, releases the reset, runs a few clk_i cycles and prints, for
each output port, its width and the number of its bits that are X or Z. This script compiles
and runs it (iverilog -g2012, vvp), checks that the ports and widths it printed are exactly the
output ports of rtl/pilark_logic.sv (read from the module's port list, not typed here) and that
the simulation reached its end, and prints

    unknown_outputs = N     output bits X or Z after reset
    outputs_checked = M     output bits checked (every output bit of the port list)

It exits non-zero when the compile fails or warns of an implicit net, when the simulation did not
run to its end, or when its output is missing, garbled or does not cover every output bit. It
works in $SIGNOFF_DIR when that is set, else in the folder given as its argument, and writes only
there (reset.vvp, reset.compile.log, reset.log).

    python -m pilark.benches.reset build/runs/NAME/reset
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pilark.logic.rtl import RTL_SOURCES

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TB = "tb/tb_reset.sv"
TOP = "pilark_logic"
END_MARK = "checked_end"
SIM_TIMEOUT_S = 120


class BenchError(RuntimeError):
    """The reset test could not run or its output cannot be read."""


def rtl_paths(rtl_dir: Path = RTL) -> list[Path]:
    paths = [Path(rtl_dir) / f for f in RTL_SOURCES]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise BenchError("RTL source missing: " + ", ".join(missing))
    return paths


_PORT = re.compile(r"^\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[[^\]]*\])?\s*"
                   r"([A-Za-z_][A-Za-z0-9_]*)\s*(?:=\s*[^,/]+?)?\s*,?\s*(//.*)?$")


def output_ports(source: Path, top: str = TOP) -> dict[str, int]:
    """Output ports of module `top` in `source` and their widths, from its ANSI port list."""
    text = Path(source).read_text()
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\b[^(]*\((.*?)\);", text, re.S)
    if not m:
        raise BenchError(f"no module {top} with a port list in {source}")
    ports: dict[str, int] = {}
    for raw in m.group(1).splitlines():
        line = raw.split("//")[0].strip()
        if not line:
            continue
        pm = _PORT.match(line)
        if not pm:
            raise BenchError(f"port list line not understood: {raw.strip()!r}")
        direction, rng, name = pm.group(1), pm.group(2), pm.group(3)
        width = 1
        if rng:
            rm = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", rng)
            if not rm:
                raise BenchError(f"port {name}: range {rng} is not numeric")
            width = abs(int(rm.group(1)) - int(rm.group(2))) + 1
        if direction == "output":
            ports[name] = width
    if not ports:
        raise BenchError(f"module {top} has no output port")
    return ports


def parse_log(text: str, ports: dict[str, int]) -> tuple[int, int]:
    """(unknown bits, bits checked) from the testbench's output; raises BenchError when the
    output is garbled, incomplete or does not cover every output port at its width."""
    seen: dict[str, tuple[int, int]] = {}
    ended = False
    total = None
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("port "):
            f = s.split()
            if len(f) != 4 or not f[2].isdigit() or not f[3].isdigit():
                raise BenchError(f"garbled port line: {s!r}")
            if f[1] in seen:
                raise BenchError(f"port {f[1]} reported twice")
            seen[f[1]] = (int(f[2]), int(f[3]))
        elif s.startswith("unknown_total"):
            f = s.split()
            if len(f) != 2 or not f[1].isdigit():
                raise BenchError(f"garbled total line: {s!r}")
            total = int(f[1])
        elif s == END_MARK:
            ended = True
    if not ended:
        raise BenchError("the simulation did not reach its end (no end mark)")
    if total is None:
        raise BenchError("no unknown_total line")
    missing = sorted(set(ports) - set(seen))
    extra = sorted(set(seen) - set(ports))
    if missing or extra:
        raise BenchError(f"ports checked differ from the port list: missing {missing}, "
                         f"not outputs {extra}")
    for name, width in ports.items():
        w, n = seen[name]
        if w != width:
            raise BenchError(f"port {name}: checked {w} bits, the port list has {width}")
        if n > w:
            raise BenchError(f"port {name}: {n} unknown bits of {w}")
    unknown = sum(n for _, n in seen.values())
    if unknown != total:
        raise BenchError(f"unknown bits per port add up to {unknown}, the total line says {total}")
    return unknown, sum(ports.values())


def bench_rows(out: str, n: int, fields: int) -> list[list[str]]:
    """The rows of a testbench that prints one line "o r ..." a clk_i cycle and "end" at its end
    (rtl/tb/tb_cdr_logic.sv): each row's `fields` fields after the "o", rows 0 .. n - 1 in order.
    Raises BenchError on an "error" line, a row of another length or with an unknown (x or z)
    digit, a row missing or out of order, or no end."""
    rows, seen_end = [], False
    for s in out.splitlines():
        f = s.split()
        if not f:
            continue
        if f[0].startswith("error"):
            raise BenchError("bench error: " + s)
        if f == ["end"]:
            seen_end = True
        elif f[0] == "o":
            if len(f) != fields + 1 or any(c in "xXzZ" for c in "".join(f[1:])):
                raise BenchError(f"garbled or unknown row {f}")
            rows.append(f[1:])
    if not seen_end:
        raise BenchError("the bench did not reach its end")
    if [int(row[0]) for row in rows] != list(range(n)):
        raise BenchError("rows missing or out of order")
    return rows


def icarus(workdir: Path, tb: Path, top: str, sources, plusargs=(), name: str = "sim") -> str:
    """Compile `tb` with `sources` (iverilog -g2012) and run it (vvp) in `workdir`; return its
    standard output. Raises BenchError when a tool is missing, the compile fails or warns of an
    implicit net, or the simulation exits non-zero. Writes NAME.vvp, NAME.compile.log, NAME.log."""
    workdir = Path(workdir)
    if not workdir.is_dir():
        raise BenchError(f"work folder {workdir} does not exist")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    if not Path(tb).is_file():
        raise BenchError(f"testbench {tb} missing")
    vvp = workdir / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-Wimplicit", "-o", str(vvp), "-s", top, str(tb)]
    cmd += [str(p) for p in sources]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    clog = workdir / f"{name}.compile.log"
    clog.write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed (exit {comp.returncode}); see {clog}")
    bad = [ln for ln in (comp.stdout + comp.stderr).splitlines()
           if "implicit" in ln.lower() or "error" in ln.lower()]
    if bad:
        raise BenchError("iverilog: " + bad[0])
    sim = subprocess.run(["vvp", "-n", str(vvp)] + [f"+{a}" for a in plusargs],
                         capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    (workdir / f"{name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp failed (exit {sim.returncode}); see {workdir / (name + '.log')}")
    return sim.stdout


def verilator_build(workdir: Path, tb: Path, top: str, sources, name: str = "vsim",
                    jobs: int = 4) -> Path:
    """Compile `tb` with `sources` into a Verilator binary (--binary --timing, two-state) in
    `workdir`/NAME.obj and return its path. For benches that run one design many times with
    different plusargs (each run then costs well under a second, where Icarus takes minutes on
    pilark_logic). Raises BenchError when verilator is missing or the build fails. Writes
    NAME.build.log."""
    workdir = Path(workdir)
    if not workdir.is_dir():
        raise BenchError(f"work folder {workdir} does not exist")
    if shutil.which("verilator") is None:
        raise BenchError("verilator not found on PATH")
    if not Path(tb).is_file():
        raise BenchError(f"testbench {tb} missing")
    mdir = workdir / f"{name}.obj"
    cmd = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--top-module", top, "-j", str(jobs), "--Mdir", str(mdir), "-o", top, str(tb)]
    cmd += [str(p) for p in sources]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=SIM_TIMEOUT_S * 5)
    blog = workdir / f"{name}.build.log"
    blog.write_text(comp.stdout + comp.stderr)
    exe = mdir / top
    if comp.returncode != 0 or not exe.is_file():
        raise BenchError(f"verilator failed (exit {comp.returncode}); see {blog}")
    return exe


def verilator_build_once(tmp_path_factory, worker_id, tb: Path, top: str, sources, name: str,
                         jobs: int = 4) -> Path:
    """verilator_build once for a pytest run (the tests' session fixtures): under pytest-xdist
    (worker_id other than "master") in the workers' shared temporary folder NAME_build, where the
    first worker to take its lock file builds and marks it built and the others wait for the lock
    and reuse the binary; alone, in a temporary folder of its own. Returns the binary's path;
    raises BenchError as verilator_build does."""
    import fcntl
    if worker_id == "master":
        root = Path(tmp_path_factory.mktemp(f"{name}_build"))
    else:
        root = Path(tmp_path_factory.getbasetemp()).parent / f"{name}_build"
        root.mkdir(parents=True, exist_ok=True)
    with open(root / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if not (root / "built").is_file():
                verilator_build(root, tb, top, sources, name=name, jobs=jobs)
                (root / "built").write_text("ok\n")
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    exe = root / f"{name}.obj" / top
    if not exe.is_file():
        raise BenchError(f"simulation binary {exe} missing after its build")
    return exe


def run_binary(workdir: Path, exe: Path, plusargs=(), name: str = "sim") -> str:
    """Run a simulation binary from verilator_build in `workdir` with +plusargs; return its
    standard output. Raises BenchError when it is missing or exits non-zero. Writes NAME.log."""
    workdir = Path(workdir)
    if not Path(exe).is_file():
        raise BenchError(f"simulation binary {exe} missing")
    sim = subprocess.run([str(exe)] + [f"+{a}" for a in plusargs], cwd=workdir,
                         capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    (workdir / f"{name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{Path(exe).name} failed (exit {sim.returncode}); see {workdir / (name + '.log')}")
    return sim.stdout


def run(workdir: Path, rtl_dir: Path = RTL) -> tuple[int, int]:
    """Compile and run the reset test in `workdir`; return (unknown_outputs, outputs_checked)."""
    rtl_dir = Path(rtl_dir)
    sources = rtl_paths(rtl_dir)
    ports = output_ports(rtl_dir / "pilark_logic.sv")
    out = icarus(workdir, rtl_dir / TB, "tb_reset", sources, name="reset")
    return parse_log(out, ports)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    where = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not where:
        print("reset: error: no work folder ($SIGNOFF_DIR unset and no argument)", file=sys.stderr)
        return 2
    try:
        unknown, checked = run(Path(where))
    except (BenchError, subprocess.TimeoutExpired, OSError) as e:
        print(f"reset: error: {e}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
