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

6. **A smaller logic again, in generic Yosys cells** (2026-12-22, 16:45 to 17:15 UTC, branch
   `cells` from 4711506, not merged; toward the goal of at most 12 000 cells after the flow's synthesis, now
   16 681). All the figures here are Yosys generic cells, not the flow's mapping: the flow's own
   count was not run for these changes (it is to be run afterwards), and neither was any bench.
   Whole logic: `yosys -p "read_slang <rtl in pilark.logic.rtl.RTL_SOURCES order> --top
   pilark_logic; synth -top pilark_logic; stat"`. Per module: the same reading with `--top M;
   synth -flatten -top M`, each module with its submodules, flops the `$_*DFF*_` cells (as
   tests/test_rtl_cdr.py's test_yosys_synthesis_alone counts them). The breakdown on 4711506:

   | module (with its submodules) | cells | flops | after the changes |
   |---|---|---|---|
   | `pilark_cdr` (with `pilark_fll`) | 4 304 | 467 | 4 172, 451 flops |
   | `pilark_fll` | 1 480 | 282 | 1 464, 266 |
   | `pilark_seq` (with `pilark_trim`, `pilark_ther`, the loops) | 4 147 | 647 | 4 073, 647 |
   | `pilark_trim` | 1 664 | 280 | 1 664, 280 |
   | `pilark_ss_loop` (default parameters, one loop) | 179 | 28 | 167, 28 |
   | `pilark_codes` (with `pilark_thword`) | 2 946 | 339 | 2 912, 339 |
   | `pilark_thword` | 1 604 | 156 | 1 565, 156 |
   | `pilark_votes` | 2 765 | 206 | 2 627, 222 |
   | `pilark_regs` | 1 643 | 381 | 1 643, 381 |
   | `pilark_prbs_chk` | 891 | 53 | 891, 53 |
   | `pilark_decode` | 481 | 93 | 481, 93 |
   | `pilark_deser2` | 327 | 323 | 327, 323 |
   | `pilark_cdr_regs` | 266 | 58 | 266, 58 |
   | `pilark_logic`, whole (`synth -top`, as above) | 17 365 | 2 535 | 17 103, 2 535 |

   The modules under `pilark_logic` add up to 17 770; the whole is 405 fewer (constants and
   unused outputs across the modules). The changes kept, one commit each, each checked by Yosys's
   equivalence passes against the commit before where the registers stay the same
   (`equiv_make`, `equiv_simple -seq 5`, `equiv_induct -seq 5`, `equiv_status -assert` on both
   versions of the module, flattened; the check failed, as it should, on a copy with the
   integral's step moved by one bit), with the whole-logic count before and after and the
   module's tests run (nice 19, `-n 2`):

   - `pilark_votes`: the FIR votes' symbol counts (four counts of eight bits of `fir_q`) are the
     level-3 counts `top_n` of the cycle before, registered beside `fir_q` (16 flops): module
     2 765 to 2 627, whole 17 365 to 17 273 (-92; 16 flops more). Equivalence proven;
     tests/test_rtl_votes.py, test_rtl_lint.py, test_faults.py (the FIR sign fault's patch still
     applies) and test_rtl_reset.py passed (43).
   - `pilark_ss_loop`: the code's step of one as an up/down counter (each bit toggles whose lower
     bits are all 1 up or all 0 down) in place of an incrementer and a decrementer with a
     multiplexer: one loop 179 to 167, whole 17 273 to 17 214 (-59). Proven for `pilark_seq`;
     tests/test_rtl_seq.py and test_rtl_lint.py passed (26) once the toggles were a function (an
     `always_comb` loop over them failed Verilator's ALWCOMBORDER lint).
   - `pilark_cdr`: the vote's difference as twice the late count less the count of transitions
     (which the lock detector counts anyway), so no count of the early flags and no adder for the
     transitions: module 4 304 to 4 214, whole 17 214 to 17 176 (-38). Proven; tests/test_rtl_cdr.py
     and test_rtl_lint.py passed (251).
   - `pilark_fll`: the window's count error taken into `err_q` at the window's end, without the
     copy `hold_q` between (16 flops): nothing reads `err_q` but at `v1_q`, and two window ends are
     at least two cycles apart (reference edges through the synchroniser), so `v1_q` reads the
     same value; the enable with `en_i` in it, as `v0_q` has it. Module 1 480 to 1 474, 282 to 266
     flops; whole 17 176 to 17 159 (-17). Not a case for the name-matched equivalence check
     (`err_q` is written a cycle earlier); tests/test_rtl_cdr.py (its pinned flop count updated
     from 467 to 451 with the run in the docstring), test_rtl_cdr_logic.py and test_rtl_lint.py
     passed (276).
   - `pilark_thword`: the target's sum from one adder (va + vt or va - vt by the two signs, the
     subtrahend inverted with a carry in) and its sign from the sum's and the THER term's, not two
     negations before the adder: module 1 604 to 1 565, whole 17 159 to 17 149 (-10). Proven; tests/test_rtl_codes.py and test_rtl_lint.py
     passed (11).
   - `pilark_fll` again: `err_q` on `hold_q`'s own enable, the window's end alone, with no
     `clk_i` term in it (a copy taken at a window's end with `en_i` low is read by no `v1_q`: the
     next window's end writes it first): module 1 474 to 1 464, whole 17 149 to 17 103 (-46, much
     of it ABC's variation). tests/test_rtl_cdr.py, test_rtl_cdr_logic.py and test_rtl_lint.py
     passed (276).

   Together 17 365 to 17 103 generic cells (-262, 1.5 %), flops 2 535 to 2 535 (16 fewer in
   `pilark_fll`, 16 more in `pilark_votes`; the breakdown's last column is the modules rerun at
   the end, 17:10 to 17:12 UTC). The whole test suite (`nice -n 19 build/venv/bin/python -m pytest
   -q -n 2 tests`): 1 086 passed on 1520257 (17:05 to 17:09 UTC, before the last change) and
   1 086 passed on 84aa478 with this text (17:12 to 17:15 UTC). Far from the 12 000: these are the
   savings that rewrites without a change of behaviour found here, and ABC's result moves by
   some tens of cells for small equivalent rewrites, so the smaller ones are near that noise.
   Tried and not kept:

   - In `pilark_cdr`, one adder for each loop-filter sum with its power-of-two step taken with
     the vote's sign (25 and 26 bits, not 27): module 4 304 to 4 181, whole -88, and equivalence
     proven, but tests/test_rtl_cdr.py's test_a_swapped_sign_is_caught mutates the source line
     `if (late_v_q)       i_sum = i_sum - ki_step;`, which that form no longer has, and the tests
     stay as they are. With that line kept (two adders, 25 and 26 bits, the single adder only
     for the proportional sum) the module read 4 279 and the whole 17 367 (+2): no saving; a
     `unique if` on those lines changed nothing.
   - Counts as full adders (`pilark_pkg::fa3`), in place of `+`, in generic cells: `pilark_votes`'
     36 counts of eight bits as a full-adder `ones8` 2 765 to 2 875 (+110); `pilark_cdr`'s three
     32-bit counts as `pilark_pkg::ones32` 4 214 to 4 314 (+100). Generic cells favour `+` here
     where the flow's mapping favoured full adders (docs/logic.md, "Cells"), so neither way was
     changed on generic figures alone.
   - `pilark_regs`' arrays read by their index bits (TAP, THER, TRIM, TH at aligned bases):
     1 643 to 1 719 as an indexed select, 1 636 (-7) as an AND-OR of decoded indices; the trim's
     ±step as one adder, 1 664 to 1 659 (-5); in `pilark_cdr` the window's end as a bit test
     (+4), the vote sum's ±1 as toggles (+26), the lock thresholds' shifts at 18 and 19 bits in
     place of 27 (+52), |S| <= bound as two comparisons (+69). None kept.
   - Not tried: synchronous clears in place of the asynchronous resets (no generic cell fewer: a
     flop with either is one generic cell; the flow's inverter after each kit flop with a reset
     is what they would save, and the clears must hold from the first edge of a reset for the
     module benches as well); one transitions count shared between `pilark_cdr` and
     `pilark_votes` (their counts agree only on valid words after the first, with each module's
     own bubble test, and `pilark_votes` would need an input that its own bench does not drive);
     a time-shared adder in `pilark_fll`'s verdict stages, whose adders are one a stage for the
     1 GHz timing (its header, "Timing").

   Not merged: the six changes stand on branch `cells` (17e14fc) only, not in the logic the
   flow, the benches and CI ran: 1.5 % in generic cells is within the variation ABC shows for
   equivalent rewrites, and neither the flow's count nor the cdr, logic, lane and model benches
   were run on them. What the goal needs is a change of architecture, not rewrites (pending
   logic-cells).

7. **The forced codes in the registers that drive the codes** (2026-12-22, 19:57 to 20:25 UTC,
   branch `frc` from 29858f7; toward the goal of at most 12 000 cells after the flow's
   synthesis): a change of architecture, not a rewrite. Before it each frc register (TRIM[q],
   TH[q], TAP[s], IIR_M, IIR_RC) stored its forced value in `pilark_regs` (316 flops with a reset,
   each with its write enable) and a multiplexer per code in `pilark_codes` chose the forced or
   the adapted code. Now a forced code has no storage of its own: `pilark_regs` decodes the write
   once (a strobe per group, the array index, the value clamped and converted there) and the
   write loads the register that drives the code while the group's OVR bit is set: the threshold
   words' and the taps', IIR amplitude's and tau rank's registers of `pilark_codes`, and the
   trims of `pilark_trim` (the trims in effect, which the threshold-word engine reads). The
   threshold words and the trims take the port write through their existing write path (the
   engine's and the search's sampler decoder), so no second decoder of 20 was added. A write
   while the OVR bit is 0 is ignored (before, it was stored and took effect when the bit was
   set); setting the bit freezes the codes in effect; CTRL.restart and the start state keep
   every forced code, the trims included (docs/logic.md, "The sequencer", the Overrides
   paragraph). The flow's synthesis alone (`make -f $FLOW_HOME/Makefile
   DESIGN_CONFIG=flow/config.mk synth`, NUM_CORES 1, 38 to 40 s each): 16 681 cells (2 318 um^2)
   on 29858f7 (19:59 UTC), 15 236 (2 096 um^2) with the change (20:01 UTC), -1 445; the flops with
   a reset 1 398 to 1 082, the plain flops 1 137 both. A scratch copy with the forced storage
   removed and nothing in its place (not a design; measured before this attempt, not rerun) gave
   14 942: the load paths cost about 300 cells over it. Yosys generic cells (`synth -top
   pilark_logic` on the `read_slang` reading): 17 365 to 16 365, flops 2 535 to 2 219. Per module
   (the same synthesis with SYNTH_HIERARCHICAL=1, 20:05 to 20:07 UTC): `pilark_regs` 2 355 to 949,
   `pilark_codes` 1 512 to 1 088, `pilark_trim` 1 679 to 1 535, the unchanged modules within
   +-58 (docs/logic.md, "Cells"). A static timing of the two synthesised netlists (OpenSTA, slow
   Liberty, ideal clocks, no wires; not the flow's timing): the worst register-to-register setup
   slack on `clk_i` 209.7 ps before (in `pilark_cdr`) and 215.8 ps after (a THER loop's sum); the
   new write paths from the register port 451 ps (a threshold word), 483 ps (a trim) and 832 ps (a
   tap); `reg_rdata_o` 259.4 to 223.0 ps. Run on the RTL as committed (nice 5): the whole test
   suite, `build/venv/bin/python -m pytest -q -n 4 tests`, 1 100 passed (20:17 to 20:18 UTC; the
   13 new ones tests/test_rtl_frc.py's, on rtl/tb/tb_frc.sv in Icarus, a testbench since folded
   into rtl/tb/tb_cdr_logic.sv); the flow's synthesis
   again, 15 236 (20:17 UTC); the logic, cdr and reset benches at tt (`signoff sim
   signoff/pilark.toml logic --corner tt`, 20:18 to 20:19 UTC, 42 s; `cdr`, 20:19 to 20:21 UTC,
   1.7 minutes; `reset`, 20:16 UTC, on the same RTL but its comments), whose every `name = value`
   line of command.log is the same as in the clean-clone CI run of 62ad49d but the build and wall
   seconds (logic: 77 the same, 7 timing lines; cdr: 451 and 16; reset: 2 and 0): the forced
   codes are written by no case of these benches, and with every OVR bit 0 the code registers
   take the same codes at the same edges as before. Not run: the whole flow (placement, routing,
   the routed timing and its slacks), the logic and cdr benches at ss and ff, the lane, model and
   mismatch benches (the mismatch bench's replay of `pilark_trim` got the new ports tied to 0;
   its tests, tests/test_mismatch_bench.py, passed in the suite). Still 3 236 over the goal
   (pending logic-cells).

   The flow on main after this change was merged with the transistor clock divider (c189829;
   `signoff sim signoff/pilark.toml flow --corner tt`, 2026-12-22, 20:23 to 20:35 UTC, eight
   threads beside two other jobs of one to three processes): 15 236 cells after synthesis, every
   flow row met (setup +0.0337 / hold +0.0159 ns at the slow corner, +0.2050 / +0.0112 ns at the
   fast, 0 route violations); the whole flow 11.6 minutes wall and 44.4 user CPU-minutes; the
   detailed router 6.0 minutes wall and 37.5 CPU-minutes (user and system; violations 3 540, 341,
   155, 1, 0 over five passes). Before it, inside the clean-clone CI run of 62ad49d (the 16 681-cell
   logic, beside the other benches): the flow 18.0 minutes (1 080 s), the detailed router 10.9
   minutes wall and 40.3 CPU-minutes. The two runs had different work beside them, so the wall
   times are not a like-for-like comparison; the router's CPU fell by 7 %.
   With the two-level tap rules merged as well (15 790 cells), inside the clean-clone CI run of
   303d797 (2026-12-22, 22:37 to 23:14 UTC, beside the other benches, as the run of 62ad49d): the
   flow's steps 18.6 minutes (1 114 s, 1 080 s in that run), the detailed router 11.6 minutes and
   43.1 CPU-minutes (violations 3 456, 400, 282, 14, 0): no faster; setup +0.0253 / hold +0.0263 ns
   at the slow corner, +0.2093 / +0.0127 ns at the fast, 0 route violations.

### The gap that is left

Bounds from the flow's synthesis alone (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
synth` on scratch copies of the RTL of 29858f7, one thread, 2026-12-22, 19:57 to 20:20 UTC; each
copy a measurement of what a part costs, not a design):

| copy of the RTL of 29858f7 | cells | against 16 681 |
|---|---|---|
| as it is | 16 681 | 0 |
| ABC's area script (ABC_AREA=1) in place of its speed script | 16 937 | +256 |
| every asynchronous reset made synchronous (the same clear, in the D logic) | 17 922 | +1 241 |
| the forced-code storage held at its reset values (the bound of attempt 7) | 14 942 | -1 739 |
| the clock recovery's phase-detector flags replaced by one gate each (the bound of sharing them with pilark_votes) | 16 418 | -263 |
| the register read multiplexer removed (reg_rdata_o 0; Yosys then also removes what only the reads observe) | 15 620 | -1 061 |

Per module, the same synthesis with SYNTH_HIERARCHICAL=1 on 29858f7 (18 805 in all, ABC per
module): pilark_cdr 2 736, pilark_fll 1 838, pilark_regs 2 355, pilark_votes 2 174, pilark_trim
1 679, pilark_codes 1 512, pilark_thword 1 369, the ten pilark_ss_loop 2 377 (235 to 250 each),
pilark_seq 715, the four pilark_ther 100, pilark_prbs_chk 733, pilark_decode 549, pilark_deser2 333,
pilark_cdr_regs 286. After attempt 7, 3 236 cells remain over the goal. No single part left is
that large: the read multiplexer (about 1 000 by its bound; the register map reads every code
back, as the README states it), the shared phase-detector flags (about 260 at most), one
register stage fewer in pilark_deser2 (80 flops, not tried), and one step unit shared by the
eight slice loops in place of eight (an estimate of 400 to 600 from the loops' 237 cells each, not
tried: it moves each loop's step by up to seven cycles, into the 8 cycles of slack of the windows'
33-cycle wait, and with it the closed-loop trajectories, so the benches' figures would not stay the
same by construction). Together these reach about 14 000, not 12 000; the rest would need fewer
functions (a trim that searches one sampler at a time, 20 times longer, against the settle row;
fewer parallel loops), which the goal's condition (every logic bench and cdr bench figure the same
or better) excludes. logic-cells stays pending with attempts 4, 6 and 7 and this bound.

Not tried: moving signal routing off M2 (the lowest routing layer of the kit's platform) or
other per-layer capacities of global routing, which would change the guides that the detailed
router follows but not its two full passes.
