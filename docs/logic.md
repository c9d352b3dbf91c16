# Pilark logic: ports, word layout and the model's interface

The SystemVerilog `pilark_logic` (`rtl/`) takes the twenty samplers' decisions at 1 GHz from the
twenty `deser4`, trims the samplers' offsets, adapts the taps and thresholds, checks PRBS7 and
hands out 64-bit Gray-decoded words at 500 MHz. The register map is one table,
`pilark/regmap.py`, from which `rtl/pilark_regmap_pkg.sv` is generated; the logic, the benches and
the datasheet all read that table.

## Clocks and reset
- `clk_1g_i`: the deserialisers' 1 GHz word clock; the input words are captured on its rising edge.
- `clk_i`: the 500 MHz main clock, from the same source, its rising edges aligned with every other
  rising edge of `clk_1g_i`. Everything but the input capture runs on it.
- `rst_ni`: asynchronous, active low, released at any time: `pilark_logic` has one reset
  synchroniser per clock (`pilark_rst_sync`: asynchronous assertion, de-assertion through two
  flops), and no other flop sees `rst_ni`. The logic leaves reset just after the second rising edge
  of `clk_i` after `rst_ni` rises: a register write taken on the first `clk_i` edge after the
  release is lost (it lands while the register block is still in reset).

## Input words (at 1 GHz)
A 1 GHz word carries 16 consecutive symbols, index `i = 0..15` in time order (symbol `i` of word
`w` is symbol `16 w + i` of the stream). Symbol `i` is decided by slice `s = i mod 4` (a = 0 ..
d = 3) as that slice's decision `j = i div 4` of the word (deser4 output `q_j`, `q0` earliest).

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

A threshold word is sign and magnitude: the signed code `v = -63..63` gives sign `v > 0` and
magnitude `|v|`. The word sent to a sampler is the adapted threshold plus that sampler's trim.

## Data and status outputs (at 500 MHz)
- `data_o[63:0]`: 32 symbols (two 1 GHz words, the earlier one in symbols 0..15), symbol `m` at
  `[2 m +: 2]` as `{MSB, LSB}`; Gray PAM4 from the thermometer bits: MSB = `u2`, LSB = `u1 ^ u3`.
  A bubble (a thermometer code that is not 000, 001, 011 or 111 read as `u3 u2 u1`) is decoded by
  the same rule and counted.
- `data_valid_o`: `data_o` holds a new word.
- `prbs_lock_o`, `prbs_err_o[15:0]`: the PRBS7 checker on the decoded bit stream (MSB first, then
  LSB, symbol by symbol); the error count saturates.
- `cal_done_o`: offset trim and the first pass of every adaptation phase finished.
- `fail_o`: a code saturated or a phase timed out; the cause is in the status register.
- Register port on `clk_i`: `reg_we_i`, `reg_addr_i[7:0]`, `reg_wdata_i[15:0]`, `reg_rdata_o[15:0]`
  (read combinationally from registers). Every code can be read and overridden.
- After reset the outputs are known: codes at their start values (`cal_o` 1, taps 0, thresholds
  0, IIR amplitude 0, IIR index 36), CTLE rd 7, cd 4; `data_valid_o` is high after the fourth
  rising edge of `clk_i` after the release (Icarus, 2026-12-19, release between edges).

## The model's side (pilark.decide)
The benches close the logic's loops around the NumPy model, one 1 GHz word at a time: on each
rising edge of `clk_1g_i` they read the code outputs, ask the model for the next 16 symbols'
decisions of all twenty samplers at those codes, and drive `therm_i`, `err_i`, `edge_i`.

## Modules (`rtl/`, one a file)

