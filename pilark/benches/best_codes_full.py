"""The best-code search against the whole grid, offline (make best-codes-full).

pilark.benches.best_codes searches a coarse grid and boxes about its best local maxima; this
module evaluates, on a model bench's run folder (spec/model/CORNER of signoff sim; nothing is
simulated), every IIR code (m, r, c) at every tap and every CTLE code of each channel, with the
same evaluation (best_codes.InstantEye), and prints the whole grid's best per objective beside
the search's, so that what the two stages leave out is measured, not assumed. Tens of
CPU-minutes a channel (4033 IIR points a CTLE code), in JOBS forked processes. Everything here
is the model's estimate.
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import numpy as np

from pilark.model import pulse, stated, tx
from pilark.logic import training
from pilark.benches import codepick, lane, margins
from pilark.benches.best_codes import (channel_instant, channel_search, InstantEye, offset_cases,
                                       RATE_TAGS, RATES, Tables, worst_eye)
from pilark.benches.fixtures import logic_codes


def full_grid(eye: InstantEye, tables: Tables, rates=RATES):
    """Every IIR code (m, r, c) at every tap of one CTLE code: {(r, c, m): (n_rates, 64, 3)}
    (m = 0 once, as (0, 0, 0)). 4033 IIR points: tens of CPU-minutes for a channel's codes."""
    out = {}
    out[(0, 0, 0)] = eye.heights(tables.w1, 0.0, float(tables.tau[0, 0]), rates)
    for r in range(8):
        for c in range(8):
            for m in range(1, 64):
                out[(r, c, m)] = eye.heights(tables.w1, float(tables.amp[r, m]),
                                             float(tables.tau[r, c]), rates)
    return out


def _grid_job(tag, ctle, t, p1, t_s, noise_rms, v_sat, gain, tables):
    eye = InstantEye(t, pulse.with_pre_tap(t, p1, tx.PRE_TAP), t_s, noise_rms=noise_rms,
                     jitter_rms=stated.JITTER_RMS, v_sat=v_sat, gain=gain)
    return full_grid(eye, tables)


def run_folder(wd):
    """What this module needs from a model bench's run folder (spec/model/CORNER of signoff sim),
    read again from its simulators' files as pilark.benches.margins reads them (nothing is
    simulated): per channel (tag, fe, noise, the codes the logic trained to, the lock phase from
    the training's own record). Raises OSError or ValueError for a file missing or garbled."""
    wd = Path(wd)
    fe, samp, iir, ls, _fits = margins.tables_from_files(wd)
    chans = []
    for tag, sub, codes_run in (("nominal", wd, codepick.CTLE_SEARCH),
                                ("14db", wd / "ch14", margins.STAT_CTLE_SEARCH)):
        fe_c = fe if tag == "nominal" else margins._fe_from_files(sub, codes_run)[0]
        pk = codepick.pick_codes(fe_c, samp, iir, tx.PRE_TAP, ls=ls)
        rd, cd = pk.codes.rd, pk.codes.cd
        r = training.TrainResult.load(sub / "train" / "train_result.npz")
        chans.append((tag, fe_c, margins._noise_from_files(sub, rd, cd),
                      logic_codes(r.final, rd, cd), lane.cdr_lock(r).phase_ui))
    return samp, iir, ls, chans


def main(argv=None) -> int:
    """python -m pilark.benches.best_codes_full RUN_FOLDER --corner C: the bench's search on a model
    bench's run folder and its figures, and with --full every IIR code at every tap and CTLE code
    as well (JOBS processes), with the whole grid's best per objective against the search's.
    Prints text; simulates nothing."""
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("run")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--jobs", type=int, default=3)
    args = ap.parse_args(argv)
    samp, iir, ls, chans = run_folder(args.run)
    tables = Tables.from_benches(samp, iir)
    offs = offset_cases(args.corner)
    for tag, fe, noise, codes, phase_ui in chans:
        figs, lines = channel_search(tag, fe, samp, iir, ls, noise, codes, phase_ui, args.corner)
        print("\n".join(lines))
        for name, v in figs:
            print("%s = %.6g" % (name, v))
        if not args.full:
            continue
        t0 = time.time()
        order = sorted(fe)
        jobs, results = [], {}
        for code in order:
            t, p1, _op = fe[code]
            v_sat, gain = codepick._ls_for(ls, *code)
            while len(jobs) >= args.jobs:
                done = jobs.pop(0)
                results[done[0]] = done[1].result()[0]
            jobs.append((code, margins.fork_call(_grid_job, tag, code, t, p1,
                                                 channel_instant(fe, code, phase_ui), noise,
                                                 v_sat, gain, tables)))
        for code, job in jobs:
            results[code] = job.result()[0]
        got = dict(figs)
        for rate in RATES:
            ri = RATES.index(rate)
            for name, o in offs.items():
                vals = [(float(worst_eye(h[ri], o).max()), code, key, int(np.argmax(worst_eye(h[ri], o))))
                        for code, grid in results.items() for key, h in grid.items()]
                v, code, (r, c, m), tap = max(vals)
                k = "best_%s_%s_%s_" % (tag, RATE_TAGS[rate], name)
                same = (code == (got[k + "ctle_rd"], got[k + "ctle_cd"]) and tap == got[k + "tap"]
                        and (m, r if m else 0, c if m else 0)
                        == (got[k + "iir_m"], got[k + "iir_r"], got[k + "iir_c"]))
                print("full grid %s at %g, %s: best %.3f mV (the search's own evaluation) at ctle "
                      "%d/%d tap %d iir m=%d r=%d c=%d; the search's best the same: %s"
                      % (tag, rate, name, v * 1e3, code[0], code[1], tap, m, r, c, same))
                print("%sfull_same = %d" % (k, int(same)))
                print("%sfull_mv = %.6g" % (k, v * 1e3))
        print("full grid %s: %d CTLE codes x 4033 IIR points x 64 taps, %.0f s wall with %d jobs"
              % (tag, len(order), time.time() - t0, args.jobs))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
