# CI time: the 30 minutes CI aims at

Not a row of the specification: CI "aims at 30 minutes; longer sweeps are make targets whose
results are recorded". Kept in `signoff/pending` (key `ci-time`) with its best figure.

## Best figure

42.9 minutes: `.ci/run` on a clean clone with an empty HOME, commit 99ec110 (2026-12-19, 10:02 to
10:45 UTC, exit 0), before the flow bench and the faults came in. With them: 80.6 minutes (commit dd843ea, 2026-12-19, 14:41 to
16:02 UTC, exit 0, SIGNOFF PASS; the spec check 65.5 minutes, the faults check 11.6).

## Analysis

- The sign-off runs the benches side by side, eight at a time on 8 cores, in the order of the
  locked rows; every bench runs its own block benches (benches share no results, by the
  specification's design), so the lane, model and wireload benches each repeat the front-end
  `.ac` benches, the sampler and IIR benches, the large-signal transients and the logic's
  training at their corner. The first wave keeps the load near 20 for its first 15 to 20 minutes.
- The lane transient (130 PRBS7 symbols after 12 of settling through the whole transistor lane)
  is the longest single simulation of the binding rows: 556 to 621 s a corner under CI's load.
- The flow bench places and routes 30,568 cells; its rows are last in the locked file, so it
  starts when the first wave has freed slots (26.7 minutes into the spec check in that run), and it took 38.8
  minutes there, its detailed router 22.8 minutes on six threads. Run on its own with seven threads (`flow/run.sh`, 2026-12-19, 14:14 to 15:03 UTC,
  with the earlier repair margins of 20 ps, its last minutes at a low priority beside CI), the
  flow took 49 minutes, its detailed router 19.5 minutes at 13.5 GB.
- The faults rerun their rows at every corner after the spec check: the settle fault the model
  bench at tt, ss and ff.
- So even with no bench of the binding rows shortened, the flow alone is over 30 minutes, and it
  cannot start before a slot frees: the 30 minutes are out of reach with a flow run in CI, and
  the specification puts the flow in CI ("goes through the kit's stock OpenROAD flow").

## Attempts

1. **Lane transient speed** (commit 45b30e1, 2026-12-19). The bench's clock phases and
   transmitter, as PULSE and PWL sources, set a breakpoint every few ps and held ngspice's step
   near 0.5 ps: 1307 to 1355 s a corner. As behavioural sources with the same crossings and
   edges, and a largest step of 2 ps: 387 s at tt run alone, eye heights within 0.25 mV of a 1 ps
   step (docs/failures.md). The model bench's front-end transients went from about 400 s to 70 to
   80 s. CI then took 42.9 minutes on 99ec110.
2. **Priorities** (commit c6b2be7): the model, logic, mismatch and side-sampler benches run at a
   lower scheduling priority (nice) than the lane bench, whose transient was CI's longest path.
   The lane benches then took 17 to 18 minutes in CI on 99ec110; the whole stayed at 42.9
   minutes, held by the wireload bench, whose row comes after the block benches' rows in the locked file and which
   started only 28 minutes in.
3. **The flow and the model's new steps** (commit dd843ea, 2026-12-19): the floorplan made
   sparser (25 % utilisation, placement density 0.45, against 40 % and 0.60), which took the
   detailed router's first pass from 29 minutes on two threads with 9,880 violations to 6.5
   minutes on seven threads with 8,636, and to 0 violations after four more passes; the model
   bench's 14 dB benches run in a thread beside the logic's training (no added wall time at tt);
   the layout fault, which reruns the whole flow, runs with `--release` only. CI on that commit:
   80.6 minutes, of which the flow bench 38.8, ending the spec check at 65.5 minutes.
