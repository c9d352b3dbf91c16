# The logic's own 500 MHz: clk_i from a divider that exists

pilark_logic's clk_i has no designed source (docs/failures.md, "Logic: clk_i has no designed
source"; signoff/pending, logic-clock-source): the benches drive it beside clk_1g_i from one ideal
source, and the constraints time the crossings between the two on coincident rising edges.

## Attempt 1: a divider by 2 of clk_1g_i inside pilark_logic (not merged)

Built on branch `clkdiv` (0049d4b, from 07c4e35), 2026-12-22, 17:40 to 18:35 UTC.

- The divider: two flops on clk_1g_i, a toggle `clk_t_q` and clk_i's own flop taking
  `rst_1g_n && !clk_t_q`, both cleared by clk_1g_i's synchronised reset; clk_i low through the
  reset, its first rising edge on the third clk_1g_i rising edge after rst_ni rises; the clk_i
  side's reset one flop cleared by rst_1g_n. clk_i's flop written with a blocking assignment, so
  that in Verilator and Icarus the clk_i flops read the clk_1g_i flops' values from before the
  coincident edge (with a non-blocking one pilark_deser2 paired the words one clk_1g_i period
  early: a test on that branch shows it). A first form, one toggle flop whose QN fed its own D and
  an inverter to the tree, stopped the flow's clock-tree step (signal 11); the cause inside the
  tool was not looked for.
- The constraints: `create_generated_clock -name clk_i -source [get_ports clk_1g_i] -divide_by 2
  [get_pins {clk_i$_DFF_P_/Q}]`, no false or multicycle path.
- The benches drive clk_1g_i only and wait on the logic's clk_i (the cocotb side, tb_words,
  tb_seq, tb_cdr_logic, tb_reset; Verilator with `--x-initial-edge`, without which clk_i's flops
  kept 0 until its first edge). Against the clean-clone CI run of 4711506 at tt: the logic bench's
  77 figures and the cdr bench's 451 the same, the reset bench 0 of 298 output bits unknown;
  the whole test suite passed (1090). Generic Yosys cells 17,365 to 17,368.
- The flow (`signoff sim signoff/pilark.toml flow`, that branch, 1162 s beside other benches):
  setup -0.058 ns at the slow corner and hold -0.032 ns at the fast one (the run of 4711506:
  +0.054 and +0.011), hold +0.023 slow and setup +0.194 fast, 16,724 cells, 0 route violations.
  The flow builds one tree a clock and does not balance them: clk_1g_i's flops are clocked at 175
  to 242 ps and clk_i's at 790 to 934 ps at the slow corner (96 to 147 against 444 to 529 ps at
  the fast); the hold repair stopped short on the clk_1g_i to clk_i crossings (worst pilark_fll
  `state_o` to `fll_done_q`, -32 ps) and its delay buffers inside pilark_fll's own paths took
  58 ps of setup (`coarse_o[1]` to `coarse_o[3]`).

Not merged: it would miss the specification's rows flow_setup_slow and flow_hold_fast, which the
logic meets with the bench-driven clk_i. What it needs: the two trees balanced (the flow's clock
tree told that clk_i's tree continues clk_1g_i's, or clk_1g_i's flops delayed to clk_i's
insertion), or crossings that do not rest on coincident edges (a clk_1g_i register stage on the
clk_i side's inputs from the 1 GHz domain and the other way).

## Attempt 2: a divider by 2 in transistors inside the shared word-clock divider

Built 2026-12-22, 19:50 to 20:15 UTC, on branch clk500 from 29858f7.

- The divider: `wordclk` (circuits/wordclk.sp, "The logic's 500 MHz") gets a third flop D3, the
  cell's own `wordclk_ff` on the counter's clock ck, whose input is D3 xor (D1 and not D2): it
  toggles on the ck edge on which D2, the flop behind clk1g, rises. Its qb drives IH, matched to
  clk1g's IG (3 pmos / 2 nmos fins, one {cwire}, the same bench load: 2 + 2 fins of gate and ten
  {cwire}), onto a new port `clk500` (ports `clk fra frb clk1g clk500 vdd vss`), which is
  pilark_logic's clk_i. No reset: D3's power-up state picks which clk1g rises clk500 rises on,
  and pilark_deser2 pairs two consecutive words in time order whichever it is. Nothing in the
  logic changed (generic Yosys cells 17,365, the same RTL).