| Module | What it does |
|---|---|
| `pilark_pkg` | widths, constants (averaging, time-outs, start values), the sequencer's state enum |
| `pilark_regmap_pkg` | generated from `pilark/regmap.py`: addresses, fields, reset values |
| `pilark_rst_sync` | reset synchroniser of one clock (asynchronous assertion, two-flop release) |
| `pilark_deser2` | final 1:2 deserialiser: a two-word shift register on `clk_1g_i`, read on `clk_i` |
| `pilark_decode` | thermometer to Gray, bubble flags and the saturating bubble count |
| `pilark_prbs_chk` | PRBS7 checker: self-synchronised lock, then a local LFSR; saturating error count |
| `pilark_votes` | per-cycle statistics for the loops (trim ones, error-sampler ones, sign-sign votes of the data-instant or the edge-based tap rule) |
| `pilark_ss_loop` | one sign-sign loop (code 0..63, settled and saturated flags, background dead band) |
| `pilark_ther` | THER of one slice: coarse phase, then tracking |
| `pilark_trim` | offset trim of the 20 samplers (binary search, check window) |
| `pilark_seq` | the sequencer: phases, windows, time-outs, failure causes |
| `pilark_codes` | overrides, threshold words (adapted + trim, saturated), registered code outputs |
| `pilark_regs` | the register block |
| `pilark_logic` | the top |

