# Pilark logic: ports, word layout and the model's interface

The SystemVerilog `pilark_logic` (`rtl/`) takes the twenty samplers' decisions at 1 GHz from the
twenty `deser4`, trims the samplers' offsets, adapts the taps and thresholds, checks PRBS7 and
hands out 64-bit Gray-decoded words at 500 MHz. The register map is one table,
`pilark/logic/regmap.py`, from which `rtl/pilark_regmap_pkg.sv` is generated; the logic, the benches and
the datasheet all read that table.

## Clocks and reset
- `clk_1g_i`: the deserialisers' 1 GHz word clock; the input words are captured on its rising edge.
- `clk_i`: the 500 MHz main clock, from the same source, its rising edges aligned with every other
  rising edge of `clk_1g_i`. Everything but the input capture runs on it.
- `refclk_i`: the clock recovery's reference clock (156.25 MHz nominal, asynchronous to both
  clocks), read only by the frequency acquisition's two-flop synchroniser on `clk_1g_i`
  ("Frequency acquisition (pilark_fll)").
- `rst_ni`: asynchronous, active low, released at any time: `pilark_logic` has one reset
  synchroniser per clock (`pilark_rst_sync`: asynchronous assertion, de-assertion through two
  flops), and no other flop sees `rst_ni`. The logic leaves reset just after the second rising edge
  of `clk_i` after `rst_ni` rises: a register write taken on the first `clk_i` edge after the
  release is lost (it lands while the register block is still in reset): the benches
  (`pilark.logic.training`, `rtl/tb/tb_seq.sv`) wait four rising edges of `clk_i` before the first write.

## Input words (at 1 GHz)
A 1 GHz word carries 16 consecutive symbols, index `i = 0..15` in time order (symbol `i` of word
`w` is symbol `16 w + i` of the stream). Symbol `i` is decided by slice `s = i mod 4` (a = 0 ..
d = 3) as that slice's decision `j = i div 4` of the word (deser4 output `q_j`, `q0` earliest).

The logic aligns no input word: the twenty `deser4` form their words in step. One word-clock
divider (`wordclk`) shared by the twenty makes the word frame, and each `deser4` retimes it into its
own clock phase, so all twenty take the same four decisions of their slices whatever state the
divider powers up in; `clk_1g_i` is the divider's `clk1g`. The twenty words change 453 to 690 ps
after its rising edge at the three corners (the deser bench on the schematics, working tree,
2026-12-20: two `deser4` simulated, the other phases from their offsets; the timing is in the
headers of the `wordclk` and `deser4` cells), so each edge takes the word that settled 310 ps or
more before it and that stays 453 ps or more after it, before the logic's own clock latency.

| port | width | bit | meaning |
|---|---|---|---|
| `therm_i` | 48 | `3 i + (k - 1)` | thermometer bit `u_k` of symbol `i` (`k` = 1 bottom, 2 middle, 3 top data sampler): 1 when the sampler's input is above its threshold |
| `err_i` | 16 | `i` | error sampler of slice `i mod 4` at symbol `i`'s sampling instant: 1 when above its threshold |
| `edge_i` | 16 | `i` | edge sampler of slice `i mod 4`, half a UI before symbol `i`'s sampling instant (the transition from symbol `i - 1` to `i`): 1 when above its threshold |

## Codes (outputs, static CMOS levels to the analog lane)
Sampler number `q = 5 s + w`, with `w` = 0 bottom, 1 middle, 2 top data sampler, 3 error, 4 edge.

| port | width | meaning |
|---|---|---|
| `cal_o` | 1 | CTLE inputs shorted to their common mode (offset trim) |
| `ctle_rd_o`, `ctle_cd_o` | 3 + 3 | CTLE R and C DAC codes (a register: set by the model bench, not adapted) |
| `tap_o` | 24 | slice `s`'s first-tap code at `[6 s +: 6]` |
| `th_sign_o` | 20 | sampler `q`'s threshold sign at `[q]`: 1 for a positive threshold |
| `th_mag_o` | 120 | sampler `q`'s threshold magnitude at `[6 q +: 6]` |
| `iir_m_o`, `iir_r_o`, `iir_c_o` | 6 + 3 + 3 | IIR amplitude, R (coarse) and C (fine) codes |
| `dco_coarse_o` | 6 | the oscillator's coarse code, bit `k` to its `c_k` (register CDR_CODE.coarse, held) |
| `dco_fine_o` | 8 | the oscillator's fine code, bit `k` to its `f_k` (the clock recovery's loop; CDR_CODE.fine_start while it holds) |

A threshold word is sign and magnitude: the signed code `v = -63..63` gives sign `v > 0` and
magnitude `|v|`. The word sent to a sampler is the code nearest the adapted threshold plus that
sampler's trim, added in volts ("The sequencer", thresholds sent).

## Data and status outputs (at 500 MHz)
- `data_o[63:0]`: 32 symbols (two 1 GHz words, the earlier one in symbols 0..15), symbol `m` at
  `[2 m +: 2]` as `{MSB, LSB}`; Gray PAM4 from the thermometer bits: MSB = `u2`, LSB = `u1 ^ u3`.
  A bubble (a thermometer code that is not 000, 001, 011 or 111 read as `u3 u2 u1`) is decoded by
  the same rule and counted.
- `data_valid_o`: `data_o` holds a new word.
- `prbs_lock_o`, `prbs_err_o[15:0]`: the PRBS7 checker on the decoded bit stream (MSB first, then
  LSB, symbol by symbol); the error count saturates.
- `cal_done_o`: offset trim, the first pass of every adaptation phase and the eye check finished,
  the sequencer in its done state, with `fail_o` 0.
- `fail_o` (STATUS.fail), live: a code saturated, a phase timed out or the eye check found a
  closed eye in this pass, or the wait for the clock recovery's lock is past its time-out now;
  the causes are in register FAIL, sticky until a restart (FAIL.to_cdr stays set as the record
  after the lock has come and `fail_o` has fallen: "The sequencer").
- `cdr_lock_o`: the clock recovery's lock detector (CDR_STATUS.locked; "Clock recovery
  (pilark_cdr)").
- Register port on `clk_i`: `reg_we_i`, `reg_addr_i[7:0]`, `reg_wdata_i[15:0]`, `reg_rdata_o[15:0]`
  (read combinationally from registers). Every code can be read and overridden.