- The gating: a first cut with a NAND2 of D1.q and D2.qb and a mux of two transmission gates left
  clk500 8.08 ps after clk1g at tt (the toggle gate joined D3's input node to D3.qb while it
  switched). Then a NOR2 of D1.qb and D2.q, an inverter and a mux of two clocked inverters, one
  from D3.q and one from D3.qb, so that D3's outputs carry the gate loads that D2's do. D3's
  input settles 72.8 / 100.3 / 56.0 ps after ck rises at tt / ss / ff, within the 250 ps period.
- The bench (pilark/benches/deser.py): D3 starts at D1 xor D2 in the four start states' runs
  (both levels, each with clk1g low and high; no run added); each clk500 rise after the 2 ns
  settle paired with the nearest clk1g rise (`pair_clocks`), its skew, clk500's period, a count
  of rises missing or extra against one on every other clk1g rise, and D3 checked to toggle on
  every rise of D2. New project rows: deser_clk500_skew (|skew| at most 10 ps, the constraints'
  hold uncertainty), deser_clk500_edges (0) and deser_clk500_count (at least 16 rises).
- Figures (signoff sim of the deser bench at tt, ss and ff, one after the other at nice 5,
  schematics, 2026-12-22, 19:59 to 20:02 UTC, 43 / 44 / 58 s wall): skew -0.030 to +0.020 ps
  over the three corners (tt +0.002 to +0.005, ss -0.030 to -0.029, ff +0.017 to +0.020), 19
  clk500 rises a corner, 0 missing or extra, period 1999.8 to 2000.4 ps; bit errors 0 of 288 and
  misaligned words 0 of 36 at every corner, as in the clean-clone CI run of 62ad49d; the
  divider's energy per word 16.5 / 14.3 / 19.6 fJ (13.4 / 11.6 / 15.9 in that run); the deser4
  energy per decision within 0.25 % of that run; the twenty deser4's outputs change 3.3 to 5.3 ps
  earlier after clk1g (452.8 ps at ff to 689.6 ps at ss; 456.5 to 694.6 in that run), since clk1g
  leaves 3.3 to 5.3 ps later with D3's clock gates on ck and ckb and the NOR on D2.q.
- The constraints (flow/pilark_logic.sdc): the header says where clk_i comes from; the measured
  skew is clk_i's source latency, rounded outward to -0.1 ps early and +0.1 ps late; the
  uncertainty (20 ps setup, 10 ps hold) stays, now for the two drivers' mismatch and the clocks'
  wires to the logic, which the bench does not simulate. OpenSTA 3.1.0 read the two latency
  lines on a two-flop test design and applied them (+0.1 ps at the capture edge of a hold check,
  -0.1 ps at that of a setup check); the flow itself has not run on them. Its design is the one
  the main tree's flow runs timed (two clock ports with coincident edges, a tree each), with
  0.1 ps more pessimism on each side of the crossings' checks.

Tests: the whole suite (`pytest -n 4 tests`, 1095 passed, 89 s) on the branch. The flow
(`signoff sim signoff/pilark.toml flow --corner tt`) on main after the merge of this branch and of
the forced codes' change (c189829, the 15,236-cell logic; 2026-12-22, 20:23 to 20:35 UTC, 11.6
minutes and 44 user CPU-minutes beside two other jobs): setup +0.0337 ns and hold +0.0159 ns at
the slow corner, setup +0.2050 ns and hold +0.0112 ns at the fast one, 0 route violations: every
flow row met on these constraints. Taken: the design fault leaves signoff/pending. The skew is
of identical devices on equal loads with no mismatch (ASAP7 has no mismatch models) and no
route. The margin runs with D3 (`signoff sim benches/deser.toml deser_margins --corner ss`, `make
deser`'s configuration, nice 5, 2026-12-22, 20:10 to 20:15 UTC, 275 s wall, 32 runs): frame setup
78.1 ps, frame hold 91.8 ps, data setup 68.4 ps, data hold 82.0 ps (80.1 / 91.8 / 62.5 / 78.1 ps
in circuits/deser4.sp's figures, from the deck before its last changes, so not a like-for-like
comparison); tt and ff not run.