Compile order: `pilark.reset_bench.RTL_SOURCES` (packages first). Icarus (`iverilog -g2012`),
Verilator (`--lint-only -Wall`, clean with no waiver beyond the packages' unused constants) and
Yosys (`read_slang`) read the same files.

The 1:2 deserialiser: on every `clk_1g_i` edge the input word moves into `word1` and the previous
one into `word0`; each `clk_i` edge (which coincides with every other `clk_1g_i` edge) takes
`{word1, word0}`, two consecutive words in time order, as an ordinary single-cycle path of one
`clk_1g_i` period. Which two words pair up depends on the `clk_i` phase alone; nothing downstream
depends on it (the PRBS checker and the loops keep three symbols of history across words).

## Timing

`clk_i` (2 ns) and `clk_1g_i` (1 ns) come from one source with coincident rising edges, so the
constraints declare both clocks at time 0 and leave the paths between them timed (no false path,
no multicycle): the only ones are `word0`/`word1` (clk_1g_i) to the 160-bit pair register
(clk_i), single flop-to-flop paths of 1 ns. Everything else is on `clk_i` with registered
stages: the decode, its popcounts, the PRBS comparison (64 bits, then a registered popcount, then
the count), the votes (transition flags registered, then the 32-symbol counts registered), the
loops (a registered 12-bit window sum; the step decision, in the cycle after the window's last
counting cycle, reads only that register), the two-thirds product of THER (registered before
the threshold sum), and registered code outputs. `reg_rdata_o` is a combinational read of
registers from `reg_addr_i`. The longest path of the generic-gate netlist (Yosys `ltp -noff`
after `synth` and `abc -g` with two-input gates, 2026-12-19) is 30 gates, in the IIR
time constant's vote count; `synth` gives 14 182 cells, 2 499 of them flops; no library timing
was run here (the flow does that).

## Running it

    verilator --lint-only -Wall --top-module pilark_logic <RTL_SOURCES>
    TMPDIR=/tmp yosys -p "read_slang <RTL_SOURCES> --top pilark_logic; synth -top pilark_logic; stat"
    build/venv/bin/python -m pilark.reset_bench DIR          # the reset bench (Icarus)
    build/venv/bin/python -m pytest -q tests/test_regmap.py tests/test_rtl_*.py
    build/venv/bin/python -m pilark.regmap --sv rtl/pilark_regmap_pkg.sv   # after a map change

`<RTL_SOURCES>` is `pilark.reset_bench.RTL_SOURCES` under `rtl/`. The SystemVerilog benches are in
`rtl/tb/` (not synthesisable, Icarus only): `tb_reset.sv` (the reset bench), `tb_decode.sv`,
`tb_prbs.sv`, `tb_words.sv` (units and word order) and `tb_seq.sv` (the sequencer around a small
behavioural lane of integer arithmetic with known answers; not the model bench).

## The sequencer

All loops share one window: 8 cycles discarded after a step (the loop latency from a code register
through the bench's next word, the capture, the decode and the votes back to a loop is about 5
cycles), then 32 counting cycles: 256 decisions of one sampler, 256 symbols of one slice, or 1024
symbols of all four. A window is 80 ns.

| State (STATUS.phase) | What runs | Ends when | Time-out (cycles at 500 MHz) |
|---|---|---|---|
| 0 start | nothing; every loop at its start value; `cal_o` 1 | 16 cycles | - |
| 1 trim | binary search of every sampler's trim (steps 32..1 codes, majority of 256 decisions), one check window; `cal_o` 1, taps and IIR 0 | 7 windows (280 cycles) | 1024 |
| 2 threshold coarse | THER of each slice rises one code a window while the error sampler reads one on more than 64 of 256 symbols | every slice crossed under 25 % after being over it | 4096 |
| 3 threshold tracking | sign-sign on level-3 symbols (u3 = 1): +1 when the error bit is 1, -1 when 0; goes on after this phase. The tap loops start here too (below) | every slice settled or saturated | 8192 |
| 4 tap adaptation | FIR tap per slice (D-1's polarity), IIR amplitude (D-2), then, once the amplitude has settled, the IIR index {r, c} (D-3), by the tap rule of CTRL.edge_mode ("Tap rules") | every loop settled or saturated | 16384 |
| 5 done | `cal_done_o` if no cause is set; loops go on while CTRL.bg_adapt | restart | - |

The time-outs add up to 59.4 us with the start, inside the specification's 250 us for every
code (the first pass took 7.3 and 8.4 us on the model's nominal channel, below). Settled: the loop reversed its
direction twice. Saturated: the code stayed at 0 or 63
pushed further for 16 consecutive windows; a trim at +63 (-63) whose check window still reads a
majority of ones (zeros). A saturation or a time-out sets its cause bit (register FAIL, sticky until
a restart) and `fail_o`; the sequencer still runs through every phase, so that all causes are
recorded. An error sampler stuck at 0 never reads over 25 % and one stuck at 1 never under it: the
threshold coarse phase times out (FAIL.to_th_coarse). Thresholds sent: bottom and top data
-+T(THER), middle data and edge 0, error THER; each plus its sampler's trim, saturated to -63..63.
T(c) is the code whose threshold is two thirds of code c's in volts (a ROM in `pilark_codes`, from
the threshold DAC's stated curve, `pilark.stated.VTH_POINTS`): the DAC compresses (3.4 mV a code
near 0, 87 mV at 32, 108 mV at 63), and two thirds of the code, the first rule, put the top data
threshold at 95.8 mV for a THER of 60 (106.7 mV), 11 mV under the outer level; T(60) = 26 is
71.0 mV. On the model's nominal channel that rule gave 32 symbol errors in 4736 at THER 60, this
one none (build/runs/rtl2/divotes.py, 2026-12-19). Start values: taps, IIR amplitude and THER 0;
IIR index 36 (r = 4, c = 4).

The tap loops (FIR, IIR amplitude, then the IIR index) start with the threshold tracking, right
after the coarse phase: with taps 0 the eye may be closed, and THER tracked alone on level-3
decisions climbs with the top data threshold that picks those decisions (on the model's nominal
channel it reached the DAC's top, 63, in 6 us and set FAIL.sat_ther); the taps opening the eye keep
it on the outer level. The IIR index steps only after the amplitude loop has reversed twice since
the index's last decision (or the amplitude is forced or saturated): an index step moves the
amplitude the lane needs by about 5 codes, and with the amplitude lagging, the residual looks like
too short a time constant, so the two loops stepping together ran the index to its limit
(FAIL.sat_iir_rc on the model).

Background adaptation (state 5 with CTRL.bg_adapt): windows of 8 + 128 cycles (four times the
averaging), and each loop steps only when its window's sum exceeds a dead band: FIR 16, THER 32,
IIR amplitude 64, IIR index 256 votes (`pilark_pkg`, with the reasons). The first pass has no dead
band.

Overrides (register OVR, one bit per group): while set, the group's codes are the forced values
written to its registers (TRIM, TH, TAP, IIR_M, IIR_RC, CTRL.cal_val) and its loop does not step
(the trim and threshold phases are skipped; a forced loop counts as settled). A frc register reads
the code in effect.

## Tap rules (CTRL.edge_mode)

Both rules are sign-sign votes counted by `pilark_votes` and stepped by the same `pilark_ss_loop`
engine (windows, settled, saturated, time-outs); a positive vote means too little tap. Polarity +
is a decided level >= 2 (the bit u2).

- Data-instant (CTRL.edge_mode = 0, the reset default). On the symbols D0 decided as level 3 (u3,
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
- Edge-based (CTRL.edge_mode = 1; Roshan-Zamir et al., 2019, Section IV-B): over symmetric
  transitions (D-1, D0) in {(3,0), (0,3), (2,1), (1,2)}, the edge bit E in place of e. For a clock
  that a CDR positions.

Why the data-instant rule is the default: this design has no CDR (the bench fixes the clock
phases), and at a fixed phase the edge-based rules do not converge to the codes that cancel the
ISI at the data instant. The FIR rule settles where 3 w1 = p(t_s + UI/2) - p(t_s - UI/2), near 0
at the main cursor's peak: on the model's nominal 10.2 dB channel (pilark.stated, CTLE rd 7, cd 4)
the edge-instant pulse is 69.5 and 69.1 mV either side, against a first post-cursor of 34.4 mV at
the data instant, and the FIR vote at tap 13 was -0.75 (pushing the tap to 0). The IIR mux passes
D-2 during [t_s - UI, t_s] of D0, so at D0's edge instant the RC load has risen only half a UI:
the IIR gives A (1 - sqrt r) = 8.3 mV there at full amplitude (m 63, r 4, c 4) against a second
post-cursor of 20.1 mV at that instant; its vote stayed +0.07 and the amplitude saturated (model
votes: `build/runs/logicbench/votes2.py 0`, 2026-12-19). Closed loop on the model with the edge
rules (`python -m pilark.logic_bench`, nominal case, 2026-12-19): FAIL = sat_ther, sat_tap,
sat_iir_m; taps 0, IIR amplitude 63, THER 63.

With the data-instant rule (model, not the schematic; `python -m pilark.logic_bench`, 300 000
words a training case, 2026-12-19):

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
(`pilark.stated.needed_codes`); IIR A (1 - r) = 11.0 mV and A (1 - r) r = 6.4 mV (m 25, index 36,
116 ps) against 0.84 x (13.2, 7.0) mV. The fit over the whole tail in `needed_codes` (34.2 mV,
138 ps) is not what a data-instant zero-forcing loop reaches.

## Register map

Generated from the table in `pilark/regmap.py` (`python -m pilark.regmap --markdown`); 16-bit
registers. TRIM and TH hold 7-bit two's-complement words.

<!-- regmap table: begin -->
| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | value | 15:0 | ro | 0x504c | constant 0x504C |
| 0x01 | CTRL | restart | 0 | w1p | 0x0 | restart the sequencer from the offset trim |
| 0x01 | CTRL | prbs_clear | 1 | w1p | 0x0 | clear the PRBS error count |
| 0x01 | CTRL | bubble_clear | 2 | w1p | 0x0 | clear the bubble count |
| 0x01 | CTRL | bg_adapt | 3 | rw | 0x1 | 1: adaptation goes on after the first pass |
| 0x01 | CTRL | cal_val | 4 | rw | 0x0 | cal_o while OVR.cal is set |
| 0x01 | CTRL | edge_mode | 5 | rw | 0x0 | tap rules: 0 data-instant sign-sign on the error bit (the default: fixed clock phases), 1 edge-based on symmetric transitions (for a clock a CDR positions) |
| 0x02 | OVR | trim | 0 | rw | 0x0 | drive TRIM[q] force values as the trims; skip the trim phase |
| 0x02 | OVR | th | 1 | rw | 0x0 | drive TH[q] force values as the threshold words; skip the threshold phases |
| 0x02 | OVR | tap | 2 | rw | 0x0 | drive TAP[s] force values; freeze the FIR loops |
| 0x02 | OVR | iir_m | 3 | rw | 0x0 | drive the IIR_M force value; freeze its loop |
| 0x02 | OVR | iir_rc | 4 | rw | 0x0 | drive the IIR_RC force value; freeze its loop |
| 0x02 | OVR | cal | 5 | rw | 0x0 | drive CTRL.cal_val as cal_o |
| 0x03 | CTLE | rd | 2:0 | rw | 0x7 | CTLE R DAC code (ctle_rd_o) |
| 0x03 | CTLE | cd | 5:3 | rw | 0x4 | CTLE C DAC code (ctle_cd_o) |
| 0x04 | STATUS | phase | 2:0 | ro | 0x0 | sequencer state: 0 start, 1 trim, 2 threshold coarse, 3 threshold tracking, 4 tap adaptation, 5 done |
| 0x04 | STATUS | cal_done | 3 | ro | 0x0 | cal_done_o |
| 0x04 | STATUS | fail | 4 | ro | 0x0 | fail_o |
| 0x04 | STATUS | prbs_lock | 5 | ro | 0x0 | prbs_lock_o |
| 0x04 | STATUS | cal | 6 | ro | 0x1 | cal_o |
| 0x05 | FAIL | sat_trim | 0 | ro | 0x0 | a trim at +-63 reads one-sided (SAT_TRIM_* says which) |
| 0x05 | FAIL | sat_ther | 1 | ro | 0x0 | an error-sampler threshold THER saturated (SAT_SLICE.ther) |
| 0x05 | FAIL | sat_tap | 2 | ro | 0x0 | a FIR tap saturated (SAT_SLICE.tap) |
| 0x05 | FAIL | sat_iir_m | 3 | ro | 0x0 | the IIR amplitude saturated |
| 0x05 | FAIL | sat_iir_rc | 4 | ro | 0x0 | the IIR time-constant index saturated |
| 0x05 | FAIL | to_trim | 8 | ro | 0x0 | the trim phase timed out |
| 0x05 | FAIL | to_th_coarse | 9 | ro | 0x0 | the threshold coarse phase timed out |
| 0x05 | FAIL | to_th_track | 10 | ro | 0x0 | the threshold tracking phase timed out |
| 0x05 | FAIL | to_adapt | 11 | ro | 0x0 | the tap adaptation phase timed out |
| 0x06 | SAT_SLICE | tap | 3:0 | ro | 0x0 | slices whose FIR tap saturated |
| 0x06 | SAT_SLICE | ther | 7:4 | ro | 0x0 | slices whose THER saturated |
| 0x07 | SAT_TRIM_LO | q | 15:0 | ro | 0x0 | samplers 0..15 whose trim saturated |
| 0x08 | SAT_TRIM_HI | q | 3:0 | ro | 0x0 | samplers 16..19 whose trim saturated |
| 0x09 | PRBS_ERR | count | 15:0 | ro | 0x0 | prbs_err_o (saturating) |
| 0x0a | BUBBLES | count | 15:0 | ro | 0x0 | thermometer bubbles (saturating) |
| 0x0b | CAL_TIME | t64 | 15:0 | ro | 0x0 | clk_i cycles / 64 from the start to the end of the first pass (saturating) |
| 0x0c | IIR_M | m | 5:0 | frc | 0x0 | IIR amplitude code (iir_m_o) |
| 0x0d | IIR_RC | index | 5:0 | frc | 0x24 | {r, c}: iir_r_o = index >> 3, iir_c_o = index & 7 |
| 0x10..0x13 | TAP | tap | 5:0 | frc | 0x0 | first-tap code of slice s (tap_o[6s +: 6]) |
| 0x14..0x17 | THER | ther | 5:0 | ro | 0x0 | adapted error-sampler threshold of slice s, before the trim |
| 0x20..0x33 | TRIM | trim | 6:0 | frc | 0x0 | signed offset trim of sampler q = 5s + w (two's complement, -63..63) |
| 0x40..0x53 | TH | word | 6:0 | frc | 0x0 | signed threshold word of sampler q (adapted + trim, saturated; two's complement) |
<!-- regmap table: end -->