- After reset the outputs are known: codes at their start values (`cal_o` 1, taps 0, thresholds
  0, IIR amplitude 0, IIR tau rank 39, which is {r, c} = {7, 2}), CTLE rd 7, cd 4, the
  oscillator's coarse code 20 and fine code 128 with `cdr_lock_o` 0; `data_valid_o` is high after
  the fourth rising edge of `clk_i` after the release (Icarus, 2026-12-19, release between edges).
  The reset bench read 0 of the 298 output bits X or Z after the release
  (`python -m pilark.benches.reset`, working tree, 2026-12-20, with the clock recovery's ports).

## The model's side (pilark.model.decide)
The benches close the logic's loops around the NumPy model, one 1 GHz word at a time: on each
rising edge of `clk_1g_i` they read the code outputs, ask the model for the next 16 symbols'
decisions of all twenty samplers at those codes, and drive `therm_i`, `err_i`, `edge_i`.

## Modules (`rtl/`, one a file)

| Module | What it does |
|---|---|
| `pilark_pkg` | widths, constants (averaging, time-outs, start values), the sequencer's state enum |
| `pilark_tables_pkg` | generated by `pilark/logic/regmap.py --tables` from `pilark.model.stated`'s DAC tables: threshold DAC volts, T(c), the eye check's E(c), the tau-sorted IIR index |
| `pilark_regmap_pkg` | generated from `pilark/logic/regmap.py`: addresses, fields, reset values |
| `pilark_rst_sync` | reset synchroniser of one clock (asynchronous assertion, two-flop release) |
| `pilark_deser2` | final 1:2 deserialiser: a two-word shift register on `clk_1g_i`, read on `clk_i` |
| `pilark_decode` | thermometer to Gray (registered `data_o`), bubble flags and the saturating bubble count; the decisions by symbol for the loops as wires |
| `pilark_prbs_chk` | PRBS7 checker: self-synchronised lock, then a local LFSR; saturating error count |
| `pilark_votes` | per-cycle statistics for the loops (trim ones, the threshold votes and the eye check's counts as wires; the sign-sign votes of the data-instant or the edge-based tap rule registered twice) |
| `pilark_ss_loop` | one sign-sign loop (code 0..63, settled and saturated flags, background dead band); its window sum can be lent as a counter while the loop does not step |
| `pilark_ther` | THER of one slice: coarse phase, then tracking |
| `pilark_trim` | offset trim of the 20 samplers (binary search, check window): a counter a sampler (ten of them lent by the loops), one shared unit that decides and updates the samplers in turn; its trim registers are the trims in effect, forced ones (OVR.trim, TRIM[q]) included |
| `pilark_seq` | the sequencer: phases, windows, time-outs, failure causes |
| `pilark_thword` | the threshold-word engine: one pipeline for the 20 samplers in turn, the code nearest adapted + trim in volts (T, E and the DAC's volts from ROMs, a radix-8 search over the DAC's midpoints) |
| `pilark_codes` | overrides (the forced codes are these registers, loaded by a frc write), the threshold words' registers (written by `pilark_thword`, a tie keeps the word), the tau rank to {r, c}, registered code outputs |
| `pilark_regs` | the register block (a frc write decoded once into a strobe per group, the index and the clamped value, for the register that holds the code) |
| `pilark_cdr` | the clock recovery: phase detector on symmetric transitions, PI loop with a sigma-delta onto the oscillator's fine code, the coarse code held, lock detector |
| `pilark_logic` | the top |

Compile order: `pilark.benches.reset.RTL_SOURCES` (packages first). Icarus (`iverilog -g2012`),
Verilator (`--lint-only -Wall`, clean with no waiver beyond the packages' unused constants) and
Yosys (`read_slang`) read the same files.

The 1:2 deserialiser: on every `clk_1g_i` edge the input word moves into `word1` and the previous
one into `word0`; each `clk_i` edge (which coincides with every other `clk_1g_i` edge) takes
`{word1, word0}`, two consecutive words in time order, as an ordinary single-cycle path of one
`clk_1g_i` period. Which two words pair up depends on the `clk_i` phase alone; nothing downstream
depends on it (the PRBS checker and the loops keep three symbols of history across words).

## Timing

`clk_i` (2 ns at the ring's 4 GHz) and `clk_1g_i` (1 ns) come from one source, the ring the
clock recovery steers, with coincident rising edges, so the constraints declare both clocks at
time 0 and leave the paths between them timed (no false path, no multicycle): `word0`/`word1`
(clk_1g_i) to the 160-bit pair register (clk_i), and between `pilark_fll` (clk_1g_i) and
`pilark_cdr` / `pilark_cdr_regs` (clk_i) both ways, single flop-to-flop paths of one `clk_1g_i`
period. The flow times them at 970 and 1940 ps (4.12 GHz at the ring), above every code the
frequency acquisition presents ("Frequency acquisition (pilark_fll)"): the routed logic met it
with +50.9 ps of setup slack at the slow corner, on the count error's 16-bit increment in
`pilark_fll` (signoff sim flow, working tree, 2026-12-21 15:17 to 15:52 UTC, before the fine
search's K28 table: the project overview, "The logic through the OpenROAD flow"). Everything else is on `clk_i` with registered
stages: the decode (`data_o` and the bubble flags' count registered; the loops' statistics are
counted straight from the pair register), the bubble count (the registered count delayed a cycle,
then added), the PRBS comparison (64 bits counted and registered, delayed a cycle, then the
count), the votes (the trim ones, the threshold votes and the eye check's counts go as wires into
the registered window sums; the tap votes: the voting flags with the bits they compare
registered, then the 32-symbol counts registered), the loops (a registered 12- or 14-bit window
sum; the step decision, in the cycle after the window's last counting cycle, reads only that
register), the threshold-word engine (below: a ROM read and a comparison never in one cycle)
and the registered code outputs. `reg_rdata_o` is a combinational read of registers from
`reg_addr_i`. The longest path of the generic-gate netlist (Yosys `synth -flatten`, then `abc -g` with two-input
gates and muxes, `ltp -noff`, working tree, 2026-12-19 23:47 UTC) is 39 gates, from the pair
register through the threshold vote's count into a THER loop's window sum; 12 525 cells, 2 035
of them flops (`make synth`: 12 550 cells; 30 167 and 2 938 before the engine was shared). The
routed logic's timing is the flow's (the project overview, "The logic through the OpenROAD flow").

Registers without a reset: the data path's registers (`pilark_deser2`'s words and pair,
`data_o`, the PRBS error counts, the tap votes), the threshold-word engine's pipeline, and every
window sum (the loops', the trim's), which the start state and the first WaitCycles of every
window clear; and the registers that the sequencer clears at every edge anyway ("Cells"): the
loops' codes and flags, the THER coarse phase's, the IIR pacing flags and the eye check's
verdicts (the start state, which the reset sets) and the window and phase timers (`restart_i`,
high from the reset on). Every other register that holds a code, a count of a register, a
state or a flag has its reset, and the code outputs are at their start values from the reset on
(the engine writes no word in the ThPipe cycles after it).

## Cells

The forced codes held in the code registers ("The sequencer", the Overrides paragraph; 2026-12-22):
the flow's synthesis (`flow/run.sh`'s synthesis step alone: `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk synth` with NUM_CORES 1, the stock asap7 platform, slow Liberty)
maps the flat logic onto 15 236 cells (2 096 um^2; working tree on 29858f7, 20:01 UTC, and the same on the RTL as committed, 20:17 UTC), against
16 681 (2 318 um^2) for 29858f7 in the same kind of run (19:59 UTC): 1 445 fewer. The flops with a
reset (DFFASRHQNx1) went from 1 398 to 1 082, the 316 of the forced storage that `pilark_regs`
held (TRIM and TH 20 x 7 bits each, TAP 4 x 6, IIR_M and IIR_RC 6 each); the plain flops
(DFFHQx4) stayed at 1 137; INVx1 2 456 to 2 432, BUFx2 1 028 to 900. The goal of at most 12 000
cells is not met (3 236 over). A scratch copy of 29858f7 with that storage removed and nothing
in its place (the frc registers held at their reset values: not a design, measured in the same
kind of run before this change, not rerun here) gave 14 942: this design's load paths, hold
multiplexers and single write decode cost about 300 cells over it. Yosys generic cells
(`yosys -p "read_slang <rtl/ in pilark.logic.rtl.RTL_SOURCES order> --top pilark_logic; synth
-top pilark_logic; stat"`, the same two RTLs, 19:59 and 20:02 UTC): 17 365 cells, 2 535 of them
flops (`$_*DFF*_` cells), before; 16 365 and 2 219 after.

Per module, from the same synthesis with the hierarchy kept (`SYNTH_HIERARCHICAL=1` on that
command, 2026-12-22 20:05 to 20:07 UTC, each module on its own boundary, its submodules not
included; that run stops after writing its statistics, at the constraints' reference pin (the
clock pin of `cal_o`'s flop in `u_codes`, which the kept hierarchy names differently), and
nothing but its statistics was used):

| Module | 29858f7 | forced codes in the code registers |
|---|---|---|
| `pilark_regs` (the register block) | 2 355 | 949 |
| `pilark_codes` (the code registers, overrides, tau ROM) | 1 512 | 1 088 |
| `pilark_thword` (the shared threshold-word engine) | 1 377 | 1 369 |
| `pilark_trim` (ten own counters, the serial unit, the trims) | 1 679 | 1 535 |
| `pilark_seq` (sequencer, ten loops with THER's) | 2 782 | 2 783 |
| `pilark_votes` | 2 182 | 2 155 |
| `pilark_prbs_chk` | 710 | 768 |
| `pilark_cdr` (the clock recovery's loop and lock) | 2 736 | 2 736 |
| `pilark_fll` (its frequency acquisition) | 1 825 | 1 798 |
| `pilark_logic` (with `pilark_deser2`, `pilark_decode`, `pilark_rst_sync`, `pilark_cdr_regs`) | 1 083 | 1 086 |
| total | 18 241 | 16 267 |

The modules whose RTL did not change (`pilark_prbs_chk`, `pilark_fll`, `pilark_votes`) moved by
+58, -27 and -27: ABC's variation between the two runs. `pilark_trim` came out 144 smaller
although it gained the load path (its trims' registers now in their own block, apart from the
search's state; not analysed further).

Earlier (2026-12-20), before the clock recovery: the flow's synthesis (the same command) mapped
the flat logic of the working tree (2026-12-20 05:29 UTC) onto 11 736 cells (1 678 um^2), against 12 719
(1 799 um^2) for the RTL of a374b90 (the same run, 04:37 UTC) and 30 568 before the
threshold-word engine was shared. Of the 11 736, 1 893 are flops (822 DFFASRHQNx1, the kit's only
flop with a reset, and 1 071 DFFHQx4; 1 049 and 988 before), 1 483 are INVx1 (1 961 before) and
729 BUFx2 (886). No port, register or reset value changed, and none of the changes moves an
output at any `clk_i` edge after the reset's release: the RTL of a374b90 and this one side by side
in Icarus on the same inputs, every output port compared at every `clk_i` cycle after the release
(a bench outside the repository, 2026-12-20 05:37 to 05:52 UTC), differed in no cycle: random
decisions with random register reads and writes and asynchronous resets (four runs of 3 000 to
12 000 cycles, 9 resets in one of them), and the lane of `rtl/tb/tb_seq.sv` in closed loop (12 000
cycles with the data-instant tap rule, through the first pass and the background adaptation;
10 000 with the edge-based rule). The same bench found the deliberate FIR vote sign slip of the
fault check (a changed output from about cycle 1 000 on). The logic bench's six cases on the model
(`signoff sim signoff/pilark.toml logic --corner tt`, 05:37 UTC) gave the same code traces and
figures, word for word, as its run of 00:40 UTC. The changes:

- The kit's flop with a reset has an inverted output only, so Yosys puts an inverter after each
  one whose output a port or the logic needs as it is. The code registers of `pilark_codes` (taps,
  threshold words, IIR codes, tau rank; not `cal_o`, whose flop the constraints name as a
  reference pin) and the trims of `pilark_trim` hold the complements of their codes and reset to
  the complements of the start values: the flop's inverted output is the code (the code registers
  alone: 168 cells fewer, on the RTL of a374b90).
- Registers that the sequencer clears synchronously anyway have no asynchronous reset and map
  onto the plain flop: the ten loops' registers (`pilark_ss_loop`: code, direction, reversals,
  saturation count and flag, the background's pending crossing), the THER coarse phase's flags,
  the IIR pacing flags and the eye check's verdicts, which the start state clears at every edge
  (the reset sets that state and the synchroniser holds it for at least two `clk_i` edges after
  `rst_ni` rises), and the window and phase timers, which `restart_i` clears (high while the votes
  are not valid, from the reset on). So these registers reach their reset values at the first
  `clk_i` edge of a reset, not at its start, and hold them at its release; the code outputs, the
  state, FAIL and every register of the map keep their asynchronous reset (168 cells fewer alone).
- Counts of ones and some sums are written as full adders (`pilark_pkg`: `fa3` and the `ones` and
  `add` functions; a count of 2^k - 1 bits is the counts of its halves through a ripple adder whose
  carry in is the odd bit). The adder tree that Yosys builds for a sum of single bits and its
  parallel-prefix adders leave an inverter after most outputs of the kit's full- and half-adder
  cells, which are inverted: a count of 64 bits between registers, synthesised alone by the same
  flow, took 204 cells of logic from `+` and 143 as full adders. Used for the PRBS error count (64
  bits), the bubble count and the IIR votes (32 bits), the trim's own window counters, the PRBS and
  bubble counters' sums, and the IIR loops' window sums, whose votes come from registers.
- Fewer bits registered at the same cycles: the PRBS checker registers the count of the 64
  comparison errors and delays it a cycle (in place of the 64 error flags, then their count), the
  decoder the bubble count likewise (in place of 32 flags); the tap votes' first stage registers
  the voting flags, the reference bits and 34 polarities (98 bits) in place of three agreement
  flags and the voting flag of each of the 32 symbols (128). The trim unit's first decision of a
  pass selects one of the twenty majorities it registers anyway, not one of twenty 9-bit counts.

Tried and not kept: the THER and FIR loops' window sums as ripple adders as well gave 11 613
cells (05:06 UTC), but lengthen the longest path: a static timing of the synthesised netlists
(OpenSTA, slow Liberty, ideal clocks, no wires; the worst register-to-register setup slack) gave
127 ps on a THER loop's sum, against 289 ps for the RTL of a374b90 and 336 ps for this one.
Complementing the register block's forced codes, the bubble count, the PRBS flags and the
engine's midpoints as well moved the count by +33 and +39 cells: on changes this small ABC's
mapping moves the count by tens of cells either way (keeping `cal_o` a plain register alone gave
+53).

The flat netlist has no modules, so the count per module in that work was from a second synthesis with the
hierarchy kept (`SYNTH_HIERARCHICAL=1` on that command, working tree, 2026-12-20 05:32 UTC; each
module synthesised on its own boundary, 12 740 cells in all; the modules below the top that Yosys
flattened into their parents are counted there), against the same run on the RTL of a374b90
(05:21 UTC):

| Module | Cells (hierarchical) | RTL of a374b90 (same kind of run) |
|---|---|---|
| `pilark_codes` (the code registers, overrides, tau ROM) | 1 530 | 1 590 |
| `pilark_thword` (the shared threshold-word engine) | 1 428 | 1 403 |
| `pilark_seq` (sequencer, ten loops with THER's) | 2 712 | 2 846 |
| `pilark_trim` (ten own counters, the serial unit) | 1 678 | 1 975 |
| `pilark_votes` | 1 947 | 2 060 |
| `pilark_regs` | 2 015 | 2 064 |
| `pilark_prbs_chk` | 702 | in `pilark_logic` |
| `pilark_logic` (with `pilark_deser2`, `pilark_decode`, `pilark_rst_sync`; and `pilark_prbs_chk` in the run of a374b90) | 728 | 1 607 |
| total | 12 740 | 13 545 |

A fifth of the cells are still inverters and buffers (2 278: 1 491 and 787; 2 891 before): the
half- and full-adder cells' inverted outputs, the 822 flops with a reset, and ABC's speed
mapping, which buffers fanout. The goal of at most 12 000 cells is met, 264 under it, by that
RTL; with the clock recovery in `pilark_logic` the same synthesis gave 13 701 ("Clock recovery
(pilark_cdr)"): the goal is not met.

`make synth` (Yosys generic cells, not the flow's mapping; working tree, 2026-12-20 11:30 and
11:57 UTC): 14 560 cells, 2 098 of them flops (cells of a `$_*DFF*_` type), before the clock
recovery's delay cut, the acquisition gears and the sequencer's wait for the lock; 14 549 and
2 043 after them (the vote stage's 64 flag flops and one valid flop gone; the gear flop,
CDR_ACQ's 7 bits and the sequencer's wait added).

## The threshold-word engine (`pilark_thword`)

One pipeline serves the 20 samplers in turn, one a cycle (a round of ThRound = 20 cycles): in
the cycle its turn comes, the sampler's THER and trim in effect and the eye-check flag are taken
into the pipeline, and ThPipe = 5 cycles later its word is written into its code register in
`pilark_codes`. Stages: S0 the ROM T or E of THER (or THER itself for the error sampler, 0 for
the middle data and edge samplers) and the trim's magnitude; S1 the ROM `vth_mv10` of both; S2
the signed sum in volts, its magnitude doubled; CH the upper three bits of the word's magnitude,
by comparing against the seven constant midpoints `vth_pair(8 j)`; RL the ROM reads of the
seven midpoints inside that octave; CL the lower three bits (counting the midpoints below the
target), combinational into the code register. The word is the code nearest the target (a tie
to the smaller magnitude), except that on an exact tie the code in effect stays if it is the
upper one: the rule of the earlier one-code-a-cycle search, which stopped on a tie from either
side (without it, a THER step of one code moved the error word of the logic bench's offsets
case by two codes, 42 to 44, on every step, and the codes never settled). A change of THER, a
trim or the eye check at a clock edge is in every word after ThLatency = ThRound + ThPipe = 25
edges (`tests/test_rtl_codes.py` measures 24 to 25 on the RTL), so the loops' windows discard
WaitCycles = ThLatency + 8 = 33 cycles after a step (8 before the engine was shared).

The trim's serial unit (`pilark_trim`) follows the engine's round robin: in the 20 cycles after a
trim window's step it updates the sampler that the engine takes next, so that each new trim is
in its word within the same ThLatency. Ten of the trim's 20 window counters are the window sums
of the loops that do not step in the trim phase (the FIR, THER and IIR loops, lent as counters:
`pilark_pkg::TrimLent`); the THER loops' sums also count the error samplers' ones for the
threshold coarse phase, and in the eye check the FIR and THER loops' sums count the level-3
decisions and those with the error bit 0.

## Running it

    verilator --lint-only -Wall --top-module pilark_logic <RTL_SOURCES>
    TMPDIR=/tmp yosys -p "read_slang <RTL_SOURCES> --top pilark_logic; synth -top pilark_logic; stat"
    build/venv/bin/python -m pilark.benches.reset DIR          # the reset bench (Icarus)
    build/venv/bin/python -m pytest -q tests/test_regmap.py tests/test_rtl_*.py
    build/venv/bin/python -m pilark.logic.regmap --sv rtl/pilark_regmap_pkg.sv   # after a map change
    build/venv/bin/python -m pilark.logic.regmap --tables rtl/pilark_tables_pkg.sv  # after pilark.model.stated's tables change

`<RTL_SOURCES>` is `pilark.benches.reset.RTL_SOURCES` under `rtl/`. The SystemVerilog benches are in
`rtl/tb/` (not synthesisable; Icarus, but for `tb_seq.sv`, which the tests build with Verilator
`--binary --timing`, its eleven cases printing the same lines in both): `tb_reset.sv` (the reset bench), `tb_cdr.sv`
(`pilark_cdr` alone), `tb_cdr_logic.sv` (the clock recovery inside `pilark_logic`), `tb_decode.sv`,
`tb_prbs.sv`, `tb_words.sv` (units and word order), `tb_codes.sv` (`pilark_codes` alone: the
threshold words' engine in volts against the rule, its latency, a tie, the eye check's code, the tau rank) and `tb_seq.sv` (the sequencer around a small
behavioural lane of integer arithmetic with known answers; not the model bench).

## The sequencer

All loops share one window: 33 cycles discarded after a step (WaitCycles: the threshold words'
ThLatency of 25 cycles, then 8 for the loop latency from a code register through the bench's next
word, the capture, the decode and the votes back to a loop, about 5 cycles; 8 in all before the
threshold-word engine was shared), then 32 counting cycles: 256 decisions of one sampler, 256
symbols of one slice, or 1024 symbols of all four. A window is 65 cycles, 130 ns.

| State (STATUS.phase) | What runs | Ends when | Time-out (cycles at 500 MHz) |
|---|---|---|---|
| 0 start | nothing; every loop at its start value; `cal_o` 1 | 16 cycles | - |
| 1 trim | binary search of every sampler's trim (steps 32..1 codes, majority of 256 decisions), one check window; `cal_o` 1, taps and IIR 0 | 7 windows and the last serial pass (475 cycles) | 1024 |
| 7 wait for the clock recovery (only with CDR_CTRL.en 1 at the trim's end, or written 1 later; and again after a loss of the lock, the frequency or CDR_CTRL.en, from any later state) | nothing adapts; `cal_o` 0, the clock recovery runs from CdrCalWait = 8 cycles after the trim ("Clock recovery") | CDR_CTRL.en, `cdr_lock_o` and the frequency monitor all 1, only | 16384 (32.77 us) at CDR_FREQ.ref_cnt 32, scaled with the acquisition's windows up to 32768 (below): sets FAIL.to_cdr (sticky) and STATUS.fail (live, until the lock comes), and the wait goes on |
| 2 threshold coarse | THER of each slice rises one code a window while the error sampler reads one on more than 64 of 256 symbols | every slice crossed under 25 % after being over it | 4225 (65 windows: THER's 63 steps and two) |
| 3 threshold tracking | sign-sign on level-3 symbols (u3 = 1): +1 when the error bit is 1, -1 when 0; goes on after this phase. The tap loops start here too (below) | every slice settled or saturated | 8192 |
| 4 tap adaptation | FIR tap per slice (D-1's polarity), IIR amplitude (D-2), then, once the amplitude has settled, the IIR index {r, c} (D-3), by the tap rule of CTRL.edge_mode ("Tap rules") | every loop settled or saturated | 16384 |
| 6 eye check | every loop frozen; each slice's error sampler at E(THER), the code nearest 3/4 of THER in volts; counts the level-3 decisions and those whose error bit is 0 | 194 cycles (64 wait, 128 counting, 2) | fixed length |
| 5 done | `cal_done_o` while STATUS.fail (the live status) is 0; loops go on while CTRL.bg_adapt | restart | - |

The time-outs add up to 80.6 us with the start, the wait for the clock recovery (at CDR_FREQ
.ref_cnt 32; 113.4 us at its longest, twice) and the eye check
(60.1 us without the wait), inside the specification's 250 us for every code. With CDR_CTRL.en 0
the trim goes straight to state 2, the sequence without a clock recovery, cycle for cycle; with
en 1 (the reset) the threshold and tap passes start only once the clock recovery reads locked, so
that they do not run on a slipping clock. The wait's time-out sets FAIL.to_cdr and the wait goes
on, adapting nothing, until the lock comes.

Which failure status is which. FAIL holds every cause, sticky until CTRL.restart: the record of
what happened since the pass began. STATUS.fail (`fail_o`) is live: every cause of FAIL but
to_cdr, and, for the wait, whether it is past its time-out with no lock now (a register of the
sequencer, cleared when the wait ends on the lock); `cal_done_o` needs it 0. A link that goes
idle (every decision constant) on a trained lane loses its lock (a window with too few symmetric
transitions drops it: "Lock on the data"), the sequencer returns to its wait, the time-out sets
FAIL.to_cdr and STATUS.fail; when the data returns the loop relocks, STATUS.fail falls, the pass
resumes from state 2 (the phases done move straight on, the eye check runs again) and
`cal_done_o` returns with no register written, FAIL.to_cdr left set as the record. Before
2026-12-22 the sticky cause held `cal_done_o` at 0 after any idle longer than the time-out until
a restart. The sequencer's run (tests/test_rtl_seq.py, Verilator, working tree, 2026-12-22, the
forced lock of rtl/tb/tb_seq.sv): a loss of 20 000 cycles (40 us) from SeqDone timed the wait out
at 16384 cycles and returned to SeqDone and `cal_done_o` 1 when the lock came back; the cdr
bench's idle case closes it around the model (pilark/benches/cdr.py, idle_40us).

The clock recovery's mode. CDR_CTRL.en as it stands at the trim's end decides whether the pass
waits for the clock recovery; from then on a write of 1 sets the mode until the next start
(reset or CTRL.restart). In the mode the adaptation runs only with CDR_CTRL.en, `cdr_lock_o` and
the frequency monitor all 1: CDR_CTRL.en written 0 in the wait no longer ends it (before
2026-12-22 it did, and the pass ran on a clock the loop had stopped moving), and written 0 after
the wait returns the sequencer to it (before, the background adaptation ran on in state 5 until
the write of 1). With CDR_CTRL.en 0 at the trim's end and never written 1 the sequence is the one
without a clock recovery, cycle for cycle (the logic bench's fixed clock).

The wait's time-out scales with the frequency acquisition's windows (`pilark_fll`, "Any
reference": a window of index j expects 2^(j+5) R / 2^k counts for CDR_FREQ.ref_cnt R in
[2^k, 2^(k+1)), k = 4 .. 7, so its length in cycles is R / 2^k times the reset's, 1 to 2): the
time-out is 2048 (8 + m + r) cycles, m the three bits of R after its leading one and r 1 when a
lower bit is set, rounded up to an eighth; 16384 at R 32 and 64 (and below 16), 30720 at 30,
20480 at 20, 32768 at 31 or 255 (tests/test_rtl_seq.py). At the reset it is the fixed time-out
it was. Near ref_cnt 30 the acquisition's windows are 1.9 times the reset's and the lock from
reset an estimated 31 to 33 us against the fixed 32.8 us, now 61.4 us. On a fixed clock en 1
fails: the lock falls once the passes move the codes, and the sequencer waits with FAIL.to_cdr;
the logic bench writes en 0. With the shared threshold-word engine and its 65-cycle windows, on
the model with the stated parameters (`signoff sim signoff/pilark.toml logic`, working tree, 2026-12-19 23:46 to
00:03 UTC, the model, not the schematic): 6 cases, 0 failures; the first pass took 12.9, 12.4 and
11.4 us and every code settled at 14.6, 14.1 and 12.7 us (nominal, 14 dB, offsets; residual
offset 2.49 mV at most, no PRBS7 error after settling); saturate, closed_eye and err_stuck
flagged. The earlier RTL's first pass took 7.3 and 8.4 us on the nominal channel (the runs
below). Settled: the loop reversed its
direction twice. Saturated: the code stayed at 0 or 63
pushed further for 16 consecutive windows; a trim at +63 (-63) whose check window still reads a
majority of ones (zeros). A saturation or a time-out sets its cause bit (register FAIL, sticky until
a restart) and `fail_o`; the sequencer still runs through every phase, so that all causes are
recorded. An error sampler stuck at 0 never reads over 25 % and one stuck at 1 never under it: the
threshold coarse phase times out (FAIL.to_th_coarse).

The eye check (state 6, after the tap adaptation) flags a closed eye on which no loop saturates
(FAIL.eye_closed, the slices in SAT_SLICE.eye; the counts in the FIR and THER loops' window sums,
lent while the loops are frozen): over 128 cycles (1024 symbols of a slice) a slice
whose error bit is 0 on more than 1/16 of its level-3 decisions with the error threshold at E(THER)
(a sample between the top data threshold, 2/3 of THER, and 3/4 of THER: less than a quarter of the upper eye open above that threshold), or with fewer than 64 level-3
decisions (256 expected). On the model (pilark.model.stated with the two-stage sampler's threshold DAC,
at the final codes of the logic bench's run of 2026-12-19 04:16 UTC, 2000 words a case,
`build/runs/rtl3/eyest.py 0.75 build/runs/rtl3/lb3`) the fraction was 0 in every slice at 10.2 and
14 dB, 0.075 to 0.16 at 24 dB and 0.064 to 0.17 at 30 dB. At 5/6 of THER (the first choice) the
tb_seq lane, whose codes are coarse against its eye, failed the check on a trained eye. The
thermometer bubbles do not show a closed eye here: a slice's three data samplers see the same
input with thresholds tens of mV apart, so a bubble needs tens of mV of noise against 1.7 mV rms;
the bubble count at the end of that run was 6803 at 24 dB against 6666 at 10.2 dB, nearly all of
it from the offset trim (where every sampler sits at its threshold). The check runs once, in the first pass; the background adaptation
does not repeat it.

Thresholds sent: bottom and top data -+T(THER), middle data and edge 0, error THER (E(THER) in the
eye check). The word sent is the code nearest V(adapted) + V(trim), V the threshold DAC's signed
curve (ROM `vth_mv10`, 0.1 mV a unit, from `pilark.model.stated.VTH_POINTS`), not the sum of the codes:
the trim is found at adapted code 0, where a code is 3.4 mV, and near code 58 a code is 0.45 mV, so
a trim of -6 codes (-19.9 mV) added as codes to a THER of 58 gave 52 (103.1 mV) where 32 (87.0 mV)
is asked; the THER loop absorbs the error sampler's offset, but T(THER) then missed it by two
thirds of the difference. The shared engine `pilark_thword` ("The threshold-word engine" above)
finds the nearest code for each sampler in turn (a tie keeps the word in effect); with the
adapted code or the trim at 0 the word is the other exactly. A loop's step is in every word
within 25 cycles, inside the 33 cycles a window discards; so is the eye check's jump of up to
about 30 codes (inside its 64-cycle wait) and a forced trim (OVR.trim); OVR.th's forced words are
written at the write (the engine writes none while OVR.th is set).
T(c) is the code whose threshold is two thirds of code c's in volts (a ROM in `pilark_tables_pkg`, from
the threshold DAC's stated curve, `pilark.model.stated.VTH_POINTS`): the DAC compresses (3.4 mV a code
near 0, 87 mV at 32, 108 mV at 63), and two thirds of the code, the first rule, put the top data
threshold at 95.8 mV for a THER of 60 (106.7 mV), 11 mV under the outer level; T(60) = 26 is
71.0 mV. On the model's nominal channel that rule gave 32 symbol errors in 4736 at THER 60, this
one none (build/runs/rtl2/divotes.py, 2026-12-19). Start values: taps, IIR amplitude and THER 0;
IIR tau rank 39 ({r, c} = {7, 2}, 129 ps on the stated table).

The IIR time-constant loop steps a rank, not {r, c}: the index {r, c} is not monotonic in tau (the
C range, 4.5 to 1, is wider than the R range, 2.6 to 1: index 15 is 124 ps, index 16 is 31 ps), so
a sign-sign step of the raw index could jump the wrong way. `pilark_tables_pkg::tau_rc` maps rank
0..63 to the {r, c} of the rank-th shortest tau of the stated tt table tau(r, c) = R(r) C(c)
(25.3 to 290.6 ps); R and C scale together over the corners (rscale, cscale), so the order holds at
every corner. IIR_RC holds the rank (read and forced); `iir_r_o`, `iir_c_o` are the ROM's pair.

The tap loops (FIR, IIR amplitude, then the IIR index) start with the threshold tracking, right
after the coarse phase: with taps 0 the eye may be closed, and THER tracked alone on level-3
decisions climbs with the top data threshold that picks those decisions (on the model's nominal
channel it reached the DAC's top, 63, in 6 us and set FAIL.sat_ther); the taps opening the eye keep
it on the outer level. The IIR index steps only after the amplitude loop has reversed twice since
the index's last decision (or the amplitude is forced or saturated): an index step moves the
amplitude the lane needs by about 5 codes, and with the amplitude lagging, the residual looks like
too short a time constant, so the two loops stepping together ran the index to its limit
(FAIL.sat_iir_rc on the model).

Background adaptation (state 5 with CTRL.bg_adapt): windows of 33 + 128 cycles (four times the
averaging), and each loop steps only when its window's sum exceeds a dead band: FIR 16, THER 32,
IIR amplitude 64, IIR index 256 votes (`pilark_pkg`, with the reasons), and the IIR index steps
only after two consecutive (paced) windows beyond its band in the same direction
(`pilark_ss_loop`, Persist). The first pass has no dead band. Why the second window: on the
model bench's tt model (`signoff sim signoff/pilark.toml model --corner tt`, working tree,
2026-12-19 23:58 UTC, the model, not the schematic) the shared-engine logic's background stepped
the index once at 235.7 us (C code 1 to 2) and back at 261.8 us, the amplitude following from 13
to 18 and back, and every code settled only at 262.8 us, over the specification's 250 us; the
earlier RTL, replayed on the same model parameters (seed 1, 300 000 words), settled at 7.3 us
with the same final codes and no background step of the index: at that index the window sum
lies near the band, and one excursion past it in about 900 windows is a matter of the noise's
draw, not of the rule. With the second window, replayed on the same parameters, the codes
settled at 11.9 us (cal_done, no failure), and the model bench at tt, run again on the working
tree (2026-12-20 00:48 to 00:54 UTC; its own CTLE pick, rd 7, cd 6), printed settle 11.1 us;
at ss and ff (00:54 to 01:01 UTC) 25.5 and 11.7 us (the earlier RTL: 7.0 to 8.5 us).

Overrides (register OVR, one bit per group): while set, the group's loop does not step (the trim
and threshold phases are skipped; a forced loop counts as settled) and the group's codes are held
in the registers that drive them, which a write to the group's frc register loads: TH[q] the
threshold word's register of sampler q and TAP[s], IIR_M, IIR_RC the tap, amplitude and tau rank
registers (`pilark_codes`), TRIM[q] trim q of `pilark_trim` (the trim in effect, which the
threshold-word engine reads). A forced code has no storage of its own, and `pilark_regs` decodes
the write once (a strobe per group, the array index, the value: TRIM and TH clamped from -64 to
-63 and TH converted to the sign and magnitude sent, once at the write). The semantics:

- Setting the bit freezes the group's codes in effect (the adapted ones, or the last forced
  ones); each write after it loads its code at the `clk_i` edge that takes the write, and the
  code holds until the next write, the bit's clearing or the reset.
- A write while the bit is 0 is ignored: the adapted code stays in effect (write OVR first,
  then the codes). Chosen as the cheaper: the register's input already chooses the adapted code
  while the bit is 0, where a write taken as a start value for the loop would need a load path
  into each loop's own register (and the trim search would have to start from it).
- Neither CTRL.restart nor the sequencer's start state clears a forced code: the loops' own
  registers are cleared (they are not the codes in effect while forced), and `pilark_trim`
  clears its trims at the start state only while OVR.trim is 0.
- Clearing the bit: taps, IIR amplitude and tau rank are the loops' codes again at the next
  edge, the threshold words the engine's within ThLatency (25 cycles); the trims stay at their
  forced values until the sequencer's next start state (a CTRL.restart, or the start state in
  progress), which clears them, and its trim phase searches from 0.

CTRL.cal_val (OVR.cal) is a plain register, `cal_o` its value while OVR.cal is set. A frc
register reads the code in effect (the register itself). Before this design (to 29858f7) each frc
register stored its forced value in `pilark_regs` (316 flops with their write enables) and a
multiplexer per code chose it under the override: a write while the bit was 0 was kept and took
effect when the bit was set, and a forced trim was a value beside the found one.

## Tap rules (CTRL.edge_mode)

Both rules are sign-sign votes counted by `pilark_votes` and stepped by the same `pilark_ss_loop`
engine (windows, settled, saturated, time-outs); a positive vote means too little tap. Polarity +
is a decided level >= 2 (the bit u2).

- Data-instant (CTRL.edge_mode = 0, CTRL.two_level = 0, the reset default). On the symbols D0 decided as level 3 (u3,
  not a bubble) the error bit e says whether the sample at the data instant is above THER, which
  the threshold loop tracks to the median of the level-3 samples. FIR tap of slice s: the sum over
  that slice's level-3 symbols of (2e - 1) sgn(D-1), 256 symbols of the slice a window; IIR
  amplitude: (2e - 1) sgn(D-2); IIR index: (2e - 1) sgn(D-3), each over 1024 symbols of all slices.
  With THER at the median, e is 1 on half of the level-3 symbols whatever D-k is when the residual
  k-th post-cursor is zero: the votes carry no bias from the threshold loop that shares the error
  bits. The index uses D-3, not D-4: once the amplitude loop has pinned A (1 - r) to the second
  post-cursor, the residual at D-3 is h3 - h2 r, whose sign says whether r (tau) is too short, and
  D-3 carries the larger cursor (7.0 mV against 4.4 mV for D-4 on the model's nominal channel), so
  more signal a vote. (On PRBS7, a D0 of level 3 allows only levels 0 and 2 at D-3; the vote's
  sign still follows the residual.)
- Edge-based (CTRL.edge_mode = 1), the rules derived for a clock that a CDR positions on the same
  symmetric transitions ("Edge rules beside a CDR"): the FIR tap of slice s is the data-instant
  vote above, unchanged (e against D-1 on the slice's level-3 symbols); the IIR amplitude is
  (2E - 1) sgn(D-3) and the IIR index (2E - 1) sgn(D-4), each summed over the symmetric
  transitions (D-1, D0) in {(3,0), (0,3), (2,1), (1,2)} of all four slices in the window (levels
  as decided, neither a bubble), E the edge bit of D0. A positive vote is too little amplitude
  or too short a time constant, as in the data-instant rule. `pilark_votes` keeps four symbols of
  the previous word for D-4. The sequencer and its windows are the same for both rules.
- Two-level (CTRL.edge_mode = 0, CTRL.two_level = 1, selectable): the data-instant votes over a
  pair of windows, the error sampler at THER in the first (level-3 symbols) and at half of
  V(T(THER)) in the second (level-2 symbols), the loops stepped on the pair's sum, the time
  constant on D-4; derived, built and compared in "Rules for the widest eye".

Edge-based rules before these (until 2026-12-20; Roshan-Zamir et al., 2019, Section IV-B as
first read here): the FIR on E against D-1, the IIR amplitude on E against D-2 and the index on E
against D-3, over the same transitions. Beside a CDR their FIR vote is minus the phase detector
(no information) and their IIR pair runs to the shortest time constant ("Edge rules beside a
CDR"); they are not in the RTL any more. The figures below of the edge-based rules at a fixed
phase are of those earlier rules; the derived rules at fixed phases on the model (from reset,
both rules, 10.2 and 14 dB, phase 0 and two held phases) are in docs/attempts/edge-rules.md.
There (`make edge-rules`, working tree, 2026-12-20 11:11 to 11:31 UTC, 300 000
words a run, one run a case, model, not the schematic), at 10.2 dB and phase 0 both rules
trained: taps 6 in every slice, IIR m 18 at {7, 1} (data-instant) and m 19 at {7, 1} (derived),
no PRBS7 error after settling over 9.2 Mbit each, the model's eye at 1e-12 without offset 19.77
and 22.14 mV. Held 0.14 UI early of the main cursor's peak the derived IIR rules ran the time
constant to 38.8 ps and closed the eye (-26.14 mV against +7.96 mV for the data-instant rules).
The comparison with the clock recovery positioning the clock has not been run.

Why the data-instant rule is the default: this design has no CDR (the bench fixes the clock
phases). At a fixed phase the earlier edge-based rules did not converge to the codes that cancel
the ISI at the data instant. Their FIR rule settled where 3 w1 = p(t_s + UI/2) - p(t_s - UI/2), near 0
at the main cursor's peak: on the model's nominal 10.2 dB channel (pilark.model.stated, CTLE rd 7, cd 4)
the edge-instant pulse is 69.5 and 69.1 mV either side, against a first post-cursor of 34.4 mV at
the data instant, and the FIR vote at tap 13 was -0.75 (pushing the tap to 0). The IIR mux passes
D-2 during [t_s - UI, t_s] of D0, so at D0's edge instant the RC load has risen only half a UI:
the IIR gives A (1 - sqrt r) = 8.3 mV there at full amplitude (m 63, r 4, c 4) against a second
post-cursor of 20.1 mV at that instant; its vote stayed +0.07 and the amplitude saturated (model
votes: `build/runs/logicbench/votes2.py 0`, 2026-12-19). Closed loop on the model with the edge
rules (`python -m pilark.benches.logic`, nominal case, 2026-12-19): FAIL = sat_ther, sat_tap,
sat_iir_m; taps 0, IIR amplitude 63, THER 63.

With the tau-sorted index, the eye check and the threshold words in volts, on the stated tables
of 04:10 UTC (the two-stage sampler's threshold DAC, 139 mV at code 63; the IIR amplitude still
36 mV at most), model, not the schematic (`python -m pilark.benches.logic --out build/runs/rtl3/lb3
--jobs 1`, 2026-12-19 04:16 UTC, 300 000 words a training case, 80 000 the others; 298 s):

| Case | Outcome | settle_us | Final codes |
|---|---|---|---|
| nominal 10.2 dB | trained: cal_done, no failure, no PRBS7 error after settling (9.1 Mbit) | 15.0 | taps 6 6 6 6, IIR m 23, rank 37 ({5, 3}), THER 46 46 46 49 |
| 14 dB | miss: FAIL.sat_iir_m (the IIR amplitude's 36 mV on the stated tables); no PRBS7 error after 10.6 us | 10.6 | taps 7 8 7 7, m 63, rank 51 ({5, 5}), THER 35..37 |
| offsets (seed 7, 7.07 mV sigma, 13.4 mV at most) | trained; residual offset 2.49 mV at most | 16.3 | taps 6 5 6 6, m 18, rank 34 ({6, 2}) |
| saturate (30 dB; needed IIR amplitude 76.9 mV against 36.0 mV) | FAIL = sat_iir_rc, eye_closed (saturation_flagged = 1) | - | - |
| closed_eye (24 dB) | FAIL = sat_iir_m, sat_iir_rc, eye_closed | - | - |
| err_stuck | FAIL.to_th_coarse (and the stuck samplers' trims and loops saturated, eye_closed) | - | - |

Against pilark.model.stated.needed_codes (linear pulse, the same tables): FIR code 6.8 at 10.2 dB and
7.7 at 14 dB (the loops: 6 and 7 to 8, on the large-signal-compressed outer level), IIR amplitude
34.2 mV at 10.2 dB and 46.4 mV at 14 dB against the 36.0 mV the stated IIR table reaches: the 14 dB
case saturates the amplitude for want of range, not of the loop.

Earlier runs with the data-instant rule (model, not the schematic; `python -m pilark.benches.logic`,
300 000 words a training case, 2026-12-19):

| Case | model as of 03:35 UTC (large-signal gain 1) | model as of 03:47 UTC (gain 1.064 at the data instants) |
|---|---|---|
| nominal 10.2 dB | trained, settled 8.4 us, taps 8 9 9 8, IIR m 25, index 36, THER 57..60 | FAIL.sat_ther (THER 63 in all slices, from 7.0 us); taps 10 9 10 10, m 18, index 34; codes settled 17.4 us, no PRBS7 error after |
| 14 dB | trained, settled 223.3 us (IIR amplitude last), taps 10 11 10 10, m 37, index 35 | FAIL.sat_iir_m (m at 63 at 9.1 us, then 32, index 42) |
| offsets | trained, settled 72.3 us, residual offset 3.42 mV at most | FAIL.sat_ther |
| saturate 24 dB | FAIL.sat_iir_m | no failure flagged, cal_done_o set, PRBS7 not locked at the end (index 16, 31 ps, m 33) |
| err_stuck | FAIL.to_th_coarse (and the stuck samplers' trim and loops saturated) | the same |

THER saturates on the later model because its outer level at the data instant, with the ISI
removed, is 114.3 mV (median of the level-3 samples; 107.9 mV before the gain) against the
threshold DAC's 108.0 mV at code 63: the error sampler cannot reach the outer level there, e is 1
on most level-3 symbols, and the rule flags it. The 24 dB channel is not flagged because the
data-instant loops find an equilibrium inside every code's range (the IIR index walks down to 31
ps, where the amplitude suffices for the second post-cursor but not for the tail), so no code
saturates although the lane does not work; and the IIR index {r, c} is not monotonic in tau (the
C range, 4.5 to 1, is wider than the R range, 2.6 to 1: index 15 is 124 ps, index 16 is 31 ps).

The loops converge to the zero-forcing codes of the outer level's pulse, which the model's
large-signal term compresses (slope 0.84 at the nominal outer level on the earlier model): taps 8
or 9 (9.3 mV a unit of 2L - 3) against 10.5 (11.5 mV) for the linear pulse
(`pilark.model.stated.needed_codes`); IIR A (1 - r) = 11.0 mV and A (1 - r) r = 6.4 mV (m 25, index 36,
116 ps) against 0.84 x (13.2, 7.0) mV. The fit over the whole tail in `needed_codes` (34.2 mV,
138 ps) is not what a data-instant zero-forcing loop reaches.

## Trained codes against the model's pick

Why the codes the logic settles to on the model give a smaller statistical eye than the model's
own pick (pilark.benches.codepick.pick_codes). Everything here is the model's (an estimate, not the
transistors), from one `signoff sim signoff/pilark.toml model --corner tt` run of the working tree
(2026-12-19, 22:43 to 22:57 UTC; the logic's RTL as it stood then, data-instant tap rules), read
again offline by `python -m pilark.benches.margins RUN/spec/model/tt --scan` (pilark.benches.margins, which
simulates nothing: it rebuilds the pulses and tables from the run's files). Statistical eye
(pilark.model.stateye) at 1e-6, worst of three eyes and four slices, at the lane's sampling instant
(the main cursor's peak, where the lane bench puts its clocks; pilark.benches.margins.lane_instant) unless
"best phase" is said; noise 1.456 mV rms (the corner's .noise run at the CTLE code), 0.5 ps rms
random jitter, 8 mV residual offset as a worst-case threshold shift. Front end at CTLE rd 7, cd 6
(the pick's, which the bench writes): main cursor 116.0 mV, large-signal term F(x) = g V tanh(x /
V) with V = 0.241 V, g = 0.999, so the slope F' is 0.80 at the outer levels (+-116 mV) and 0.97
at the inner ones (+-38.7 mV).

| Nominal channel, tt | FIR w1 (worst slice) | IIR amplitude, tau | Eye at the lane's instant (outer / middle / outer) | Best phase |
|---|---|---|---|---|
| The logic's codes: taps 5 5 4 5, IIR m 14, r 7, c 1 | 7.76 mV (tap 4, slice c) | 20.0 mV, 84.2 ps | 10.65 mV (14.08 / 10.65 / 14.08) | 14.37 mV |
| The pick: taps 6, IIR m 45, r 3, c 6 | 10.41 mV | 32.0 mV, 128.1 ps | 24.32 mV (24.32 / 36.87 / 24.32) | 24.71 mV |
| The pick's FIR, the logic's IIR | 10.41 mV | 20.0 mV, 84.2 ps | 19.90 mV (19.90 / 25.95 / 19.90) | 20.23 mV |
| The logic's FIR, the pick's IIR | 7.76 mV | 32.0 mV, 128.1 ps | 18.40 mV (18.40 / 21.22 / 18.40) | 21.64 mV |
| The logic's, with the pick's IIR amplitude only | 7.76 mV | 32.0 mV, 84.2 ps | 7.89 mV | 11.50 mV |
| The logic's, with the pick's IIR tau only | 7.76 mV | 20.0 mV, 128.1 ps | 8.92 mV | 12.77 mV |
| The logic's IIR, every tap at 5 (the other side of the FIR's dither) | 9.09 mV | 20.0 mV, 84.2 ps | 18.59 mV | |

Residual ISI at the lane's instant, r_{L,k} = F'(h0 a_L) h_k - 3 w1 [k = 1] - q_k (first order
about each level, as pilark.model.stateye has it), worst slice, mV:

| | k = -1 | k = 1 | k = 2 | k = 3 | sum of abs, k >= 4 | sum of abs, all k |
|---|---|---|---|---|---|---|
| the logic's codes, outer level | -0.84 | +2.95 | -0.09 | +0.30 | 13.59 | 18.38 |
| the logic's codes, inner level | -1.02 | +8.69 | +2.19 | +1.46 | 17.56 | 31.64 |
| the pick, outer level | -0.84 | -5.00 | -1.95 | -2.29 | 10.18 | 20.86 |
| the pick, inner level | -1.02 | +0.74 | +0.32 | -1.13 | 11.64 | 15.59 |

What the loops null. The data-instant rules ("Tap rules") vote only on the symbols decided as
level 3, with the error sampler held at the median of those samples; the expected vote of each
loop (pilark.benches.margins.votes: the model's sampler inputs on the PRBS7 stream, the decisions fed back
taken as right, Gaussian noise) is zero where the outer level's residual at its cursor is zero:

- FIR: +0.565 at tap 4 (outer r1 +2.95 mV) and -0.258 at tap 5 (-1.02 mV): the equilibrium is
  between them, and the tap dithers 4 <-> 5 in the background adaptation (the run ended with 4 in
  slice c and 5 in the others; an earlier run of the same bench, 22:29 UTC, ended with 4 in every
  slice and the same IIR codes).
- IIR amplitude: -0.031 at m 14 (outer r2 -0.09 mV); along each r = 7 time constant its zero lies
  near m 9.7 (c 0), 13.7 (c 1), 18 (c 2), 22.3 (c 3) (interpolated on the scan's 4-code grid).
- IIR time constant (D-3): along the amplitude's zero it is about +0.36 at c 0, +0.11 at c 1 and
  -0.22 at c 2 (r 7): the equilibrium is between c 1 and c 2 (84 and 116 ps), nearer c 1, where the
  outer r3 is zero; the index ended at c 1. On the
  PRBS7 stream the vote at the logic's codes is +0.162 against +0.041 with independent symbols (a
  D0 of level 3 allows only levels 0 and 2 at D-3): the pattern pushes towards a longer time
  constant, the right way; it is not the cause.

What the statistical eye maximises is the worst of the three eyes at 1e-6, each eye between two
levels: the middle eye between the two inner levels, the outer eyes between an outer and an inner
level. The loops zero-force the outer level's pulse, which the front end compresses to 0.80 of
the inner levels' slope, so every cursor leaves 17 % of itself on the inner levels: 8.69 mV at
k = 1, 2.19 at k = 2, and the middle eye takes it from both of its levels and is the worst
(10.65 against 14.08 mV). The pick fits the taps with the small-signal gain (the inner levels'
slope): it cancels the inner levels' ISI (+0.74, +0.32 mV) and leaves the outer levels -5.00 and
-1.95 mV, which its outer eyes take once: 24.32 mV, the middle eye 36.87 mV. Scans about the
logic's codes (the same run, `--scan`; worst eye at the lane's instant):

- the tap alone at the logic's IIR: -0.99, 10.65, 18.59, 19.90, 13.98, 6.05 mV at taps 3 to 8:
  the eye peaks at tap 6, the pick's (outer r1 -5.00, inner +0.74 mV), not at the loop's 4.7;
- the IIR alone at the logic's taps: 5.5 (m 12, c 0), 15.0 (m 16, c 1), 19.4 (m 20, c 2), 18.7
  (m 20, c 3) mV at the best m of each r = 7 time constant; 20.0 mV at m 40, r 3, c 6 (128 ps, the
  scan's best), against 10.65 mV at the logic's m 14, c 1. At c 0 to c 2 the eye's best amplitude
  lies about 2 codes above the amplitude loop's zero (the inner levels' larger slope wants more;
  15.0 mV at m 16 against 10.65 mV at m 14, c 1), and the longer time constants cancel the tail
  that the D-3 rule does not see: the loop's exponential
  is set by r2 and r3 alone, and beyond k = 3 the pulse decays more slowly, which leaves 13.6 /
  17.6 mV of tail (outer / inner, k >= 4) against the pick's 10.2 / 11.6 mV (its least-squares
  fit over h2 .. h40).

So the cause is in what the rules null, not in a loop that fails to converge, in this order of
size on the nominal channel: (1) the FIR and the IIR amplitude zero-force the compressed outer
level, and the inner levels keep 17 % of each cursor (the FIR alone: 10.65 against 19.90 mV at
tap 6); (2) the time-constant rule fits the IIR to the second and third post-cursors and leaves the
slower tail (the IIR alone: 10.65 against 18.40 mV with the pick's IIR); (3) the sign-sign dither
of the FIR tap moves the figure by 8 mV a code (10.65 mV at tap 4, 18.59 mV at tap 5), so a
figure at the codes of one run's last word carries that spread (a later run of the same bench,
23:22 UTC, ended with tap 5 in every slice and printed 18.59 mV); (4) the lane's instant is not the
eye's best phase at the logic's codes (10.65 against 14.37 mV), and nearly is at the pick's (24.32
against 24.71 mV). The statistical eye also places every threshold at its best, within the 8 mV
offset: the logic's thresholds (two thirds of THER) are not those.

On the 14 dB channel (13.91 dB, CTLE rd 7, cd 7, the lane's instant 2400.50 ps, noise 1.457 mV
rms; the logic trained from reset on that channel's model in the same run, 100 000 words,
settled in 12.4 us, no failure flag) the same holds:

| 14 dB channel, tt | FIR w1 (worst slice) | IIR amplitude, tau | Eye at the lane's instant | Best phase |
|---|---|---|---|---|
| The logic's codes: taps 7 6 7 6, IIR m 19, r 7, c 1 | 10.41 mV (tap 6, slice b) | 26.8 mV, 84.2 ps | -7.79 mV (closed; -3.68 / -7.79 / -3.68) | -7.72 mV |
| The pick: taps 7, IIR m 63, r 3, c 7 | 11.74 mV | 42.0 mV, 144.3 ps | 7.29 mV (7.29 / 13.83 / 7.29) | 11.53 mV |
| The pick's FIR, the logic's IIR | 11.74 mV | 26.8 mV, 84.2 ps | -3.47 mV | -0.52 mV |
| The logic's FIR, the pick's IIR | 10.41 mV | 42.0 mV, 144.3 ps | 6.97 mV | 7.09 mV |

Here the IIR dominates: the tail k >= 4 keeps 22.0 / 25.7 mV (outer / inner) at the logic's 84 ps
against 15.0 / 16.3 mV at the pick's 144 ps; the FIR's zero-forcing of the outer level (outer r1
+0.39, inner +4.51 mV at tap 6) adds the rest. The first pre-cursor, +3.0 / +3.4 mV, is left by
both code sets (only the transmitter's fixed tap acts on it).

The rules are not changed here; the stretch rows (eye_14db, eye_14db_width) are now printed at the
logic's codes and the lane's instant and read as missed at tt in this run (-7.79 mV; the width
row's 0 UI of a closed eye meets its limit of at least 0).

## Rules for the widest eye (CTRL.two_level)

The two-level rules, derived on the model from the causes found in "Trained codes against the
model's pick", and built in the RTL beside the specification's rules (CTRL.two_level 1 with
CTRL.edge_mode 0, selectable; the reset stays the data-instant rules, CTRL.two_level 0, and the
edge-based rules are CTRL.edge_mode 1, as before: why, below). Everything in this section is the
model's (an estimate, not the transistors), and every closed-loop figure is of the logic in
Verilator on the model.

### The algebra

To first order about each level's mean (pilark.model.stateye), the residual of cursor k at
level L is r_{L,k} = F'_L h_k - c_k, with F'_L the front end's large-signal slope at that level
and c_k what the DFE cancels there (3 w1 at k = 1, the IIR's q_k at k >= 2). A sign-sign vote
over the symbols decided as level L, E[(2e - 1) sgn(D-k)] with e = [y > theta], is, for
independent symbols, P(n > theta - mu_L - r_{L,k}) - P(n > theta - mu_L + r_{L,k}) (n: the
level's other ISI and noise): zero exactly where r_{L,k} = 0, whatever theta is within the
level's spread, and about 2 f_L(theta) r_{L,k} for a small residual (f_L the density of the
level's samples at theta). So:

- The data-instant rules vote on level 3 only: c_k = F'_3 h_k, and the inner levels keep
  r_{2,k} = (F'_2 - F'_3) h_k = (1 - F'_3 / F'_2) c_k, 17 % of every cursor at tt (F' 0.80 and
  0.97). In the peak-distortion view the middle eye (levels 1 and 2) loses 2 sum_k |r_{2,k}|,
  the outer eyes (2 and 3) sum_k (|r_{2,k}| + |r_{3,k}|); the middle eye is the worst.
- Summing the votes of level 3 and level 2 (each over its own symbols, their counts alike on
  PRBS7) puts the zero at f_3 r_{3,k} + f_2 r_{2,k} = 0: with f_3 near f_2, c_k = (F'_3 + F'_2) / 2
  h_k and r_{2,k} = -r_{3,k} = (F'_2 - F'_3) h_k / 2. The middle eye's loss from the compression
  halves, and the outer eyes' stays: the two are balanced. The vote on level 2 alone (r_{2,k} = 0)
  moves the loss onto the outer eyes.
- The time constant. With the amplitude pinned to the second post-cursor (r_2 = 0 in the sum
  above), a vote against D-k zero-forces the k-th: A (1 - rho) rho^(k-2) = F' h_k with
  A (1 - rho) = F' h_2, so rho = h_3 / h_2 with D-3 (the data-instant rule) and
  rho = sqrt(h_4 / h_2) with D-4. Where the pulse decays more slowly than a geometric series
  (h_4 / h_3 > h_3 / h_2) D-4 gives the longer time constant, which leaves less of the tail
  beyond k = 3 uncancelled. The pulses at the lane's instant (from the files of the clean-clone CI
  run of 62ad49d, at the picks' CTLE codes) do so at every corner and on both channels: h_3 / h_2, h_4 / h_3, h_5 / h_4
  = 0.509, 0.612, 0.700 on the nominal channel at tt (h_2 .. h_4 13.03, 6.63, 4.06 mV), 0.539,
  0.625, 0.702 on the 14 dB one, and 0.505 to 0.734, 0.609 to 0.847, 0.699 to 0.836 over ss and
  ff. A sum of several lags (D-3 and
  D-4, D-3 to D-5) or a lag further out (D-5) were compared on the model below.
- The dither. A sign-sign tap whose equilibrium falls between two codes swings between them. The
  noise is small against a code's step (1.5 mV rms against 3 to 5 mV of w1 a code), so its vote a
  code from the zero is near its full count on either side (ff, nominal channel, the two-level
  votes summed over the two levels, each a mean over its symbols, so in -2..2: -0.015 at tap 6,
  +1.01 at tap 5): no dead band tells the two codes apart. The loop is made to stay on the code
  whose expected vote is the smaller in magnitude (the nearer code to the zero): in the
  background adaptation a step that would reverse the last one is taken only when its window
  sum is larger in magnitude than the sum that made the last step (pilark_ss_loop, NearHold), for
  the FIR taps and for the IIR time constant, whose rank moves from one {r, c} pair to the next
  (at the long end the rank path holds only r = 7 and C codes 1, 2, 3 at 84.2, 115.8 and 146.8 ps
  on the IIR bench at tt, so the loop sits at a pair's boundary).

### The candidates on the model

The continuous equilibrium of each candidate (the zeros of its expected votes over w1, the IIR
amplitude and tau, found by bisection on pilark.benches.margins.sampler_inputs of the PRBS7
stream, the inner votes with the error sampler at a third of the outer level's median, near
where the RTL puts it: half of the code nearest two thirds) and the worst eye there at 1e-6 and 1e-12 (pilark.model.stateye, the 8 mV offset,
the clock recovery's lock instant of the data-instant run): the model rebuilt from the files of
the clean-clone CI run of 62ad49d (2026-12-22, build/signoff/pilark/spec/model/<corner>, read by
pilark.benches.margins.run_from_folder's readers), computed 2026-12-22 20:30 to 20:40 UTC. Not
codes: the equilibria lie between codes. Figures in mV, 1e-6 / 1e-12.

| Candidate (FIR; IIR amplitude; time constant) | nominal tt | ss | ff | 14 dB tt | ss | ff |
|---|---|---|---|---|---|---|
| data-instant: level 3; D-2; D-3 | 17.74 / 4.05 | 17.71 / 2.58 | 12.18 / -0.01 | -1.42 / -15.41 | 11.29 / 1.26 | 0.31 / -10.10 |
| both levels; D-2; D-3 | 20.73 / 8.51 | 19.87 / 6.18 | 14.62 / 3.64 | 1.26 / -12.17 | 7.68 / -3.61 | -1.85 / -12.79 |
| both levels; D-2; D-3 + D-4 | 23.09 / 11.59 | 22.46 / 9.55 | 16.71 / 6.34 | 2.13 / -11.02 | 12.13 / 2.27 | 0.89 / -9.31 |
| both levels; D-2; D-3 + D-4 + D-5 | 23.74 / 12.50 | 23.22 / 10.62 | 17.30 / 7.16 | 3.04 / -9.80 | 12.83 / 3.29 | 2.01 / -7.85 |
| **both levels; D-2; D-4 (chosen)** | 24.38 / 13.43 | 23.84 / 11.55 | 17.81 / 7.88 | 2.46 / -10.58 | 13.07 / 3.64 | 2.19 / -7.61 |
| both levels; D-2; D-5 | 24.60 / 13.87 | 24.12 / 12.07 | 18.04 / 8.32 | 3.85 / -8.65 | 13.23 / 3.88 | 3.21 / -6.24 |
| both levels, the inner target at the level-2 median | 23.57 / 12.21 | 22.94 / 10.21 | 17.23 / 7.02 | 2.66 / -10.31 | 13.07 / 3.64 | 2.29 / -7.48 |

Level 2 alone with D-3 (nominal, tt, the level-2 median as the target): 13.51 / 0.49 mV at tau
55.8 ps; on the 14 dB channel its
votes had no zero inside the ranges (the amplitude and tau ran to their ends). The best eye the
one FIR tap and the IIR tap give at tt on the nominal channel (Nelder-Mead over w1, A and tau on
the eye at 1e-6, 70 evaluations): 25.40 / 15.18 mV at w1 9.92 mV, A 29.03 mV, tau 136.7 ps; the chosen rules'
equilibrium: 24.38 / 13.43 mV at 9.72 mV, 27.98 mV, 112.0 ps. D-4 was chosen over D-5 (0.16 to
1.39 mV more at 1e-6) because the votes keep four symbols of history already (the edge rules' D-4) and
D-5 needs a fifth; over the sums of lags because one lag is one popcount.

### What the RTL does

`pilark_seq`: in the threshold tracking, the tap adaptation and the background adaptation the
windows alternate, outer and inner (`inner_o`), starting outer at every change of state. In an
outer window the error samplers sit at THER (the threshold-word engine as before) and the votes
count the level-3 symbols; in an inner window the error samplers sit at half of V(T(THER)) in
volts (`pilark_thword`: the ROM T of THER, its 0.1 mV units halved, plus the trim; about a third
of the outer level, near the level-2 mean: 35.7 against 38.5 mV on the model at tt, nominal
channel, at the data-instant rules' codes of the CI run)
and the votes (`pilark_votes`) count the symbols decided as level 2 (u2, not u3, not a bubble),
e against D-1 (the slice's FIR), D-2 (the amplitude) and D-4 (the time constant; D-4 in both
windows). THER steps after an outer window only; the tap loops keep the outer window's sum
through the inner window's discarded cycles (`pilark_ss_loop`, keep_i) and step after the inner
window on the pair's sum, so that a loop's step takes twice the time (the tap loops' window sums
are one bit wider). The inner target needs no loop of its own: for independent symbols the
vote's zero does not move with theta (above), and on PRBS7 it moved little (the candidates'
table: the level-2 median against a third of the outer level, 0.9 mV or less at 1e-6). The
background bands on the pair's sums (`pilark_pkg`, with the reasons): the
FIR's 32 (doubled), the amplitude's 96 (2 sigma of the pair, as 64 is of one window), the time
constant's 256 as before; in the background under these rules the time constant is not paced by
the amplitude's reversals, which that band makes rare. The FIR taps and the time constant hold
the nearer code (NearHold, above).

### The logic on the model

The logic in Verilator closed around the model with the clock recovery (pilark.logic.training,
as the model bench's rules_* runs: 300 000 words on the nominal channel, 100 000 on the 14 dB
one, seed 1), at the codes and the lock instant each run ended with; eye at 1e-6 / at 1e-12, the
8 mV offset, mV. Two runs of the model bench on the working tree
(`signoff sim signoff/pilark.toml model --corner C --out build/...`, 2026-12-22), each at tt, ss
and ff:

(A) the data-instant rules the reset, the two-level rules written (the RTL as committed; tt
21:37 to 21:41, ss 21:41 to 21:46, ff 21:46 to 21:49 UTC); every figure it printed before these
rules is that of the clean-clone CI run of 62ad49d at every corner (the model rebuilt from the
same benches and the runs seeded), its data-instant and edge figures among them:

| Channel, corner | data-instant | edge | two-level | two-level less data-instant | settle (data / two-level) | two-level codes (tap a, m, r, c) |
|---|---|---|---|---|---|---|
| nominal, tt | 15.72 / 1.18 | 14.08 / 1.42 | 24.98 / 14.29 | +9.26 / +13.10 | 25.4 / 35.4 us | 5, 20, 7, 2 |
| nominal, ss | 15.21 / 0.65 | 24.91 / 13.53 | 19.15 / 5.39 | +3.93 / +4.74 | 23.6 / 39.0 us | 4, 18, 7, 1 |
| nominal, ff | 12.79 / 1.56 | 10.07 / -2.18 | 17.86 / 7.87 | +5.06 / +6.30 | 26.3 / 28.5 us | 6, 19, 7, 3 |
| 14 dB, tt | -9.23 / -25.24 | -6.61 / -21.83 | -0.05 / -13.42 | +9.18 / +11.82 | 26.4 / 35.1 us | 7, 26, 7, 2 |
| 14 dB, ss | -1.28 / -12.39 | 2.39 / -7.13 | 9.38 / -1.25 | +10.66 / +11.14 | 20.9 / 23.2 us | 2, 8, 7, 3 |
| 14 dB, ff | -1.82 / -12.10 | -4.54 / -15.70 | 0.05 / -10.44 | +1.86 / +1.66 | 25.2 / 33.6 us | 5, 19, 7, 3 |

(B) the two-level rules the reset (CTRL.two_level reset 1), the data-instant and edge rules
written (tt 21:16 to 21:20, ss 21:20 to 21:24, ff 21:24 to 21:28 UTC, the RTL as committed but
for that reset):

| Channel, corner | data-instant | edge | two-level | two-level less data-instant | settle (data / two-level) | two-level codes (tap a, m, r, c) |
|---|---|---|---|---|---|---|
| nominal, tt | 15.89 / 3.60 | 14.08 / 1.42 | 24.74 / 14.05 | +8.85 / +10.44 | 25.2 / 35.1 us | 5, 20, 7, 2 |
| nominal, ss | 15.92 / 1.40 | 24.91 / 13.53 | 23.26 / 10.80 | +7.33 / +9.39 | 35.2 / 33.3 us | 4, 18, 7, 1 |
| nominal, ff | 14.12 / 2.17 | 10.07 / -2.18 | 17.85 / 7.86 | +3.73 / +5.70 | 26.4 / 28.3 us | 6, 19, 7, 3 |
| 14 dB, tt | 0.97 / -11.93 | -6.61 / -21.83 | 0.60 / -12.72 | **-0.37 / -0.79** | 24.1 / 35.0 us | 7, 26, 7, 2 |
| 14 dB, ss | 7.16 / -4.27 | 2.39 / -7.13 | 10.56 / 0.41 | +3.40 / +4.67 | 21.4 / 31.2 us | 2, 9, 7, 4 |
| 14 dB, ff | -1.84 / -12.13 | -4.54 / -15.70 | 1.14 / -8.86 | +2.99 / +3.27 | 24.8 / 34.9 us | 5, 22, 7, 4 |

Every run trained (calibration done, no failure, settled, the clock recovery locked at the end);
the settling times stay inside the specification's 250 us (39.0 us at most under the two-level
rules, a step of their loops taking a window pair). In (B) the bench's own eyes at the trained
codes (the two-level rules') were eye_1e6 24.74 / 23.26 / 17.85 mV and eye_1e12 14.05 / 10.80 / 7.86 mV at
tt / ss / ff, and the stretch row eye_14db +0.60 / +10.56 / +1.14 mV, width 0.130 / 0.193 /
0.117 UI, met at every corner there; settle 35.1 / 33.3 / 28.3 us.

Which rules are the reset. Written or not, a rule set's run moves with the cycle at which its
register write lands (the data-instant rules' run written in (B) is not (A)'s run from reset:
15.89 against 15.72 mV on the nominal channel at tt, +0.97 against -9.23 mV at 14 dB), and where
an equilibrium lies near the middle between two codes the code a run ends on is the draw's. In
(A) the two-level rules gave the wider eye in all twelve comparisons (two channels, three
corners, 1e-6 and 1e-12); in (B), with them as the reset, in ten: on the 14 dB channel at tt they
were 0.37 mV (1e-6) and 0.79 mV (1e-12) under the data-instant rules' written run (slice a's FIR
tap ended at 7; the model's expected two-level FIR votes there, at IIR m 26, C code 2: +0.355 at
tap 6, -0.446 at tap 7, a zero near the middle, which NearHold resolves only as well as a
window's noise allows). So they are
not the wider in every case, and the reset stays the data-instant rules (CTRL.two_level 0); the
two-level rules are selectable. Against the edge rules they gave the smaller eye on the nominal
channel at ss in both runs (5.76 / 8.14 mV under in (A), 1.65 / 2.73 mV in (B)) and the wider in
the other cases.

Four seeds of the model's draws (1 to 4; the same harness as the earlier builds below, both rule
sets written, so that neither is the reset's unwritten run; the RTL as committed, 2026-12-22
21:28 to 21:37 UTC), eye at 1e-6 / 1e-12 with the 8 mV offset, mV:

| Channel, corner | seed | data-instant 1e-6 / 1e-12 | two-level 1e-6 / 1e-12 | two-level less data-instant | codes data (taps, m, c) | codes two-level |
|---|---|---|---|---|---|---|
| nominal, tt | 1 | 15.89 / 3.60 | 24.98 / 14.29 | +9.09 / +10.68 | 5/5/5/4, 18, 2 | 5/5/6/5, 20, 2 |
| nominal, tt | 2 | 8.17 / -6.35 | 25.03 / 13.36 | +16.86 / +19.71 | 4/5/4/4, 14, 1 | 5/5/5/5, 19, 2 |
| nominal, tt | 3 | 15.52 / 3.22 | 24.77 / 14.08 | +9.25 / +10.85 | 5/4/5/4, 18, 2 | 6/5/6/6, 20, 2 |
| nominal, tt | 4 | 16.08 / 3.80 | 25.04 / 14.34 | +8.96 / +10.54 | 4/4/4/4, 18, 2 | 6/5/5/6, 20, 2 |
| nominal, ss | 1 | 15.92 / 1.40 | 19.15 / 5.39 | +3.22 / +3.99 | 4/3/4/4, 16, 1 | 4/4/4/3, 18, 1 |
| nominal, ss | 2 | 15.90 / 1.38 | 19.20 / 5.46 | +3.30 / +4.09 | 4/4/3/3, 16, 1 | 4/3/4/4, 18, 1 |
| nominal, ss | 3 | 22.33 / 9.74 | 23.28 / 10.83 | +0.95 / +1.09 | 4/4/4/4, 16, 1 | 4/4/4/4, 18, 1 |
| nominal, ss | 4 | 4.95 / -11.90 | 19.66 / 6.08 | +14.71 / +17.98 | 3/4/3/4, 11, 0 | 4/3/4/3, 18, 1 |
| nominal, ff | 1 | 14.12 / 2.17 | 17.86 / 7.87 | +3.73 / +5.70 | 6/6/6/6, 15, 2 | 6/6/6/6, 19, 3 |
| nominal, ff | 2 | 8.44 / -4.19 | 18.02 / 8.04 | +9.59 / +12.24 | 5/5/5/6, 15, 2 | 6/6/6/6, 19, 3 |
| nominal, ff | 3 | 12.98 / 1.76 | 17.90 / 7.91 | +4.92 / +6.15 | 6/5/6/6, 18, 3 | 6/6/6/6, 19, 3 |
| nominal, ff | 4 | 11.90 / 0.38 | 18.10 / 8.13 | +6.20 / +7.75 | 5/6/6/6, 17, 3 | 6/6/6/6, 19, 3 |
| 14 dB, tt | 1 | 0.97 / -11.93 | -0.05 / -13.42 | -1.02 / -1.50 | 6/6/6/6, 25, 2 | 7/6/6/6, 26, 2 |
| 14 dB, tt | 2 | 0.94 / -11.96 | -0.17 / -13.55 | -1.10 / -1.59 | 6/6/6/6, 25, 2 | 6/6/7/6, 26, 2 |
| 14 dB, tt | 3 | -9.41 / -25.40 | 0.30 / -13.03 | +9.71 / +12.37 | 6/6/6/6, 19, 1 | 6/7/6/7, 25, 2 |
| 14 dB, tt | 4 | -9.45 / -25.44 | -0.67 / -14.08 | +8.79 / +11.36 | 6/6/7/6, 19, 1 | 6/6/7/6, 25, 2 |
| 14 dB, ss | 1 | 7.16 / -4.27 | 9.38 / -1.25 | +2.22 / +3.01 | 2/2/2/2, 6, 2 | 2/2/2/2, 8, 3 |
| 14 dB, ss | 2 | 1.12 / -9.03 | 9.43 / -1.19 | +8.31 / +7.84 | 1/2/2/2, 8, 3 | 2/2/2/2, 8, 3 |
| 14 dB, ss | 3 | -1.47 / -12.61 | 10.07 / -0.36 | +11.54 / +12.25 | 1/2/1/1, 6, 2 | 2/2/2/2, 8, 3 |
| 14 dB, ss | 4 | 0.16 / -10.39 | 9.66 / -0.90 | +9.50 / +9.50 | 1/1/2/1, 7, 3 | 2/2/2/2, 8, 3 |
| 14 dB, ff | 1 | -1.84 / -12.13 | 0.05 / -10.44 | +1.89 / +1.69 | 4/4/5/4, 18, 3 | 5/5/5/5, 19, 3 |
| 14 dB, ff | 2 | -3.12 / -13.87 | -0.39 / -10.90 | +2.73 / +2.97 | 4/5/5/4, 17, 3 | 5/5/5/5, 18, 3 |
| 14 dB, ff | 3 | -3.05 / -13.79 | 1.47 / -8.37 | +4.52 / +5.42 | 4/4/4/4, 17, 3 | 5/5/5/5, 20, 4 |
| 14 dB, ff | 4 | -1.11 / -11.84 | 0.95 / -8.96 | +2.07 / +2.88 | 5/5/5/5, 17, 3 | 5/5/5/5, 21, 4 |

The two-level rules were the wider in 22 of the 24 (channel, corner, seed) cases at both rates;
the two others are the 14 dB channel at tt, seeds 1 and 2 (1.0 to 1.6 mV under), where the
data-instant rules ended at IIR m 25, C code 2 (+0.94 to +0.97 mV at 1e-6) and not at m 19, C code 1
as under seeds 3 and 4 (-9.41 and -9.45 mV): their outcome there is one of two, the two-level
rules' is near 0 mV under every seed (-0.67 to +0.30 mV). Over the four seeds the two-level
rules' eye at 1e-6 spread by 0.27, 4.14 and 0.25 mV on the nominal channel at tt, ss and ff and
by 0.96, 0.69 and 1.86 mV on the 14 dB one (the data-instant rules': 7.91, 17.38, 5.68 and
10.42, 8.64, 2.01 mV).

Earlier builds on the way (the same harness: the logic on the model rebuilt from the CI run's
files with the rules written, 2026-12-22 20:41 to 21:16 UTC, 1e-6 / 1e-12 in mV): (a) the pair
and D-4 with no NearHold and the bands unchanged: nominal 24.97 / 14.28, 19.13 / 5.38, 14.26 /
3.33 at tt / ss / ff, 14 dB 1.71 / -11.07, 1.14 / -9.01, -1.86 / -12.15; the FIR swung between two
codes (at ff the final word had slices b and d at tap 5, 14.26 against 17.85 mV with every tap at
6; at ss on 14 dB slices b and c at tap 1, 1.14 against 9.37 mV), and the nominal channel's
settling at ss read 166.5 us (the index stepped at 163.3 us). (b) A FIR band of half the pair's
votes (256) held whichever code the first pass ended on (14 dB, tt: tap 7, -0.05 mV). (c)
NearHold on the FIR and every band doubled: the amplitude held still in the background, so the
index, paced by its reversals, never stepped again (nominal, tt: C code 1, 18.74 / 4.61 mV; ss: C
code 0, 14.62 / 0.13 mV). (d) NearHold on the FIR and the time constant, the amplitude's band 64
(its model bench at tt, ss and ff, 20:52 to 21:05 UTC, the data-instant rules the reset: the
two-level rules less the data-instant rules +9.39 / +12.32, +8.23 / +10.46, +5.06 / +6.30 mV on the
nominal channel and +9.18 / +11.82, +10.66 / +11.14, +1.86 / +1.66 mV on the 14 dB one): the clock
recovery bench's two cases at -200 ppm (lock_m200_00,
lock_m200_75, tt, with the two-level rules as the reset) failed, the amplitude still moving by two
codes in their last 8.5 us; with its band 96 (2 sigma of the pair) and the pacing kept, the index
again never stepped in the background (nominal, tt: 18.74 / 4.61 mV); with the band 96 and no
pacing in the background (the build committed) both cases passed (settled in 56.4 and 55.9 us).

### Checks

With the RTL as committed (the data-instant rules the reset), 2026-12-22: the logic bench
(`signoff sim signoff/pilark.toml logic --corner tt`, 21:49 to 21:50 UTC) and the clock
recovery's bench (`python -m pilark.benches.cdr --jobs 3 --corner tt`, 21:50 to 21:53 UTC, run
without signoff, so without the ring's netlist check) printed every figure of the clean-clone CI
run of 62ad49d but their wall and build times: 0 failures of 6 and of 32 cases. The planted logic
fault (tests/faults/logic_fir_vote_sign.patch) applied to a copy of the commit: the logic bench's
nominal, 14 dB and offsets cases failed (FIR taps 0, FAIL.sat_tap), 22:01 UTC. With the two-level
rules as the reset on an earlier build (build (d) above, the amplitude's band 64): the logic bench
passed (0 failures of 6, saturation and the closed eye flagged, 21:05 UTC) and the clock recovery's
bench failed two cases; with the build committed and the two-level reset, only
those two cases were rerun (passed). Not run: the lane, mismatch and other transistor benches, the
flow, CI's whole run.

### Cost

The flow's synthesis (its synthesis step alone, `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk synth` with NUM_CORES 1, the stock asap7 platform, 2026-12-22
21:53 UTC, the RTL as committed): 15 790 cells against 15 236 before these rules (c189829, the
same kind of run, 20:38 UTC): +554, 3.6 %; the goal of 12 000 is further off. An earlier build of
them (NearHold's magnitudes unsaturated, 8 and 10 bits; the kept sum through a hold multiplexer,
not through the adder) took 15 982. Per module, with the hierarchy kept (SYNTH_HIERARCHICAL=1 on
the same command, each module on its own boundary, its submodules not included; 21:02 and 21:54
UTC): `pilark_seq` 2 783 to 3 188 (the window pair, the tap loops' wider sums, NearHold's six-bit
magnitudes on five loops, the FIR's second band), `pilark_votes` 2 155 to 2 353 (the level-2
symbols, the D-4 choice), `pilark_thword` 1 369 to 1 418 (the halved volts), `pilark_regs` 949 to
936; the modules whose RTL did not change moved by -53 to +35 (ABC's variation between runs).

The model bench's time (CI): one training more on each channel, the two-level rules' (the
nominal one after the edge rules' on the same thread, beside the reset's; the 14 dB one after the
other two in the 14 dB step's process), and six more eye estimates at 1e-6. In the runs of (A) the
nominal channel's third training took 37 to 41 s wall and the 14 dB one 15 to 18 s, the bench
210 to 239 s in all at a corner with nothing else of this tree running; in the clean-clone CI run
of 62ad49d a nominal training took 242 s wall under CI's load (40 s of CPU), so the bench gains
about 40 s a corner unloaded and up to about 240 s under that load, and about 60 s of CPU a
corner.

## Register map

Generated from the table in `pilark/logic/regmap.py` (`python -m pilark.logic.regmap --markdown`); 16-bit
registers. TRIM and TH hold 7-bit two's-complement words.

<!-- regmap table: begin -->
| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | value | 15:0 | ro | 0x504c | constant 0x504C |
| 0x01 | CTRL | restart | 0 | w1p | 0x0 | restart the sequencer from the offset trim and the clock recovery's frequency acquisition from its start |
| 0x01 | CTRL | prbs_clear | 1 | w1p | 0x0 | clear the PRBS error count |
| 0x01 | CTRL | bubble_clear | 2 | w1p | 0x0 | clear the bubble count |
| 0x01 | CTRL | bg_adapt | 3 | rw | 0x1 | 1: adaptation goes on after the first pass |
| 0x01 | CTRL | cal_val | 4 | rw | 0x0 | cal_o while OVR.cal is set |
| 0x01 | CTRL | edge_mode | 5 | rw | 0x0 | tap rules: 0 data-instant sign-sign on the error bit (the set that two_level chooses), 1 edge-based (the FIR vote at the data instant, the IIR's amplitude and time constant on the edge bit against D-3 and D-4 on symmetric transitions) |
| 0x01 | CTRL | two_level | 6 | rw | 0x0 | with edge_mode 0: 1 the two-level rules (the data-instant votes on the level-3 and the level-2 decisions in alternate windows, the error sampler at THER and at half of T(THER) in volts, the loops stepped on the pair's sum, the time constant on D-4), 0 the data-instant rules (the default) |
| 0x02 | OVR | trim | 0 | rw | 0x0 | hold the trims in effect, a TRIM[q] write loads trim q (a CTRL.restart keeps them); skip the trim phase. Cleared: the trims stay until the sequencer's next start state (a restart) clears them for its trim phase |
| 0x02 | OVR | th | 1 | rw | 0x0 | hold the threshold words in effect, a TH[q] write loads word q; skip the threshold phases. Cleared: the adapted words within 25 cycles |
| 0x02 | OVR | tap | 2 | rw | 0x0 | hold the FIR taps in effect, a TAP[s] write loads tap s; freeze the FIR loops. Cleared: the loops' codes |
| 0x02 | OVR | iir_m | 3 | rw | 0x0 | hold the IIR amplitude in effect, an IIR_M write loads it; freeze its loop. Cleared: the loop's code |
| 0x02 | OVR | iir_rc | 4 | rw | 0x0 | hold the IIR tau rank in effect, an IIR_RC write loads it; freeze its loop. Cleared: the loop's code |
| 0x02 | OVR | cal | 5 | rw | 0x0 | drive CTRL.cal_val as cal_o |
| 0x03 | CTLE | rd | 2:0 | rw | 0x7 | CTLE R DAC code (ctle_rd_o) |
| 0x03 | CTLE | cd | 5:3 | rw | 0x4 | CTLE C DAC code (ctle_cd_o) |
| 0x04 | STATUS | phase | 2:0 | ro | 0x0 | sequencer state: 0 start, 1 trim, 2 threshold coarse, 3 threshold tracking, 4 tap adaptation, 5 done, 6 eye check, 7 wait for the clock recovery's lock |
| 0x04 | STATUS | cal_done | 3 | ro | 0x0 | cal_done_o |
| 0x04 | STATUS | fail | 4 | ro | 0x0 | fail_o, live: a cause of FAIL set in this pass, but FAIL.to_cdr, or the wait for the clock recovery's lock past its time-out now (0 again once the lock has come); cal_done needs it 0 |
| 0x04 | STATUS | prbs_lock | 5 | ro | 0x0 | prbs_lock_o |
| 0x04 | STATUS | cal | 6 | ro | 0x1 | cal_o |
| 0x05 | FAIL | sat_trim | 0 | ro | 0x0 | a trim at +-63 reads one-sided (SAT_TRIM_* says which) |
| 0x05 | FAIL | sat_ther | 1 | ro | 0x0 | an error-sampler threshold THER saturated (SAT_SLICE.ther) |
| 0x05 | FAIL | sat_tap | 2 | ro | 0x0 | a FIR tap saturated (SAT_SLICE.tap) |
| 0x05 | FAIL | sat_iir_m | 3 | ro | 0x0 | the IIR amplitude saturated |
| 0x05 | FAIL | sat_iir_rc | 4 | ro | 0x0 | the IIR time-constant index saturated |
| 0x05 | FAIL | eye_closed | 5 | ro | 0x0 | the eye check after the first pass found a closed eye: over 1/16 of a slice's level-3 decisions below 5/6 THER, or under 64 of 1024 (SAT_SLICE.eye) |
| 0x05 | FAIL | to_trim | 8 | ro | 0x0 | the trim phase timed out |
| 0x05 | FAIL | to_th_coarse | 9 | ro | 0x0 | the threshold coarse phase timed out |
| 0x05 | FAIL | to_th_track | 10 | ro | 0x0 | the threshold tracking phase timed out |
| 0x05 | FAIL | to_adapt | 11 | ro | 0x0 | the tap adaptation phase timed out |
| 0x05 | FAIL | to_cdr | 12 | ro | 0x0 | a wait for the clock recovery's lock (after the trim, or back after a loss of the lock, CDR_CTRL.en 1) timed out: cdr_lock_o not 1 within 16384 cycles (32.77 us) at CDR_FREQ.ref_cnt 32, up to twice that with the acquisition's windows at other counts; the sequencer waits on, adapting nothing, until the lock comes, and the bit stays as the record (STATUS.fail is the live status) |
| 0x06 | SAT_SLICE | tap | 3:0 | ro | 0x0 | slices whose FIR tap saturated |
| 0x06 | SAT_SLICE | ther | 7:4 | ro | 0x0 | slices whose THER saturated |
| 0x06 | SAT_SLICE | eye | 11:8 | ro | 0x0 | slices whose eye check failed |
| 0x07 | SAT_TRIM_LO | q | 15:0 | ro | 0x0 | samplers 0..15 whose trim saturated |
| 0x08 | SAT_TRIM_HI | q | 3:0 | ro | 0x0 | samplers 16..19 whose trim saturated |
| 0x09 | PRBS_ERR | count | 15:0 | ro | 0x0 | prbs_err_o (saturating) |
| 0x0a | BUBBLES | count | 15:0 | ro | 0x0 | thermometer bubbles (saturating) |
| 0x0b | CAL_TIME | t64 | 15:0 | ro | 0x0 | clk_i cycles / 64 from the start to the end of the first pass (saturating) |
| 0x0c | IIR_M | m | 5:0 | frc | 0x0 | IIR amplitude code (iir_m_o) |
| 0x0d | IIR_RC | index | 5:0 | frc | 0x27 | tau rank (0 shortest): {iir_r_o, iir_c_o} = tau_rc(index) of pilark_tables_pkg; 39 is {7, 2}, 129 ps on the stated table |
| 0x0e | CDR_FREQ | ref_cnt | 7:0 | rw | 0x20 | the frequency acquisition's expected count of clk_1g_i cycles (the oscillator / 4) in ref_div reference periods: 32 for 156.25 MHz and 4 GHz; a write with ref_cnt below 16 or above 6.4 ref_div (a target over 4 GHz with the 156.25 MHz reference) is refused whole (CDR_FOUND.refused) |
| 0x0e | CDR_FREQ | ref_div | 11:8 | rw | 0x5 | reference periods in the acquisition's base window (0 and 1 are refused: no count of 16 or more fits under 6.4 ref_div) |
| 0x0e | CDR_FREQ | acq_off | 12 | rw | 0x0 | 1: no frequency acquisition: the loop starts from CDR_CODE (its coarse code held at 32 or slower, CDR_FOUND.floor: under the logic's timed clock at ff) and the lock ignores the frequency monitor |
| 0x0e | CDR_FREQ | mon_tol | 15:13 | rw | 0x1 | the frequency monitor's tolerance: a monitor window whose count error is beyond mon_tol 488 ppm (mon_tol counts at ref_cnt 32; scaled to the count's window at other ref_cnt, rounded up to a count) clears cdr_lock_o |
| 0x0f | CDR_DATA | sym_min | 3:0 | rw | 0x4 | a lock window counts as quiet only with at least sym_min 2^(lock_win - 1) symmetric transitions (sym_min / 2 a cycle; 0: no floor; the reset asks for 64 in a 32-cycle window, where PRBS7 gives 248 to 253) |
| 0x0f | CDR_DATA | miss_max | 7:4 | rw | 0x2 | a lock window whose edge misses (an edge bit against the two decisions around it) with the window before's reach miss_max 2^lock_win / 16 clears cdr_lock_o, which then needs 16 quiet windows (0: not read) |
| 0x0f | CDR_DATA | reacq_n | 10:8 | rw | 0x4 | monitor windows in a row out of CDR_FREQ.mon_tol, or with the loop's integral at an end, before the fine search runs again (0 taken as 1) |
| 0x10..0x13 | TAP | tap | 5:0 | frc | 0x0 | first-tap code of slice s (tap_o[6s +: 6]) |
| 0x14..0x17 | THER | ther | 5:0 | ro | 0x0 | adapted error-sampler threshold of slice s, before the trim |
| 0x18 | CDR_CTRL | en | 0 | rw | 0x1 | 1: the clock recovery runs once the sequencer is past the offset trim (cal_o 0); 0: it holds CDR_CODE.fine_start, lock cleared |
| 0x18 | CDR_CTRL | pd_mode | 1 | rw | 0x0 | phase detector vote: 0 the sign of late - early, 1 a majority by pd_margin |
| 0x18 | CDR_CTRL | pd_margin | 6:2 | rw | 0x0 | the majority's margin (pd_mode 1; 0 taken as 1) |
| 0x18 | CDR_CTRL | kp | 9:7 | rw | 0x5 | tracking proportional step 2^kp / 16 fine LSB a vote (once cdr_lock_o has risen; CDR_ACQ before) |
| 0x18 | CDR_CTRL | ki | 13:10 | rw | 0x8 | tracking integral step 2^-ki fine LSB a vote |
| 0x19 | CDR_LOCK | lock_win | 3:0 | rw | 0x5 | lock window 2^lock_win cycles (below 2 taken as 2) |
| 0x19 | CDR_LOCK | lock_frac | 7:4 | rw | 0x1 | a window is quiet when |sum of votes| <= 2^(lock_win - lock_frac) |
| 0x19 | CDR_LOCK | lock_n | 11:8 | rw | 0x8 | quiet windows for cdr_lock_o (0 taken as 1) |
| 0x1a | CDR_CODE | coarse | 5:0 | rw | 0x3f | the oscillator's coarse code (dco_coarse_o) with CDR_FREQ.acq_off 1 or CDR_CTRL.en 0, held (below 32 taken as 32: CDR_FOUND.floor); not stepped by the loop; its reset, the slowest code, is also the code from the reset to the acquisition's first window |
| 0x1a | CDR_CODE | fine_start | 13:6 | rw | 0xff | the fine code (dco_fine_o) while the loop holds, and the integral's start (with acq_off 1) |
| 0x1b | CDR_STATUS | locked | 0 | ro | 0x0 | cdr_lock_o |
| 0x1b | CDR_STATUS | acq | 3 | ro | 0x1 | 1: the loop runs on the acquisition gains (CDR_ACQ), from its start until cdr_lock_o first rises; 0: on CDR_CTRL's kp, ki |
| 0x1b | CDR_STATUS | near_end | 2:1 | ro | 0x2 | {integral above 239 LSB, below 16 LSB}: the fine code near an end of its range |
| 0x1b | CDR_STATUS | fine | 15:8 | ro | 0xff | the fine code in effect (dco_fine_o) |
| 0x1c | CDR_INTEG | integ | 15:0 | ro | 0xff00 | the loop's integral, its upper 16 bits: fine LSB in 8.8 |
| 0x1d | CDR_ACQ | kp_acq | 2:0 | rw | 0x6 | the acquisition's proportional step 2^kp_acq / 16 fine LSB a vote (from the loop's start until cdr_lock_o first rises) |
| 0x1d | CDR_ACQ | ki_acq | 7:4 | rw | 0x5 | the acquisition's integral step 2^-ki_acq fine LSB a vote |
| 0x1e | CDR_FOUND | coarse | 5:0 | ro | 0x3f | the coarse code the frequency acquisition found (held by the loop; CDR_CODE.coarse with CDR_FREQ.acq_off 1) |
| 0x1e | CDR_FOUND | fine | 13:6 | ro | 0xff | the fine code it found (the integral's start) |
| 0x1e | CDR_FOUND | refused | 14 | ro | 0x0 | 1: the last CDR_FREQ write was refused (ref_cnt below 16 or above 6.4 ref_div): CDR_FREQ kept its value; 0 after an accepted write |
| 0x1e | CDR_FOUND | floor | 15 | ro | 0x0 | 1: a forced code (CDR_FREQ.acq_off 1 or CDR_CTRL.en 0) with CDR_CODE.coarse below 32: the oscillator runs at coarse 32 (CDR_FERR.state 5) |
| 0x1f | CDR_FERR | err | 11:0 | ro | 0x0 | the last frequency window's count error: count - expected (two's complement, clamped to -2048..2047) |
| 0x1f | CDR_FERR | state | 14:12 | ro | 0x0 | acquisition: 0 off, 1 coarse search, 2 fine search, 3 found (the loop not yet running), 4 tracking (the monitor), 5 off with the forced code's coarse held at 32 (CDR_FOUND.floor) |
| 0x1f | CDR_FERR | freq_ok | 15 | ro | 0x0 | the last monitor window within CDR_FREQ.mon_tol |
| 0x20..0x33 | TRIM | trim | 6:0 | frc | 0x0 | signed offset trim of sampler q = 5s + w (two's complement, -63..63) |
| 0x34 | CDR_DSTAT | misses | 7:0 | ro | 0x0 | the last lock window's edge misses (saturating at 255) |
| 0x34 | CDR_DSTAT | syms | 15:8 | ro | 0x0 | the last lock window's symmetric transitions / 4 (saturating at 255) |
| 0x40..0x53 | TH | word | 6:0 | frc | 0x0 | signed threshold word of sampler q (adapted + trim, saturated; two's complement) |
<!-- regmap table: end -->

## Clock recovery (pilark_cdr)

`rtl/pilark_cdr.sv` is the bang-bang clock recovery for the lane's oscillator (the project
overview, "Oscillator (DCO)"), instantiated in `pilark_logic` and read by every tool
(`pilark.benches.reset.RTL_SOURCES`: lint, synthesis, the training build, the reset bench, the
flow). Its controls are the registers CDR_CTRL, CDR_LOCK, CDR_CODE and CDR_ACQ, read back through
CDR_STATUS and CDR_INTEG ("Register map"). The lane's benches still run on the bench's eight
fixed phases: the oscillator's codes go to no oscillator in any bench yet. Its header holds the
design note (rules, arithmetic, figures); in short:

- Phase detector: symmetric transitions only, (D-1, D0) in {(3,0), (0,3), (2,1), (1,2)} with
  neither symbol a bubble (their crossing is at the edge sampler's threshold 0 whatever their
  ISI); rising (D0 >= 2): E = 1 is late; falling: E = 0 is late. Per 500 MHz word, d = late -
  early over the 32 symbols (symbol 0 paired with the previous valid word's symbol 31), and one
  vote v in {-1, 0, +1}: the sign of d (`pd_mode_i` 0) or a majority by a margin (`pd_mode_i` 1:
  |d| >= `pd_margin_i`).
- Loop filter on the fine code (8 integer, 16 fraction bits): integral I -= v 2^-ki LSB,
  proportional -v 2^kp / 16 LSB, a first-order sigma-delta from the fraction to the 8-bit fine
  code; two gears: CDR_ACQ's kp_acq, ki_acq from the loop's start until `locked_o` first rises,
  then CDR_CTRL's kp, ki until the loop holds again (CDR_STATUS.acq says which); I and the code saturate at both ends (never wrap). A late clock (v = +1) lowers the code:
  a set bit lowers the frequency. The coarse code is held while the loop runs, the frequency
  acquisition's (`coarse_i`, CDR_CODE, with CDR_FREQ.acq_off 1, held at 32 or slower: "Frequency
  acquisition (pilark_fll)", Bound) (a coarse step is about 215 fine
  LSB of 78 to 160 ppm on pilark.model.stated's tables, not known to better than about 7 %: a step
  inside the loop would lose the data); `near_end_o` flags an integral within 16 LSB of an end.
- Lock detector: windows of 2^`lock_win_i` cycles. A window whose edge misses with the window
  before's reach CDR_DATA.miss_max 2^`lock_win_i` / 16 (4 at the reset: a slip), or that holds
  fewer than CDR_DATA.sym_min 2^(`lock_win_i` - 1) symmetric transitions (no data), drops the
  lock at once, score 0; a slip also disarms it, so that it rises again only at a quiet window on
  a full score (16 quiet windows, 1.02 us). Otherwise the window scores +1 when |sum of votes|
  <= 2^(`lock_win_i` - `lock_frac_i`) (quiet) and -1 when not (0 to 15); `locked_o` from a score
  of `lock_n_i` while armed until the score falls to 0 ("Lock on the data", below). With the
  acquisition on, a frequency window beyond CDR_FREQ.mon_tol (the monitor, below) clears the
  score and `locked_o`, and so does the integral at either rail: the edge misses catch every
  slip, the transition floor the absence of data, the vote sums a clock off in frequency (up to
  about 325 ppm), the monitor offsets over 977 ppm from the reference (mon_tol 1). Before
  2026-12-22 a window was loud at 8 misses and cost 4, and only 16 misses in one window or a score
  of 0 cleared the lock: slips in bursts kept it, and the oscillator's walk alone at times lost
  it (docs/failures.md, "Clock recovery: the lock held through slips in bursts", "... the lock
  fell on a locked loop with the oscillator's walk").
- Latency: the word on the inputs at clk_i edge t sets the vote at t (the flags, the two counts,
  the difference and the vote rule in one stage) and moves `code_o` by the proportional step at
  edge t + 1 and by the integral's step at t + 2: 2 and 3 edges from `pilark_deser2`'s pair
  register (3 and 4 before the flags and the counts shared a stage). The vote stage's depth is
  an estimate from the logic (about 25 gate delays, of the order of 1 ns at the slow corner);
  the code stage's 27-bit sum behind it in the same cycle would be about twice the cycle, so the
  proportional step is at the second edge after the pair, not the first.
- Defaults (the registers' reset values): tracking kp 5 (Kp = 2 LSB), ki 8 (Ki = 2^-8 LSB a
  vote), from the logic bench's closed-loop runs (the first ring's period jitter, 194 fs, walked the phase
  0.0088 UI rms a cycle, which kp 2 could not follow; the regulated ring's 162 / 205 fs at tt /
  ss, from `make clock-jitter`, walk it 0.0073 / 0.0093 UI); acquisition kp_acq 6 (4 LSB), ki_acq 5
  (2^-5 LSB); pd_mode 0, lock_win 5, lock_frac 1, lock_n 8. With a loop delay D of about 5
  cycles (an estimate of the path from the edge sampler through the deserialisers and this
  module, 6 before the cut; not measured), the tracking limit cycle is about 2 (D + 1) Kp LSB
  2 ns = 4.7 ps (0.075 UI) at tt peak to peak (5.5 ps with D = 6).
- Acquisition: Delta0^2 / (2 Ki Kp) cycles for an offset of Delta0 LSB, on paper; for the 2250
  ppm of CDR_CODE.fine_start's reset 128 at tt on the first ring (23 LSB; 14.2 at ss, 37.5 at ff) at the
  acquisition defaults, 2116 cycles (4.2 us) at tt, 807 (1.6 us) at ss, 5625 (11 us) at ff,
  against 68k cycles (135 us) at tt on the tracking gains. It does not hold there: with the
  loop delay the proportional correction is D cycles late, and for a slip period of T cycles
  the pull changes sign once D exceeds about T / 4 (the pull-in range of a bang-bang loop, about
  1 / (4 D) UI a cycle: 1560 ppm at D = 5); and a slip much faster than the lock window reads
  quiet, so `locked_o` rises (and the gears shift) on a slipping clock. The loop check below
  found no gain pair that acquires 2250 ppm; the gears shorten the lock within the pull-in
  range (at +200 ppm, tt: 322 cycles against 1154 on the tracking gains alone). The frequency
  acquisition (below) now brings the loop within the pull-in from any code.

### Lock on the data

The lock detector's design note is `rtl/pilark_cdr.sv`'s header ("Lock detector", "Data",
"Slip detector"); in short:

- Data: a window counts as quiet only with at least `sym_min` 2^(`lock_win` - 1) symmetric
  transitions in its first 2^`lock_win` - 1 cycles (CDR_DATA.sym_min, reset 4: 64 in the 32-cycle
  window). With no data every vote is 0 and the sum alone reads quiet. PRBS7 as the lane's Gray
  PAM4 (`pilark.model.pam4`) holds 32 symmetric pairs in its period of 127 symbols (25.2 %), 248 to 253
  in the 992 symbols of a window's counted 31 cycles wherever the window starts (counted from the
  generator, 2026-12-21); at the wait's thresholds (all three data samplers near 0, so every sign
  change pairs 0 and 3) every sign change counts, 64 a period. The model at fixed phases gave 258
  a window at ff's trained codes and about 450 at the wait's (a study run of 2026-12-21, not
  kept). The reset asks for 64, a quarter of the least. In the closed loop on the model
  (the model bench at tt, ss and ff, working tree, 2026-12-21: its four trainings a corner, two
  tap rules on the nominal and 14 dB channels) CDR_DSTAT.syms read 49 to 62 (196 to 248
  transitions) in every window recorded after the lock.
- Slip detector: an edge miss is a symbol pair whose decisions lie on one side of 0 (their middle
  samplers' bits equal) with the edge bit between them on the other. Near the lock it does not
  happen; when the phase sweeps the UI, the data instants reach the crossings of the symbols sent
  and their decisions lose their sign while the edge bit between them does not. The same study at
  fixed phases: 0 misses in a 32-cycle window within about 0.1 UI of the lock point, 6 at +0.1 UI
  on a 14 dB channel, 30 to 70 at 0.2 to 0.5 UI; slipping at 300 to 10 000 ppm, 19 to 26 a window
  (16 at the least) on the nominal channel and 8 to 14 on the 14 dB one. CDR_DATA.miss_max 2 (the
  reset) drops the lock at 4 misses over a window and the one before (a burst split by a window's
  end is counted whole), and a slip disarms it for 16 quiet windows, longer than bursts five or
  ten windows apart (the module bench: a burst of two fast slips reads 4 to 8 misses). The odds a
  window, as the header of `rtl/pilark_cdr.sv` states them from the counts (Poisson estimates): a
  slipping loop reads a quiet window with about 7.6e-11 on the nominal channel and 9.3e-5 on the
  14 dB one (0.45 at 14 dB with the earlier bound of 8 in one window), and a false lock needs 8 in
  a row (16 after a slip); a locked loop (0 misses in every window recorded after the lock in the
  clean-clone CI run of e01dca8's cdr bench, about 13 000 windows at tt) drops falsely with about
  1.9e-15; its vote-loud windows (14 % on the module bench's walk) cost one count each, and from a
  full score the lock falls only after 15 more loud than quiet windows (about 1.5e-12). A loop held
  0.1 UI off its lock point on the 14 dB channel (6 misses a window) would drop: the lock also
  says that the phase sits near its lock point. In the closed loop on the model (as above)
  CDR_DSTAT.misses read 0 in every window recorded after the lock, and `cdr_lock_o` did not fall
  after it in any of the twelve trainings (2026-12-21, the earlier detector). Closed around the
  model with this one (signoff sim of the cdr bench at tt, ss and ff, working tree, 2026-12-22,
  15:54 to 16:02 UTC): every earlier cdr figure as in the clean-clone CI run of e01dca8 (the lock
  times among them) but ref_misset's slip count (its run lengthened for the scaled time-out) and
  one tolerance run's estimate at ff (0.0785 to 0.0786 UIpp, the figure unchanged); no word
  locked while slipping over every case and every run of the tolerance search (row
  cdr_slip_lock), the 40 MHz burst case (0.6 UIpp) slipping 48 / 146 / 28 times with the lock 0
  throughout; the idle case relocked 1.173 / 1.175 / 0.717 us after the data's return; no word
  locked on the noise input. The model bench at tt on it (signoff sim, working tree, 2026-12-22,
  16:06 to 16:10 UTC; its trainings on the nominal and 14 dB channels with the clock recovery
  closed) printed every figure as in that CI run (settle 25.41 us), and the logic bench (16:04
  UTC) its six cases' figures as in it; ss and ff of the model bench were not run.
- What each part reads: the edge misses every slip, however fast or slow, whatever the frequency
  monitor says (a transmitter beyond the pull-in with the oscillator at the reference: 3000 ppm
  read locked in 4050 of 5000 cycles before the misses); the vote sums a clock off in frequency
  up to about 325 ppm; the transition floor the absence of data (an idle link drops the lock at
  its first window); the monitor the oscillator against the reference. A dead input whose
  samplers toggle on noise makes symmetric pairs in half its symbols but edge misses in a quarter
  (about 240 a window): every window drops the lock (tests/test_rtl_cdr.py; the cdr bench's noise
  case).
- The sequencer ("The sequencer", state 7): its wait ends only on CDR_CTRL.en, `cdr_lock_o` and
  the frequency monitor all 1; its time-out (16384 cycles at ref_cnt 32, scaled with the
  acquisition's windows up to 32768) raises FAIL.to_cdr (sticky) and STATUS.fail (live, until
  the lock comes) and the wait goes on, adapting nothing, so that the done state is reached only
  through a lock; in any later state a loss of the lock, of the frequency or of CDR_CTRL.en
  brings it back to the wait, and when the lock returns it goes back to the done state and
  `cal_done_o` with no register written.

### Frequency acquisition (pilark_fll)

The chosen design is a reference-clock frequency-locked acquisition (`rtl/pilark_fll.sv`, inside
`pilark_cdr`, on `clk_1g_i`; its header is the design note). Its pull-in range is the whole
oscillator: every coarse code 0 to 63 with the fine code, against a reference the registers
describe (CDR_FREQ: `ref_cnt` counts of `clk_1g_i` in `ref_div` reference periods, reset 32 in 5,
156.25 MHz against 4 GHz). From the reset, with no register written (times at ref_cnt 32, in the
reference's time):

| Step | Windows | Resolution (1 count) | Time |
|---|---|---|---|
| the reset code (63, 255): the slowest at every corner | | | to the first base window, 32 ns |
| coarse approach from code 63 at fine 255, down by n = |e_n| / 21.3 codes a window (at least 1), stopping at x >= -1.56 % (a one-code step past the target steps back) | about 9 to 11 windows of 512 ns, each opening at the first reference edge after its predecessor's verdict | 1953 ppm | about 5.5 to 6 us |
| fine search from 255: fine += 28 e_n / 2^step LSB | 256, 512, 1024, 2048, 4096 ns | 3906 to 244 ppm | about 8.1 us |
| hand-over to the bang-bang loop (its integral loaded with the found fine code) | | | about 13.6 us |
| monitor windows (`freq_ok`), vote windows (`cdr_lock_o`) | 2048 ns back to back; 64 ns | 488 ppm | about 2.6 us more |

- Counting: the reference through two flops (the only clock crossing; the metastability
  argument is in the module's header: a late resolution moves an edge by one cycle, which is
  the count's own +-1), a base-window divider, and one counter of the count error, started at
  1 - `ref_cnt` 2^j' when a window opens (from registers: no 1 GHz cycle holds more than an
  increment; the verdict then takes seven register stages: the module's header, "Timing", with
  the versions that failed the flow's setup repair at 1 GHz and 970 ps).
- Any reference: the windows are 2^j' base windows with j' = j + 5 - k for `ref_cnt` in [2^k,
  2^(k+1)), so that a window's expected count is 2^(j+5) (1 + f) whatever `ref_cnt`, and every
  count error is scaled by 1 / (1 + f) to 12.5 % (a constant of the three bits after
  `ref_cnt`'s leading one: one adder); at the reset (32) nothing changes. Counts below 16 were
  scaled as 16's (at 8 a window expected half the counts the search was scaled for, and the
  approach stopped up to about 5 % slow); CDR_FREQ now refuses them (below).
- Bound (the logic's clock, `clk_1g_i` = the ring / 4, timed at 970 ps: 4.1237 GHz at the ring).
  The target is 4 `ref_cnt` f_ref / `ref_div`, and the acquisition presents codes up to about 2 %
  over it; nothing in `pilark_fll` bounds it (`ref_cnt` 33 at `ref_div` 5 took the ring to 4.1276
  GHz; `ref_div` 0 or 1 drove the search to code (0, 0), 5.8 to 8.0 GHz). `pilark_cdr_regs` takes
  a CDR_FREQ write only when `ref_cnt` >= 16 and 5 `ref_cnt` <= 32 `ref_div` (`ref_cnt` <= 6.4
  `ref_div`: at most 4 GHz with the interface's 156.25 MHz reference, 3.1 % under the timed clock);
  any other write is refused whole (CDR_FREQ keeps its value, CDR_FOUND.refused 1 until the next
  accepted write): `ref_div` 0, 1 and 2 with every count, counts below 16 at every divider. A
  forced code (CDR_FREQ.acq_off 1 or CDR_CTRL.en 0: CDR_CODE's) has no measure behind it and the
  logic cannot tell the corner, so its bound is the fastest corner's: on the stated ff table coarse
  30 at fine 0 runs 4.1327 GHz, 32 4.0297 GHz (measured, 2.3 % under); a forced coarse code below
  32 is held at 32 (`pilark_cdr`, CDR_FOUND.floor 1, CDR_FERR.state 5), whatever fine code the
  loop runs. The price, said plainly: a forced code reaches 3.20 GHz at most at tt and 2.39 GHz at
  ss, so the forced-code path serves 4 GHz at ff only; a reference below 156.25 MHz cannot serve
  4 GHz (78.125 MHz needs `ref_cnt` 12.8 `ref_div`: the earlier 64-in-5 case is refused; 64 in 10
  periods of 156.25 MHz stands for it), and the bound trusts the reference: one faster than 156.25
  MHz runs every accepted target up with it (the logic has no time of its own).
- Coarse approach: the ring's period is about linear in the coarse code (5.2 to 8.0 ps a code on
  the stated tables), so the codes between a period P and the target's are at least 29 |x| for a
  count that reads x below the target; the step 24 |x| never passes it. It replaces a binary search
  that presented codes up to 15 coarse steps faster than its target and so ran the logic's clock
  far over its timed period (docs/failures.md). The fastest code it presents is its last trial, at
  most one coarse step less the 1.56 % over the target (+1.9 % at ss's 3.4 % step); the fine
  search then comes down from 255; `flow/pilark_logic.sdc` times `clk_1g_i` at 970 ps (4.12 GHz
  at the ring), above every code the module bench saw presented on the stated tables.
- Fine search: the move is the error's LSB on 140 ppm a LSB (between the stated tables' 78 and
  160), so each window removes 56 to 114 % of the error (within the 11 % of the scale) and the
  windows double as it shrinks. On 163 ppm a LSB (the slowest LSB, so that the search would never
  pass its target) the module bench handed over up to 821 ppm off at ff's 78 ppm (each window took
  out only 48 %); a Python model of the counts' quantisation (a study run, not kept) ended within
  433 / 298 / 356 ppm at 78 / 110 / 160 ppm a LSB with 140 ppm, and presented at most 0.84 % over
  the target.
- Coarse boundary: a fine search ending below 16 or above 239 steps the coarse code (once more
  at most, and only on in the same direction) and searches again (8.1 us more). With the
  approach's stop a target at 4 GHz on the stated tables lies at fine 24 to 239, inside it, on
  paper; the module bench took the step with the reference moved +1 % at tt and +0.8 % at ss, and
  on a table whose coarse step the approach's stop leaves beyond the window.
- Monitor: after the hand-over the same counter over 2048 ns windows (at `ref_cnt` 32; a count
  is 488 / (1 + f) ppm: 488 at 16, 32 and 64, 248 at 63); its bounds are in ppm at every count,
  scaled by 1 + f to an eighth: `freq_ok` is |e| <= ceil(`mon_tol` (1 + f)) (1 count at 32, 2 at
  63 for the reset `mon_tol` 1): it passes any offset under 488 ppm from the reference and, at
  32, fails any over 977 ppm. CDR_DATA.reacq_n (reset 4) windows in a row out of tolerance or with
  the loop's integral at either rail at any cycle of the window (the earlier check read one
  cycle's snapshot a window) start the fine search again, coarse kept; one window over 16 (1 + f)
  counts (7800 ppm at 32, 7440 at 63) starts the approach again from the slowest code, which
  reaches any coarse code (the fine search with the coarse code kept reached two boundary steps at
  most); a reference that stops mid-window reads as fast and ends there too. CTRL.restart runs the
  whole acquisition again.
- Status: CDR_FOUND (the codes found), CDR_FERR (the last window's count error, the state: 0
  off, 1 approach, 2 fine, 3 found, 4 tracking, 5 off with the forced code held at coarse 32;
  `freq_ok`); CDR_FREQ.acq_off 1 gives the loop of before (CDR_CODE's codes, coarse 32 or slower,
  the lock without the monitor).

Module bench (`tests/test_rtl_cdr.py`, `rtl/tb/tb_cdr.sv`'s loop mode with `+dco=1` in Verilator,
built once a pytest run; the stimulus mode in Icarus; a test runs two loop cases in both and
requires the same lines): the oscillator from a table (`+tab`: pilark.model.stated's tables of tt, ss
and ff, `pilark.model.phase.DcoTable.stated`, or a synthetic one of coarse steps spread 0.94 to 1.06
over the codes), the reference as floor(2 f_ref t) mod 2 of the oscillator's accumulated time t;
the decisions and every edge bit sampled at the phase on the straight line between the symbols
sent (so that edge misses come only from a phase far from the lock), the walk of 0.0088 UI rms a
cycle, seed 1, the reset gains; the RTL, not the schematic (Verilator, working tree, 2026-12-21,
after the fine search's move on 140 ppm a LSB):

| Case | Result |
|---|---|
| stated tables from reset, the reference moved -20000 to +20000 ppm over a coarse step, the transmitter +-200 ppm | hand-over within -78.5 to +192.7 ppm at tt, -233.1 to +432.6 at ss, -290.5 to -0.4 at ff; locked from cycle 6877 to 8200, 11 184 to 11 579 for the two cases that took the coarse boundary step (tt +1 %, ss +0.8 %); no slip after the lock |
| the fastest ring frequency presented from the reset | 4.0832 / 4.0859 / 4.0823 GHz at tt / ss / ff, under the 4.1237 GHz at which `flow/pilark_logic.sdc` times `clk_1g_i` |
| CDR_FREQ.ref_cnt 20, 32, 64 with their references | hand-over at -0.4 / +108.1 / +108.1 ppm (tt), -39.8 / +432.6 / -197.1 (ss), -353.3 / -121.7 / -121.7 (ff); each locked |
| no data, tt / ss / ff | one hand-over; `locked_o` never 1; CDR_DSTAT 0 |
| the transmitter +-3000 and +-10000 ppm (beyond the pull-in) | `locked_o` never 1 (329 to 926 slips in the last 3000 cycles; 89 to 90 % of the windows with 16 edge misses or more); before the lock read the data, 3000 ppm read locked in 4050 of 5000 cycles |
| the integral put at 0 or at its top on a locked tt case | `locked_o` 0 from the next window; the fine search again 2.7 us later (reacq_n 4 windows); found 20 / 140 and locked again |
| CTRL.restart on a locked tt case; and during the fine search | the approach and the fine search again, found 20 / 140, locked again at cycle 16 543; a restart during the fine search: one hand-over and a lock |
| ref_cnt mis-set to 33 and 31 (at the module's port, which the register now keeps from 33) | never locked; found 19 / 53 and 21 / 217; with 33 the ring reached 4.1276 GHz, over the timed 4.1237 GHz: CDR_FREQ refuses 33 at ref_div 5 (below) |
| CDR_FREQ written with every ref_cnt 0..255 and ref_div 0..15 (`rtl/tb/tb_cdr_regs.sv`, Icarus, 2026-12-22) | 549 of the 4096 pairs taken (16 <= ref_cnt <= 6.4 ref_div), each read back as written; every other refused whole with CDR_FOUND.refused 1 (a 10-bit 5 ref_cnt first took 205 at ref_div 1: mended, 11 bits); CDR_FOUND.floor 1 at state 5 only |
| a forced code at coarse 0, 31, 32, 45, fine 0, on the ff table (Verilator, 2026-12-22) | coarse 32, 32, 32, 45 in effect, acq_state 5 for the first two; the fastest frequency presented 4.0297 GHz |
| ref_cnt 24 and 63 against their references, an oscillator no code moves at +1 % and at -20 % (2026-12-22) | each window reads 1 % of R 2^(j + 5 - k) counts to +-1 (7.68 / 10.08 in the approach's); at -20 % the approach steps 4 codes a window at R 24, 32 and 63 alike |
| the monitor at R 63 and 32, +490 / +1000 and +450 / +1000 ppm; the re-acquisition's bound at +5000 / +10000 ppm (2026-12-22) | R 63 passes windows that read 2 counts (under 488 ppm; the raw bound of 1 failed them), fails 4 or 5; R 32 passes 0 or 1, fails 2 or 3; +5000 ppm (20 counts at R 63) waits 4 windows, then the fine search; +10000 ppm the approach after one window, at both |
| the integral at a rail for a cycle or two in a monitor window of the opened loop (mon_tol 3, reacq_n 1; 2026-12-22) | that window reads bad and the fine search runs at its end (the snapshot read it good); with no poke no window is bad |
| the reference moved by -6 % on a locked tt case (2026-12-22) | a window of +38 counts, the approach again from coarse 63, found 23 / 109 (-21.1 ppm); the earlier RTL (the fine search, coarse kept) found 22 / 255, 5276 ppm off |
| a synthetic table whose target lies beyond the fine window at the approach's code (2.146 %, 95 ppm, fc[20] 11200 ppm fast) | nine approach windows, a boundary step, found 21 / 16 (-118.3 ppm), locked from cycle 11 317; `cdr_lock_o` then 0 in 256 of the last 1000 cycles with no slip (the vote windows on this ideal loop: a strict xfail, `signoff/pending`, cdr-lock-vote-walk) |

The file holds 241 tests, 240 passing and that one xfail (`build/venv/bin/python -m pytest -q -n 4
tests/test_rtl_cdr.py`, working tree, 2026-12-22, 33 s wall with the build; 218 on 2026-12-21).
Lock detector known answers in the stimulus mode (Icarus): the transition floor at exactly 64
against 63 in a window, the miss bound at 8 against 7 (11 against 12 at miss_max 3), the clear at
16 against 15, the window's last cycle left out, miss_max 0, CDR_DSTAT's saturation, and the edge
miss's truth table over the 16 level pairs with bubbles; seven hand-made mutants of the lock
detector (a scratch copy, not kept) each failed a test. In `pilark_logic`
(`tests/test_rtl_cdr_logic.py`, Icarus, a reference against the bench's fixed clocks): the
acquisition's timeline from the reset, CTRL.restart after the lock (CDR_FERR.state 4, 0, 1, 2, 4
and the sequencer 0, 1, 7, 2 at the new lock), CDR_DATA's resets and read-back, CDR_DSTAT's
counts, no data (the loop runs, the lock never rises, FAIL.to_cdr 16384 cycles into the wait and
the sequencer in it to the run's end); `tests/test_rtl_seq.py`: the wait's time-out with the codes
held, a loss of the lock alone bringing the sequencer back from SeqDone and from SeqAdapt.

The module's first tests, before the frequency acquisition (`tests/test_rtl_cdr.py`, Icarus with
`rtl/tb/tb_cdr.sv`; RTL, not the schematic; they stand, with their stimulus words' edge bits now
following the sign between symbols of one sign): the phase detector on all 16 level pairs with E = 0 and 1 (the four symmetric pairs both ways as
the rule says, the other twelve ignored), the pair across words, a word that is not valid, a
bubble on either side; the sum and both vote rules against a reference count on 200 random
words; the loop filter's constant late and constant early, bit for bit against the header's
arithmetic, with the stated latency and amounts (Ki a cycle, Kp in the code's sum); gains 1 / 4
LSB and 1/8 / 1/32 LSB both ways; saturation at both ends with large gains (no wrap, and back);
`en_i` low holding the start code; the lock detector on a zero-mean stream (locked at the fourth
window's end), on biased streams both ways (never), at its bound (8 of 32 quiet, 10 loud), on a
loss and over one loud window; every output bit 0 or 1 after a reset with X inputs; a missing
stimulus failing the bench; a copy with the integral's sign slipped failing the direction check;
the two gears (acquisition Kp 4 LSB, Ki 2^-4 against tracking 1/4 LSB, 2^-8: every integral step
before the lock edge the one, every step after it the other, CDR_STATUS.acq's bit with them, and
back to acquisition on a hold); Verilator `--lint-only -Wall` on the module alone (no waiver); a
Yosys synthesis of the module alone. 27 tests, all passing (`build/venv/bin/python -m pytest -q
-n 4 tests/test_rtl_cdr.py`, working tree, 2026-12-20 11:45 UTC, 30 s wall).

Synthesis of the module alone (`TMPDIR=/tmp yosys -p "read_slang rtl/pilark_cdr.sv --top
pilark_cdr; synth -top pilark_cdr; stat"`, working tree, 2026-12-20 12:00 UTC): 1 989 generic
cells, 105 of them flops (all with an asynchronous reset; 2 143 and 169 before the delay cut,
whose flags register of 64 bits is gone). Before the cut, the longest path after `abc -g` with
two-input gates and muxes (`ltp -noff`) was 51 gates, from the sigma-delta's residue through its
adder into the fine code (39 for `pilark_logic`, "Timing"); not run again after it. With the
frequency acquisition (`read_slang rtl/pilark_fll.sv rtl/pilark_cdr.sv --top pilark_cdr; synth
-flatten -top pilark_cdr`, working tree, 2026-12-21 01:08 UTC): 2 864 generic cells, 267 flops;
`pilark_fll` alone 783 cells (160 flops: its count error is a counter started from a register of
minus the expected count, and its verdict passes four register stages at 1 GHz, its header,
"Timing"), `pilark_cdr_regs` alone 134 (46 flops: CDR_FREQ's 16 and the 30 bits of status
captured on `clk_i`).

`pilark_logic` with the clock recovery (the command of `make synth`: Yosys `read_slang`, `synth
-top pilark_logic`, generic cells; working tree, 2026-12-20): 14 560 cells, 2 252 of them flops,
against 12 533 and 2 047 for the same command on the RTL before it (the same day): 2 027 cells
more, 205 flops (`pilark_cdr`'s 169 less the per-cycle sum's 7 that nothing reads, the five
registers' 40 bits, the enable's 4-bit count). The flow's run of it is below. With the bounds on
the oscillator's code (CDR_FREQ's refusal, the forced code's floor, the monitor's bounds in ppm,
the rail over a window, the re-entry from the slowest code; the same command, working tree,
2026-12-22): 17 338 cells, 2 540 flops, against 17 192 and 2 519 on the RTL before them (146
cells more: `pilark_fll` alone 1 388 to 1 480, `pilark_cdr_regs` alone 207 to 266).

A check of the loop's arithmetic, not a model of the lane: the bench's loop mode closes the RTL
around an ideal phase integrator (edge bits from the sign of the phase error on the symmetric
transitions, random ones elsewhere, random PAM4 levels; the fine code acts on the phase rate 3
cycles after `code_o`; no ISI, no DCO nonlinearity, the tb's fine step a constant). After the
delay cut (a loop delay of 5 cycles; Icarus, working tree, 2026-12-20 11:30 to 11:50 UTC, seed 1,
the phase walk of 0.0088 UI rms a cycle, 8000 cycles; tracking kp 5, ki 8, acquisition 6 / 5):
+200 ppm at a LSB of 97.7, 158 and 60 ppm, no slip, the mean fine code 128 - ppm / LSB to 0.03
LSB, `locked_o` from 322, 258 and 482 cycles (1154 at tt on the tracking gains alone), the phase
2.1, 2.6 and 1.8 ps rms over the last 4000 cycles; at ff `locked_o` read 0 at times until 7586
cycles (Kp = 2 LSB is 120 ppm there, slower than the walk). +2250 ppm at tt (`pilark_cdr`'s
header lists the gains): no gain pair acquired it; `locked_o` rose at 258 cycles on the slipping
clock (as at 1000 and 1500 ppm), 400 to 900 slips followed, and the mean fine code stayed at 121
to 138 (105 asked). Closed around the model after the cut (`python -m pilark.benches.logic
--only nominal lock_p200_50 jtol_40mhz --jobs 3`, working tree, 2026-12-20 11:50 UTC; the model
with the stated DCO table and period jitter, seed 1, not the schematic; tracking kp 5, ki 8,
acquisition 6 / 5, fine_start 151): lock_p200_50 locked 1.52 us from reset (0.53 us from the
enable), no slip in the 50 us after it, 0.27 UI peak to peak of phase after the lock;
jtol_40mhz (0.06 UIpp of SJ, 60 000 words) left 0.0257 UI rms of residual phase and estimated
0.068 UIpp of tolerance at 40 MHz, as before the cut (0.068; 0.026 UI rms), against the 0.15
asked. The same lock case with CDR_CODE.fine_start at its reset 128 (2250 ppm at tt): `cdr_lock_o`
rose at 1.53 us on a slipping clock, the sequencer left its wait, the loop slipped on (1032 slips)
until 37.7 us, and the pass ended with FAIL.eye_closed: the failure of the earlier RTL, not
fixed by the gears. The table below is of the RTL before the delay cut (a loop delay of 6
cycles; one gear, the then default kp 2, ki 8; Icarus, working tree, 2026-12-20 06:35 to 06:40
UTC, 20 000 cycles each, about 45 s each on one core):

| Case | locked_o from (cycles) | phase within 3 ps from | mean fine code (128 - ppm / LSB) | phase peak to peak, last 4000 cycles |
|---|---|---|---|---|
| +200 ppm, LSB 97.7 ppm (tt) | 2882 | 2555 | 125.954 (125.953) | 0.97 ps (0.016 UI) |
| -200 ppm, LSB 97.7 ppm | 2914 | 2571 | 130.047 (130.047) | 0.97 ps |
| +200 ppm, LSB 165 ppm (ss's largest step) | 1186 | 831 | 126.788 (126.788) | 1.66 ps (0.027 UI) |
| +200 ppm, LSB 60.3 ppm (ff) | 7266 | 6767 | 124.684 (124.683) | 0.63 ps (0.010 UI) |
| +200 ppm, tt, edge noise 0.03 UI rms | 2978 | 2581 | 125.954 | 1.54 ps |

With a random walk of the phase added, 0.0088 UI (0.55 ps) rms a cycle (the first ring's estimated
194 fs rms period jitter accumulated over the 8 periods of a cycle, free running; the regulated
ring's 162 / 205 fs at tt / ss give 0.0073 / 0.0093 UI; 12 000 cycles, tt LSB), the phase error was 3.8, 2.5 and 2.0 ps rms at Kp = 1/4, 1/2 and 1 LSB (kp 2, 3, 4), and
at the default `locked_o` never rose: the default's proportional slew (0.049 ps a cycle) is
below that walk. The gain that balances the limit cycle against the oscillator's jitter is for
the closed-loop bench with the lane to choose; the pytest runs the first three rows at 6 000
cycles.

In `pilark_logic` (its header; `rtl/pilark_logic.sv`):

- Input: the same bits as `pilark_votes`': the 32 symbols of `pilark_deser2`'s pair as
  `pilark_decode`'s wires (`therm` and `edge` by symbol) with the pair's valid; reset from the
  `clk_i` reset synchroniser.
- Enable rule: the loop runs while CDR_CTRL.en is 1 (its reset value) and the sequencer is past
  its offset trim: `cal_o`, the code in effect (an OVR.cal override included), has been 0 for
  CdrCalWait = 8 `clk_i` edges, the latency from a code register to the decisions (about 5
  cycles, as in `pilark_pkg`'s WaitCycles) with 3 to spare, so that no word decided with the
  samplers' inputs shorted (no data) reaches the loop. Otherwise it holds: the fine code and the
  integral are loaded with the start code and the lock is cleared. `cal_o` is 1 from the reset
  through the sequencer's start and trim, and again after CTRL.restart. The frequency acquisition
  runs from the reset on CDR_CTRL.en alone (it needs no data: the trim does not hold it), and the
  loop runs only once it has found its codes; the start code is the acquisition's (CDR_CODE's
  with CDR_FREQ.acq_off 1, whose coarse code then follows CDR_CODE.coarse one edge after the
  register). The loop never steps the coarse code.
- Ports: `dco_coarse_o[5:0]` (the oscillator's c0..c5, bit `k` to `c_k`), `dco_fine_o[7:0]`
  (f0..f7) and `cdr_lock_o`, static CMOS levels: `pilark_cdr`'s registers (`code_o` = {fine,
  coarse}, `locked_o`) straight to the ports, no logic after the flops, so no further code
  register adds to the loop delay. After reset: coarse 63, fine 255 (CDR_CODE's reset values,
  also `pilark_cdr`'s FineReset and CoarseReset: the slowest code at every corner, so that the
  ring, and the logic it clocks, never runs faster than timed; 20 and 128 before the approach),
  lock 0.
- Latency from the input ports: a pair in `pilark_deser2`'s pair register at `clk_i` edge t moves
  `dco_fine_o` by the proportional step at edge t + 2 and by the integral's step at t + 3. The
  later of the pair's two 1 GHz words is captured at the `clk_1g_i` edge 1 ns before t, the
  earlier one 2 ns before it: 5 ns (6 ns) from the capture of the later (earlier) word to the
  proportional step, 7 ns (8 ns) to the integral's (7 and 9 ns, 8 and 10 ns, before the cut).
- The sequencer's wait ("The sequencer", state 7): with CDR_CTRL.en 1, after the offset trim the
  sequencer waits for `cdr_lock_o` before the threshold and tap passes; after 16384 cycles (32.77
  us) at CDR_FREQ.ref_cnt 32 (scaled with the acquisition's windows, up to 32768) it raises
  FAIL.to_cdr and STATUS.fail and waits on, adapting nothing; with en 0 it does not wait. In any
  later state a loss of `cdr_lock_o`, a failed frequency window (the monitor's `freq_ok` falling)
  or CDR_CTRL.en written 0 brings it back to the wait: the loops hold their codes and the pass
  resumes once the lock is back (2026-12-22: the return needs no earlier wait ended on the lock,
  only the clock recovery's mode, "The sequencer"). (Before the lock read the data, a loss of
  `cdr_lock_o` alone did not bring it back: on the module bench's ideal loop at ff the vote
  windows read loud at times with no slip. In the closed loop on the model at ff, and at tt on the
  nominal and 14 dB channels, `cdr_lock_o` did not fall after the lock in any run of 2026-12-21.)
- Registers (addresses 0x18 to 0x1d, 0x0e, 0x0f, 0x1e, 0x1f, 0x34): CDR_CTRL (en, pd_mode,
  pd_margin, kp, ki: the tracking gains), CDR_LOCK (lock_win, lock_frac, lock_n), CDR_CODE
  (coarse, fine_start at the bits of `code_o`'s layout), CDR_ACQ (kp_acq, ki_acq), CDR_FREQ
  (ref_cnt, ref_div, acq_off, mon_tol), CDR_DATA (sym_min, miss_max, reacq_n), read/write;
  CDR_STATUS (locked, near_end, acq, the fine code in effect), CDR_INTEG (the integral's upper 16
  bits, fine LSB in 8.8), CDR_FOUND (the acquisition's codes), CDR_FERR (its last count error,
  state and freq_ok) and CDR_DSTAT (the last lock window's edge misses and symmetric transitions /
  4), read only. CDR_FREQ, CDR_DATA, CDR_FOUND, CDR_FERR and CDR_DSTAT are `pilark_cdr_regs`' (its
  acquisition status captured on `clk_i` from `pilark_fll`'s clk_1g_i registers), the others
  `pilark_regs`'; CTRL.restart also restarts the frequency acquisition; `reg_rdata_o` is the OR of the two blocks' read words. A register written at edge t is in `pilark_cdr`'s
  inputs from t on: CDR_CODE.coarse reaches `dco_coarse_o` at t + 1; a loop that holds loads a
  new fine_start at t + 1; CDR_CTRL.en written 1 with the enable rule met lets the first vote
  reach `dco_fine_o` at t + 1.
- Not read by any register: `pilark_cdr`'s per-cycle sum and vote and the integral's lower 8 bits
  (signals named `unused_*`, the project's convention for Verilator's lint; synthesis removes the
  sum's register).

The flow's run with the clock recovery (`flow/run.sh` on a copy of the working tree with the
clock recovery in `pilark_logic`, 2026-12-20 10:32 to 11:12 UTC, 2 405 s wall, eight threads at a
load of up to 13 from other work; the figures as `pilark.benches.flow --reports` reads them; not a
sign-off run): 13 701 cells after the flow's synthesis on the slow Liberty (1 926 um^2; 11 736
and 1 678 um^2 before it, "Cells": the goal of at most 12 000 cells is no longer met, 1 701
over), of them 2 098 flops (1 027 DFFASRHQNx1, 1 071 DFFHQx4; 822 and 1 071 before: every
register of `pilark_cdr` has its asynchronous reset). The floorplan at the same 30 % gave a die
of 84.1 um square (core 6 396 um^2; 78.8 um before), no change to `flow/config.mk`; 1 160 hold
buffers in the clock tree's repair; 35 % utilisation after routing. The detailed router took 29.1
minutes (3 283 violations after its first pass, 0 after its last). Routed, each corner timed
alone: setup +66.3 ps and hold +39.8 ps at the slow corner, setup +244.6 ps and hold +12.3 ps
at the fast one, 0 route violations. The worst setup path at the slow corner is the register
read, `reg_addr_i` to `reg_rdata_o` through the read's address decode (the map has five
registers more; the worst setup slack of the last run before, in flow/config.mk's comments, was
+89.2 ps); the clock recovery's own register paths are in the clk_i group, whose worst is that
read, so they have at least that slack; the 51-gate path above was not reported on its own.
`docs/layout_logic.png` is not redrawn from this run.

The flow's run after the delay cut, the gears and the sequencer's wait (`flow/run.sh` on a copy
of the working tree, 2026-12-20 11:38 to 12:45 UTC, 3 914 s wall, two threads; the copy's
CDR_ACQ reset values were kp_acq 5, ki_acq 6, since changed to 6 and 5, the rest the RTL
described here; `pilark.benches.flow --reports`; not a sign-off run): 13 729 cells after the flow's
synthesis (1 915 um^2), 2 043 flops (972 DFFASRHQNx1, 1 071 DFFHQx4); routed with 0 violations;
setup +82.5 ps and hold +19.4 ps at the slow corner, setup +233.8 ps and hold +10.3 ps at the
fast one. The worst setup path at the slow corner is still the register read (`reg_addr_i[6]` to
`reg_rdata_o[4]`), so every `clk_i` register path, the clock recovery's vote stage included, has
at least +82.5 ps; the vote stage's own path was not reported on its own.

Tests of the wiring (`tests/test_rtl_cdr_logic.py`, Icarus with `rtl/tb/tb_cdr_logic.sv`, the
whole `pilark_logic`; RTL): the six registers' reset values and every field written with
unequal values and read back at its position (CDR_CTRL written all ones reads 0x3fff, CDR_ACQ
0xf7);
CDR_CODE driving both ports while the loop holds (from the edge after the write); late and early
words from the reset with no override: the fine code held at 128 through the sequencer's start
and trim, then, from the ninth edge after `cal_o` falls, the header's arithmetic on the
acquisition gains bit for bit (down for late, up for early); CDR_CTRL.en 0 holding fine_start
with `cal_o` forced to 0, and the loop running from the second edge after en is written back to
1; the latency from the input ports, 5 ns from the later word's capture edge and 6 ns from the
earlier word's; the lock rising after 8 quiet windows of zero-mean votes and cleared with en;
the sequencer's wait: states 0, 1, 7, 2 with the move to 2 at the edge after `cdr_lock_o`
rises, the wait lasting exactly 10240 cycles (the time-out then; 16384 since the acquisition) on votes that never lock with FAIL.to_cdr set after
it, and 0, 1, 2 with no wait at en 0; a stimulus cut short failing the bench. 11 tests, all
passing (`build/venv/bin/python -m pytest -q -n 3 tests/test_rtl_cdr_logic.py`, working tree,
2026-12-20 11:55 UTC, 22 s wall). `tests/test_rtl_seq.py` writes CDR_CTRL.en 0 for its
fixed-clock lane; one case with en 1 checks the wait's time-out there (FAIL.to_cdr alone, the
pass TimeoutCdr cycles longer to within 20 windows). Not run: the closed loop with
the model's edge samples and the oscillator's measured steps (`pilark.model.phase`), and any bench
where the oscillator's codes move a clock.

Left open:
- (since built: the frequency acquisition against the reference clock, pilark_fll, and the lock
  on the data, "Lock on the data") a frequency acquisition from the first ring's 2250 ppm at
  CDR_CODE.fine_start's reset, and a transmitter beyond the pull-in from the reference read as
  locked;
- a failure cause for `near_end` or for a lock lost after the wait (the wait itself now holds the
  adaptation);
- the closed-loop bench with the model's edge samples and the oscillator's measured steps, which
  is to choose kp (its reset value trades the limit cycle against the oscillator's jitter,
  above).

## Edge rules beside a CDR

The edge-based tap rules (Roshan-Zamir et al., 2019, Section IV-B) derived again for a clock that
the bang-bang loop of "Clock recovery" positions with the same symmetric transitions (that
paper's Section III), and what each rule converges to on the model. The analysis and the model's
open-loop figures below were made with the FIR tap on the edge samplers, as the slice had it then.
Since then `pilark_votes`' edge mode takes the derived rules (FIR: the data-instant vote; IIR
amplitude: E against D-3; IIR index: E against D-4; "Tap rules"), and circuits/rx_slice.sp ties
the edge sampler's tap code to 0 (docs/failures.md, "A clock recovery on the edge samplers would
lock early"): the rows "edge samplers without the FIR" below are the slice as it is now. The
derived rules trained from reset at fixed phases on the model: docs/attempts/edge-rules.md.

**The edge sample on a symmetric transition.** Symbol n's edge sampler samples at
t_s + (Phi - 1/2) UI on the receiver's clock, with the data samplers' FIR tap and the IIR at the
edge instant (pilark.model.decide, pilark.model.phase). With e_k = p(t_s + (Phi - 1/2 + k) UI), a_{-k} the
amplitude of D-k, decisions right and r = exp(-UI / tau):

    y_e = F_e(sum_k e_k a_{-k}) - 3 w1 a_{-1} - A (1 - sqrt r) a_{-2} - sum_{k>=3} A (1 - r) r^(k-5/2) a_{-k}

On a symmetric transition (levels summing to 3) a_{-1} = -a_0, and near the crossing F_e is
linear with the edge instants' small-signal gain g_e (1.041 in the stated set), so

    y_e = a_0 [g_e (e_0 - e_1) + 3 w1] + sum_{k>=2} rho_k a_{-k} + sum_{k<0} g_e e_k a_{-k}
    rho_2 = g_e e_2 - A (1 - sqrt r),      rho_k = g_e e_k - A (1 - r) r^(k-5/2)  (k >= 3)

The first term holds the transition's own pulse halves (a_{-1} e_1 = -a_0 e_1) and the FIR term
(-3 w1 a_{-1} = +3 w1 a_0); the rest is the residual ISI at the edge instant.

**What the CDR nulls.** The loop nulls M = mean of sgn(a_0) sgn(y_e) over the symmetric
transitions (E = 1 on a rising one is late). With independent symbols the ISI sum is symmetric and
independent of a_0, so M = 0 exactly where c = g_e (e_0 - e_1) + 3 w1 = 0: the clock locks where
g_e [p(t + UI/2) - p(t - UI/2)] = 3 w1, t = t_s + Phi UI. The edge samplers' FIR tap moves the
lock: with w1 = 0 it is where the pulse halves are equal (the stated nominal pulse: e_0 = 69.49,
e_1 = 69.12 mV at the main cursor's peak), and any positive w1 pulls it early. On PRBS7 the IIR
codes move it by at most 0.015 UI (figures below).

**FIR tap.** sgn(D-1) = -sgn(a_0) on these transitions, so the earlier FIR vote E.sgn(D-1) is -M
exactly, zero at the lock whatever w1 is: with the CDR running, the common mode of the four
slices' taps is neutral (it walks), and only a slice apart from the others is pulled back (the
loop nulls the mean of c over the slices, so slice s sees c_s = 3 (w1_s - mean w1): an algebraic
consequence, not computed here). No other decision carries w1: the FIR multiplies a_{-1} alone,
and on the other transitions the edge sample at the lock is g_e eps (a_0 + a_{-1}) plus ISI,
eps = e_0 (48 mV at 10.2 dB, 32 mV at 14 dB at the derived rules' lock) and |a_0 + a_{-1}| >= 2/3, far from the edge sampler's
threshold 0: its sign carries nothing. The edge samples fix one combination of the phase and w1;
the FIR has to come from the data instant. Rule: in edge mode the FIR vote stays the data-instant
one, the error bit e against D-1 on level-3 symbols with THER at their median ("Tap rules"). The
CDR and that rule then meet where g_e [p(t + UI/2) - p(t - UI/2)] = 3 w1 = F'(outer) p(t + UI).

**IIR amplitude.** Today's vote E.sgn(D-2) nulls rho_2: A (1 - sqrt r) = g_e e_2. The mux passes
D-2 from one UI after its own data instant, so at D0's edge instant the RC load has risen for half
a UI only, while the data-instant rule nulls A (1 - r) = F' h_2: the edge rule asks
(g_e e_2 / F' h_2)(1 + sqrt r) times the data-instant amplitude, 3.2 times at 10.2 dB and 2.9 at
14 dB by this first-order formula at the derived rules' lock and tau (e_2 22.96 and 28.73 mV,
h_2 14.65 and 19.18 mV, F' 0.91 and 0.98); the vote's own zero lies further out (98 mV against
27 mV at 97 ps, 10.2 dB). Beside the earlier index rule (D-3: rho_3 = 0 with rho_2 = 0, so
sqrt r (1 + sqrt r) = e_3 / e_2 = 0.44, r = 0.11, 28 ps) the pair runs to the shortest time
constants: 30.9 ps (rank 9, {2, 0}) and 33.0 mV, which over-cancels h_2 (the data-instant vote
there -0.74) and closes the eye (below).
For k >= 3 the IIR at the edge instant is the data instants' exponential half a UI earlier,
A (1 - r) r^(k-5/2) = q(t_s + (k - 1/2) UI): the derived rule is E against D-3, which nulls
rho_3 = g_e e_3 - A (1 - r) sqrt r.

**IIR time constant.** The derived rule is E against D-4: with rho_3 = 0 the residual is
rho_4 = g_e (e_4 - e_3 r), positive when tau is too short (a positive vote lengthens tau, as the
data-instant rule's). The pair zero-forces the tail at t_s + 2.5 UI and 3.5 UI (from the CDR's
instant) where the data-instant pair does at 2 UI and 3 UI; on a tail that is one exponential
from 1.5 UI on they give the same A and tau (the tests check it on a synthetic pulse), and the
edge rules null g_e e_k, the small-signal gain, where the data-instant ones null the compressed
outer level's F'(h_0) h_k. On the stated pulses the tail decays more slowly further out, so the
derived pair sets a longer time constant and more amplitude, nearer the least-squares fit of
pilark.model.stated.needed_codes. rho_2 is left at the edge instant (16.6 mV at 10.2 dB and 20.8 mV
at 14 dB at the derived rules' lock and codes): it dominates the sign of y_e, which lowers the gain of the D-3 and D-4
votes (a sign-sign vote moves only where the residual it looks for flips the sign) and lets the
pattern bias them: at the derived codes the D-3 amplitude zero is 31.2 mV on PRBS7 and 34.0 mV on
independent symbols (8192 symbols, seed 11), 45.2 against 50.3 mV at 14 dB; the D-4 vote is +0.009 at rank 36 (97 ps) and -0.013
at rank 44 (161 ps) against +0.012 and -0.27 for the data-instant D-3 vote at the same ranks.
`pilark_votes` keeps four symbols of history for D-4 (three before the derived rules).

**Figures** (model, stated parameters, open loop: `python -m pilark.logic.edgerules`, working tree,
2026-12-20 07:15 to 07:20 UTC, 313 s CPU on one core; `pilark.logic.edgerules`, which takes each
vote's expectation over one PRBS7 period at fixed codes and phase, the decisions fed back right,
the stated 1.7 mV noise and 0.5 ps jitter analytically, offsets zero, the four slices at one FIR
weight; the IIR on the receiver's clock as in pilark.model.phase; codes continuous, the nearest code
named, ranks those of `pilark_tables_pkg::tau_rc`; CTLE rd 7, cd 4; every equilibrium below
converged: phase within 2e-4 UI and taps within 0.1 % between two iterations). These are open-loop
expectations on the model, not the closed loop of the RTL around the model: that comparison, from
reset, at three corners, is not run here.

(a) The CDR's null (UI, late positive) against the FIR code, the IIR at needed_codes' values:

| Channel | code 0 | 4 | 8 | 12 | 16 | 24 | noiseless 0 / 8 / 16 | over IIR amplitude 0..70 mV | over tau 40..290 ps |
|---|---|---|---|---|---|---|---|---|---|
| 10.2 dB | +0.001 | -0.086 | -0.142 | -0.176 | -0.210 | -0.253 | +0.007 / -0.130 / -0.195 | -0.120 .. -0.135 | -0.124 .. -0.130 |
| 14 dB | +0.061 | -0.075 | -0.165 | -0.224 | -0.286 | -0.372 | +0.060 / -0.138 / -0.245 | -0.166 .. -0.178 | -0.155 .. -0.169 |

(b) At the derived rules' lock (10.2 dB: -0.137 UI, w1 12.45 mV, A 31.16 mV, tau 116.8 ps), each
vote against its own code, the others held: E.D-1 +0.791, +0.462, -0.046, -0.408 at FIR codes 0,
4, 8, 12 with the phase held (its zero is the lock's own w1, 7.6), and 0.0000 at every code with
the CDR re-locked (phases -0.001, -0.087, -0.143, -0.177 UI), where e.D-1 reads +1.000, +0.803,
-0.123, -0.638 (zero near 7.6); IIR m at r 7: E.D-2 +0.765, +0.892, +0.940, +0.799, +0.500, +0.310
at m 0, 16, 24, 32, 48, 63 (no zero: saturates at this tau), E.D-3 +0.219, +0.103, -0.017, -0.192
(zero near m 23), e.D-2 +0.589, +0.375, +0.018, -0.265 (zero near m 24); along each rule's
amplitude zero, tau ranks 20, 28, 36, 44, 52 (39 to 226 ps): E.D-4 +0.252, +0.121, +0.009, -0.013,
-0.045 (zero near 117 ps), e.D-3 +0.465, +0.369, +0.012, -0.271, -0.360 (zero near 98 ps), and
the earlier E.D-3 beside E.D-2 +0.143 at rank 4 (25 ps), -0.006 at rank 12 (31 ps), -0.40 to -0.75
above (zero near 31 ps). At 14 dB (lock -0.202 UI) the same shapes: E.D-3's zero near m 34, e.D-2
near m 41, E.D-4 +0.009 at rank 36, -0.001 at rank 44.

(c), (d) Equilibria (each rule set's joint zero with the CDR) and the statistical eye at 1e-6
(pilark.model.stateye as the model bench uses it: 8 mV residual offset, worst of the three eyes, at the
equilibrium's own phase; the IIR amplitude clipped at code 63 of the nearest rank's r):

| 10.2 dB | phase (UI) | FIR w1 (code) | IIR A (m at r 7), tau (pair, rank) | eye at 1e-6 | width |
|---|---|---|---|---|---|
| data-instant rules, no CDR (phase 0, the default) | 0 | 10.37 mV (6.0) | 25.50 mV (18.8), 102.8 ps ({7, 1}, 35) | 21.25 mV | 0.218 UI |
| data-instant rules with the CDR | -0.140 | 12.53 mV (7.6) | 27.60 mV (20.4), 98.1 ps ({7, 1}, 35) | 5.41 mV | 0.249 UI |
| derived: e.D-1, E.D-3, E.D-4 with the CDR | -0.137 | 12.45 mV (7.6) | 31.16 mV (23.2), 116.8 ps ({7, 2}, 39) | 9.51 mV | 0.276 UI |
| data-instant codes at the derived rules' phase | -0.137 | 12.45 mV (7.6) | 27.62 mV (20.4), 98.3 ps | 5.67 mV | 0.249 UI |
| the earlier edge rules (FIR held), with the CDR | -0.142 | 12.45 mV (7.6) | 33.04 mV (m 52 at r 2), 30.9 ps ({2, 0}, 9) | -32.83 mV | 0 |
| edge samplers without the FIR (the slice now), data-instant rules | -0.006 | 10.34 mV (6.0) | 25.74 mV (18.9), 104.0 ps | 19.94 mV | 0.219 UI |
| edge samplers without the FIR (the slice now), derived rules | -0.003 | 10.41 mV (6.0) | 31.27 mV (23.3), 144.4 ps ({7, 2}, 39) | 25.80 mV | 0.251 UI |

| 14 dB | phase (UI) | FIR w1 (code) | IIR A (m at r 7), tau | eye at 1e-6 |
|---|---|---|---|---|
| data-instant rules, no CDR | 0 | 12.18 mV (7.4) | 36.03 mV (27.1), 105.6 ps | -2.37 mV |
| data-instant rules with the CDR | -0.204 | 15.07 mV (10.5) | 41.17 mV (31.4), 107.7 ps | -9.56 mV |
| derived rules with the CDR | -0.202 | 15.19 mV (10.6) | 45.16 mV (34.9), 139.1 ps | -5.60 mV |
| data-instant codes at the derived rules' phase | -0.202 | 15.19 mV (10.6) | 40.84 mV (31.2), 107.0 ps | -8.85 mV |
| the earlier edge rules (FIR held), with the CDR | -0.216 | 15.19 mV (10.6) | 43.11 mV (m 63 at r 2, clipped to 39.3), 32.0 ps | -60.82 mV |
| no FIR on the edge samplers (the slice now), data-instant / derived | +0.048 / +0.053 | 11.79 / 11.71 mV | 36.94 mV, 113.4 ps / 49.04 mV, 200.3 ps | -6.20 / -3.02 mV |

needed_codes (linear pulse at t_s): FIR 6.8 and 7.7, IIR 34.2 mV at 137.6 ps and 46.4 mV at
153.7 ps (10.2 and 14 dB). Along the lock with the FIR held at a code (the IIR rules and the CDR
at their joint zero; 10.2 dB): FIR codes 4, 6, 8, 10, 12 give -8.58, 1.52, 11.90, 12.01, 3.87 mV
with the derived IIR rules and -12.10, 1.29, 5.61, 7.22, 0.52 mV with the data-instant ones
(phases -0.088 to -0.177 UI); at 14 dB -26.60, -19.12, -11.80, -7.21, -3.28 mV against -31.53,
-23.51, -12.07, -9.81, -8.08 mV.

**What follows, on the model.** (1) The earlier edge rules cannot run beside this CDR: their FIR vote
is the phase detector's negative (no information), and their IIR pair runs to the shortest time
constant and closes the eye (-32.8 mV at 10.2 dB). (2) For edge mode the rules are (in pilark_votes now): FIR, the
error bit against D-1 on level-3 symbols (the data-instant vote, unchanged); IIR amplitude, E
against D-3 over symmetric transitions; IIR index, E against D-4 over symmetric transitions
(pilark_votes' history from three symbols to four). At the CDR's phase they do at least as well
as the data-instant rules: 9.51 against 5.67 mV at 10.2 dB and -5.60 against -8.85 mV at 14 dB
at the same phase (open loop), from the longer time constant that fits the slower tail. Their
D-4 vote is weak (+0.009 and -0.013 at ranks 36 and 44, either side of its zero) and the D-3
zero moves 3 to 5 mV with the pattern: the closed loop has to show that the index loop finds its zero. (3) The larger effect
was the lock itself: with the edge samplers carrying the FIR tap, any FIR that cancels h_1 pulls the
CDR's lock 0.14 UI (10.2 dB) to 0.20 UI (14 dB) early of the main cursor's peak, and the eye
there falls from 21.25 mV (data-instant rules, no CDR, phase 0) to 9.51 mV at best; at 14 dB every
rule set is closed at 1e-6 with the 8 mV offset. Without the FIR on the edge samplers (not the
design, an analog change of circuits/rx_slice.sp; a model variant only) the lock stays within
0.006 UI of the peak at 10.2 dB and the derived rules give 25.80 mV against 19.94 mV for the
data-instant ones (and 21.25 mV for the data-instant rules at phase 0 without a CDR). Of the two mends (an edge sampler without the FIR, or a correction of the
lock in the loop) the slice now has the first (circuits/rx_slice.sp).

Tests (`tests/test_edgerules.py`, 12, model, not the schematic; `build/venv/bin/python -m pytest
-q -n 0 tests/test_edgerules.py`, working tree, 2026-12-20 07:23 UTC, 58 s on one core, all passing): on a
synthetic pulse (a triangle, then an exponential tail from 1.5 UI on; a de Bruijn stream of
order 6, so that the four symbols before a transition are exactly independent): the cursors at
both instants; the CDR's null without and with the FIR (+0.152 and -0.152 UI: a doubled FIR or
a swapped sign lands at -0.46 or +0.46), and at half the tap on the edge samplers; the FIR vote
equal to minus the phase detector and zero at the lock for three taps; the amplitude zeros of
E.D-3 (the exponential at the edge instant, equal to h_2 / (1 - r)), E.D-2 (e_2 / (1 - sqrt r))
and e.D-2; the joint equilibrium of the derived rules with the CDR (phase, w1, A and tau against
the closed forms) and of the data-instant rules at a fixed phase; pinned loops; the codes on the
stated tables and the ROM's ranks; the eye at a moved instant against pilark.model.stateye; garbled
inputs raising. Four deliberate errors applied to a copy (the FIR doubled, the half-risen IIR
term as a full UI's, the phase detector's sign, the edge instant half a UI late) each failed
1 to 6 of the tests.
