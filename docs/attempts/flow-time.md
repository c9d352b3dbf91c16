# Flow time: the logic through the flow in 10 minutes

Not a row of the specification: the project's goal that the flow bench (`flow/run.sh`, the kit's
stock OpenROAD flow on `pilark_logic`) takes at most 10 minutes on this machine (eight cores),
so that the layout fault, which reruns the whole flow, fits in CI. Kept in `signoff/pending` (key
`flow-time`) with its best figure; the layout fault stays release-only while it is open
(`fault-layout`).

## Best figure

21.4 minutes wall and 89 CPU-minutes: flow/run.sh on a copy of the working tree with the cell
padding of attempt 3 and the 11,736-cell logic of attempt 4 (2026-12-20, 05:45 to 06:07 UTC,
eight threads, other work beside it at a load of 4 to 8): every flow row met (setup +89.2 ps and
hold +36.8 ps at the slow corner, +243.6 and +12.4 ps at the fast one, 0 route violations); the
detailed router 12.2 minutes and 78 CPU-minutes (passes: 4.2 minutes to 2,720 violations, 4.8 to
327, 1.8 to 143, 0.6 to 5, then 0). The table is of attempt 3's run (26.5 minutes, the
12,719-cell logic):

| step (that run) | wall | CPU (user) |
|---|---|---|
| synthesis (Yosys, ABC) | 2.3 min | 2.2 min |
| floorplan, tap cells, power grid | 0.8 min | 0.8 min |
| placement (global, resizing, detailed) | 2.2 min | 4.7 min |
| clock tree | 1.0 min | 1.1 min |
| global routing (pin access, repair, incremental) | 1.3 min | 2.8 min |
| detailed routing | 16.0 min | 86.5 min |
| fill, merge, final report | 1.8 min | 1.9 min |
| the routed design timed at each corner alone (flow/sta_corner.tcl) | about 1 min | |

## Analysis

- The detailed router's passes, in that run: the first 5.8 minutes (35.3 CPU-minutes), leaving
  3,263 violations, mostly on M2 (end-of-line keep-out 1,284, recheck 444, shorts 254); the
  second 5.7 minutes (35.0 CPU-minutes) to 351; the third 1.9 minutes (10.2) to 167; the fourth
  1.0 minute (3.9) to 16; then 1, 1, 0. The second pass costs what the first does although it
  starts from a tenth of the nets in violation, and both passes cost about the same with and
  without the padding (attempt 3): they are the router's fixed schedule over the whole die, and
  their CPU follows the nets and pins (16,468 instances and 48,204 standard-cell pins in that run,
  with the repairs' buffers), not the violations.
- Everything but the detailed router is about 10.5 minutes in that run; the flow's small steps
  (macro placement, tap cells, power grid, pin placement, fill, merge) take 8 to 10 s each. So the 10 minutes would need the detailed
  router in well under a minute: out of reach for this router on this logic at any of the
  floorplans tried. The flow's steps, the router's schedule and its options are the kit's stock
  flow; the project sets only the floorplan, the padding, the repair margins and the threads.
- On a 2-core machine the detailed router alone would take about 45 minutes of wall time at that
  CPU (an estimate from the CPU above, not measured).

## Attempts

1. **A sparser floorplan** (commit dd843ea, 2026-12-19, the 30,568-cell logic): 25 %
   utilisation and a placement density of 0.45, against 40 % and 0.60: the detailed router's
   first pass from 29 minutes on two threads with 9,880 violations to 6.5 minutes on seven threads
   with 8,636. The flow bench took 38.8 minutes in CI's run of that commit (docs/attempts/ci-time.md,
   attempt 3).
2. **A compact logic and the flow sized for it** (2026-12-19 22:30 to 2026-12-20 01:17 UTC): the
   shared threshold-word engine and the serial trim, 12,719 cells against 30,568; 30 % and 0.50,
   repair margins of 40 and 10 ps, timing-driven global placement off, NUM_CORES from nproc: 47.8
   minutes wall and 8,080 CPU seconds beside other work (mean load 14.3), the detailed router 30.1
   minutes and 6,303 CPU seconds; pin access about 4 to 7 minutes in each of the two routing steps
   (docs/attempts/ci-time.md, attempt 5). In the clean-clone CI run of f9f7aa9 the flow bench took
   44.6 minutes.
3. **Cell padding** (2026-12-20, 04:35 to 05:02 UTC, the run of the best figure): two sites on
   each side in global placement and one in detailed placement (flow/config.mk). The router's pin
   access, which builds its access patterns over clusters of abutting cells, went from 3.2 to 0.1
   minutes in the detailed router and from 3.3 to 0.2 in global routing (12 to 13 CPU-minutes
   each to under one); the detailed router's passes did not change (3,263 violations after the
   first, against 3,308). The flow 26.5 minutes and 105 CPU-minutes. Taken.
4. **A smaller logic** (2026-12-20, 05:45 to 06:07 UTC): 11,736 cells (docs/logic.md, "Cells":
   the code registers as their complements, no asynchronous reset where the sequencer clears a
   register every cycle, counts as full-adder trees), with the padding: 21.4 minutes and 89
   CPU-minutes, the detailed router's first pass 26.6 CPU-minutes (35.3 in attempt 3), its second
   34.8 (35.0). The best figure.
5. **A sparser floorplan again, on the 16,641-cell logic** (2026-12-21, 23:38 to 00:05 UTC,
   `flow/run.sh` on a worktree of 7262bce with only CORE_UTILIZATION 25 and PLACE_DENSITY 0.45 in
   place of 30 and 0.50, eight threads, nothing else running): the detailed router's passes took
   41.4, 45.7, 11.8, 3.8 and 0.1 CPU-minutes (3,828 violations after the first, 0 after the
   fifth), 102.9 CPU-minutes in 14.8 minutes of wall, against 40.0, 47.7, 14.2, 4.7 and 0.3
   (107.0) at 30 % and 0.50 inside the clean-clone CI run of 8486817; the whole flow 27.1 minutes
   and 124.5 CPU-minutes (127.8 in that run). Every slack moved towards its limit: setup +54.4 ps
   and hold +25.8 ps at the slow corner, +195.1 and +8.9 ps at the fast one, against +59.1 / +36.0
   and +204.9 / +13.2 ps. Not taken: the first two passes cost what they did (their CPU follows the
   nets, not the violations, as the analysis above has it), and the hold slack at the fast
   corner lost a third.

Not tried: moving signal routing off M2 (the lowest routing layer of the kit's platform) or
other per-layer capacities of global routing, which would change the guides that the detailed
router follows but not its two full passes.
