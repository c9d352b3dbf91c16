"""Plots that the project commits: the lane's DFE-conditioned eye at one sampler input.

    python -m pilark.plots eye RUN/eye_slice_a.npz docs/eye_tt.png

The lane bench (pilark.lane) saves the summer output of slice a, the levels sent, the sampling
instant and the first-tap weight of its run in its run folder (not committed); this draws the eye
that the sampler sees: each symbol's trace from one UI before to one UI after its decision,
with the first-tap weight times the previous symbol subtracted, coloured by the level sent.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np


def eye_png(npz_path: Path, png_path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not Path(npz_path).is_file():
        raise FileNotFoundError("no lane eye data at %s (run make lane first)" % npz_path)
    d = np.load(npz_path)
    t, v, levels = d["t"], d["v"], d["levels"]
    t_s, ui, w1 = float(d["t_s"]), float(d["ui"]), float(d["w1"])
    first, last = int(d["first"]), int(d["last"])
    corner = str(d["corner"])
    tau = np.linspace(-ui, ui, 201)
    colours = ["tab:blue", "tab:green", "tab:orange", "tab:red"]
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    n = 0
    for i in range(first, last + 1):
        if i % 4 != 0:
            continue
        y = np.interp(t_s + i * ui + tau, t, v) - w1 * (2 * levels[i - 1] - 3)
        ax.plot(tau * 1e12, y * 1e3, color=colours[int(levels[i])], lw=0.6, alpha=0.7)
        n += 1
    ax.axvline(0, color="k", lw=0.8, ls="--")
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("summer output minus first tap (mV, differential)")
    ax.set_title("Pilark lane, corner %s: slice a sampler input, DFE-conditioned (%d symbols, "
                 "transistors)" % (corner, n), fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "eye":
        eye_png(Path(argv[1]), Path(argv[2]))
        return 0
    print("usage: python -m pilark.plots eye RUN/eye_slice_a.npz OUT.png", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
