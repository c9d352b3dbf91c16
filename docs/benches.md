# Pilark benches

The lane's eye and decision margin, its plots, the block benches, the power budget, make targets.

## The lane's eye and its decision margin

The eye rows (`eye_height`, `eye_width`, the specification's) read each DFE-conditioned eye's
height at its own best phase: a gap between adjacent levels that does not see where each sampler's
threshold sits. A decision fails on the sampler's margin to its own threshold where its latch
decides, and the lane bench reads that (`pilark/benches/lanerun.py`, `pilark/benches/thresholds.py`):

- Thresholds: one DC sweep of the transistor sampler (circuits/cml_sampler.sp) in track mode at
  each combined code the lane holds (the slice's tap code, the sampler's threshold code, trims
  included, and the previous level 0 to 3 on its FIR pairs), the input swept symmetric about the
  summer's output common mode, each input through 50 ohm. The sampler's stage 1 compresses where
  the threshold and FIR currents add, so these thresholds are not the sum of the single-code tables
  the model trains on (`decision_margin_linear_mv` is the margin on that sum).
- The tables themselves (pilark.benches.blocks.sampler_dc) now drive both inputs symmetric about the
  summer's common mode as the summer does; they swept inp alone before, which moved the common
  mode by half the difference. With that alone the lane's margin at the clock's crossing at ss
  went from 5.75 mV (the clean-clone CI run of 9fcd242) to 13.23 mV, and the sweep's largest
  difference from the sum of the tables from 8.50 to 5.59 mV (runs below).
- Margin where the latch decides (`decision_margin_mv`, the row `lane_decision_margin`): for data
  sampler k of slice s and each symbol n it decides, v(t_n + a) - vth(L) when the level sent is k
  or more and vth(L) - v(t_n + a) when it is below, v the slice's summer output, t_n where the
  slice's data clock (its clkbuf's outp, saved by the deck) crosses vdd/2 rising, a the sampler's
  aperture offset (its impulse sensitivity's peak against that crossing: the aperture bench), L the
  level the previous decision put on the FIR pairs; less the latch-edge shift (sampler_tran's
  smallest input decided right after an opposite full-scale decision, per sampler and direction)
  where the sampler's own previous decision, four UI earlier, lay on the other side; less the
  residual offset after trim at the trained outer codes (the mismatch bench's residual_outer_mv).
  The three are stated figures of those benches' runs (pilark.model.stated.SAMPLER_APERTURE_PS,
  SAMPLER_LATCH_SHIFT_MV, SAMPLER_RESIDUAL_OUTER_MV), since the benches share no results; the
  aperture bench's row sampler_aperture_stated holds the first to its measurement. The earlier
  reading, at the clock's crossing with neither shift nor offset, is printed beside it
  (`decision_margin_clock_mv`, per sampler `decision_margin_clock_<slice><k>_mv`). The row's
  12 mV is the trimmed offset at code 0 (3.3 mV at ss) plus 4.75 times the noise at the sampler
  (1.8 mV rms at ss), the earlier budget, kept.
- The eye centres: each eye's peak phase against its slice's clock as it reached the samplers
  (`eye_phase_<slice><eye>_ps`; `clock_offset_<slice>_ps`, the clock's crossing less the instant
  the bench meant).
- The leading decisions: two decisions read before the first compared symbol are compared too,
  and counted in `symbol_errors` and `symbols_checked` (132 now), and printed apart.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Worst data sampler's margin where the latch decides (sampler) | 7.40 mV (b3) | -10.46 mV (d3) | 3.94 mV (d1) | transistors, lane bench (row lane_decision_margin: at least 12 mV, missed) |
| The same at the clock's crossing, no shift or offset (the row's earlier reading) | 20.68 mV | 13.23 mV | 18.05 mV | the same waveform |
| Of which taken off: residual offset at the outer codes; largest latch-edge shift (rise, bottom sampler); aperture offset | 11.89 mV; 3.44 mV; +0.15 ps | 20.86 mV; 10.94 mV; +0.81 ps | 13.33 mV; 1.88 mV; +0.01 ps | mismatch bench; sampler_tran; aperture bench (stated) |
| The margin at the clock's crossing on the sum of the single-code tables | 20.57 mV | 15.47 mV | 17.31 mV | the same waveform |
| Largest difference of a threshold from that sum | 5.84 mV | 5.59 mV | 4.71 mV | the DC sweep |
| Smallest DFE-conditioned eye height (the eye row, each eye at its best phase) | 55.41 mV | 55.31 mV | 46.05 mV | transistors, lane bench |
| Symbol errors of 132 compared | 0 | 0 | 0 | transistors, lane bench |

Runs: `signoff sim signoff/pilark.toml lane --corner tt|ss|ff` on this tree, 2026-12-22, 11:48 to
11:57 UTC, schematic netlists, the codes the logic trained to on the model at each corner (taps 5
5 5 5 / 3 3 3 4 / 5 6 6 6, slice a's thresholds -28/+1/+30 at every corner); the stated figures
from the aperture bench (11:27 to 11:31 UTC), sampler_tran (11:16 to 11:31 UTC) and the mismatch
bench (11:39 to 11:47 UTC), the same day, on the same cells. At ss the worst is slice d's top
sampler on a level 3 after a level 3 (its threshold 120.66 mV): 13.23 mV at the clock's crossing,
less the 20.86 mV of residual offset. The residual offset at the outer codes is the largest term:
the trim is found at code 0, where the threshold DAC is steeper than at the outer codes, and is
added through the stated tt table (pending offset_residual_outer).

Still open: the row misses at every corner (`signoff/pending`, pilark:spec:lane_decision_margin);
the samplers whose outer thresholds would be linear and whose trim would hold at the outer codes
were tried and not taken (docs/attempts/sampler-linearity.md).

A longer channel: `make lane-25db` runs the lane bench's block benches (`--bench blocks`) on a
channel of the nominal construction with 25 dB at 8 GHz (benches/lane_25db.toml). The large-signal
bench's window follows the channel's delay (the clocked transient ends 0.1 ns past the last fitted
symbol's arrival; the sampling instant may lie anywhere in the first 10 ns, half the front-end
pulse response's periodic window), where its first cut stopped at 3 ns. At tt
(`signoff sim benches/lane_25db.toml lane25 --corner tt`, 2026-12-20, 23:47 UTC, this tree) the
25 dB channel (24.74 dB in the ngspice .ac of
its netlist) ran through every block bench, no error: the main cursor at 4.24 ns; the model's pick
rd 0, cd 7, tap 3, IIR m 18, its eye 6.40 mV (noise 1.46 mV rms); 431 s wall and 666 s CPU on two
jobs. The large-signal fit is poorer there than on the nominal channel: rms 1.38 and 1.73 mV at
rd 3 and 7 (0.28 and 0.31 mV on the nominal one). The whole lane bench on the same channel
(`make lane-25db-lane`: `signoff sim benches/lane_25db.toml lane25_lane --corner tt`, 2026-12-21,
00:45 UTC, the working tree with the clock recovery's start-up as it stood then: no start code
written, its frequency acquisition on) ran the block benches again (the same pick) and stopped
after the logic's training on the model: the logic raised its failure flag (FAIL 4128, SAT_SLICE
set), never finished its calibration, and the clock recovery slipped 20,000 times in the 300 us,
so the bench stopped with "lock_phase: the phases hold no one phase (resultant 0.02)" and the
transistor lane was not run at 25 dB.

## Eyes and margin plot of the results' run

![channel loss](channel_loss.png)

![ss eye](eye_ss.png)

![tt eye](eye_tt.png)

![ss margin](margin_ss.png)

The eyes above are slice a's sampler input (the summer output minus the first-tap weight times the
previous symbol) from the ss and tt lane runs of the clean-clone CI run of 219860a (sampled at the
clock recovery's instant on the model, the codes of the data-instant rules), on the schematic netlists: the 33 symbols of slice a among those compared, coloured by the level sent
(`python -m pilark.docs.plots eye`, from the waveform the lane bench keeps in its run folder). The
margin plot is the same ss run's slice a: each DFE-conditioned eye's height (the worst symbol pair)
against the sampling phase, for the transistor lane and for the model at the same codes and
symbols (`python -m pilark.docs.plots margin`), with no noise, jitter or offset taken off.

## Block benches

Each block outside the lane's data path, and each part of the lane that the lane run does not
exercise, has its own bench in the sign-off; each runs its own simulations (benches share no
results). Figures in this section are from `signoff sim` runs of those benches on the schematic
netlists (2026-12-19); the sign-off run's figures are in the table above.

- **deser4** and **wordclk** (`circuits/deser4.sp`, `circuits/wordclk.sp`, bench `deser`,
  `pilark/benches/deser.py`): deser4 is a CMOS 4:1 of one latch output, static C2MOS master-slave
  flip-flops, a four-bit shift register at 4 GHz and four output flip-flops; its word frame comes
  from one divider that the twenty share (wordclk: a two-flop Johnson counter on clkbuf 0's outn
  with no reset, its frame in two copies half a 4 GHz period apart), which each deser4 retimes
  into its own clock phase, so that all twenty form their words from the same four decisions of
  their slices whatever state the counter powers up in (with a counter in each deser4 they did
  not: docs/failures.md); the logic's clk_1g_i is the divider's clk1g, and its clk_i the
  divider's clk500 (a third flop on the counter's clock, toggling on the edge on which clk1g's
  flop rises, through a driver matched to clk1g's). The bench feeds slice b's
  data latch and slice c's edge latch (transistor `cml2cmos`, CML through 50 ohm) with one PRBS7
  Gray PAM4 symbol stream as their samplers decide it, clocks them and their deser4 from
  `clkbuf`s on the lane's phases and frames, starts the divider from each of its four states
  (.ic), and compares the words taken on clk1g bit by bit and with the logic's word layout:
  0 bit errors of 288 and 0 misaligned words of 36 at tt, ss and ff; 5.07 / 4.57 / 6.01 fJ per
  decision on a deser4's own supply and 13.4 / 11.6 / 15.9 fJ per word on the divider's; the
  twenty words change 453 to 690 ps after clk1g (from the two simulated, by their phase offsets).
  It also starts the divider's 500 MHz flop at both levels (D1 xor D2 in the four start states'
  runs) and pairs every clk500 rise after its 2 ns settle with the clk1g rise it shares: with
  clk500 (signoff sim of the deser bench at tt, ss and ff, working tree, 2026-12-22, 19:59 to
  20:02 UTC) the skew t(clk500) - t(clk1g) was -0.030 to +0.020 ps over the three corners (19
  rises a corner), clk500's period 1999.8 to 2000.4 ps, 0 rises missing or extra (project rows
  deser_clk500_skew, at most 10 ps in magnitude, deser_clk500_edges 0 and deser_clk500_count at
  least 16), D3's input settled 72.8 / 100.3 / 56.0 ps after the divider's clock rose at tt / ss
  / ff, and the divider took 16.5 / 14.3 / 19.6 fJ per word; the words as before (0 of 288, 0 of
  36), and the twenty change 452.8 (ff) to 689.6 ps (ss) after clk1g, clk1g 3.3 to 5.3 ps later
  with the new flop's gates on the divider's clock. Its margin runs at ss (`make deser`'s
  configuration, 2026-12-22, 20:10 to 20:15 UTC): frame setup 78.1 ps, frame hold 91.8 ps, data
  setup 68.4 ps, data hold 82.0 ps.
  A latch on clkbuf k is captured on the rising edge of clkbuf k+3's outn: the latch
  output falls only when the latch regenerates, after its clkn edge, so its own clkn edge sampled
  on the transitions (docs/failures.md). Margins at ss (`make deser`'s margin runs, the clocks
  moved by bisection): the divider's clock 80.1 ps later and 91.8 ps earlier (frame setup and
  hold), the deser4s' clocks 62.5 ps earlier and 78.1 ps later against their latches (data setup
  and hold); tt and ff were not run. The bench takes 328 to 515 s of CPU a corner (four ngspice
  runs one after the other). The lane carries each deser4's first stage
  (its input clocked inverter, local clock inverters and the first master's keeper) on every
  latch output, on its own supply, and reads its decisions from that master; twenty whole deser4
  would double the lane's transient.
- **Energy**: the lane bench runs the deser bench beside its transient and adds twenty deser4 at
  4 Gb/s each to the lane's supply energy (`pilark/benches/lane.py`, `energy_per_lane_bit`). The lane
  deck includes copies of `rx_slice` and `rx_lane` in which each leaf instance's vdd pin is fed
  through its own 0 V source (an ammeter), so the transient gives each block's energy over the
  same symbols; the blocks must add up to the lane supply's own figure within 1 % or the bench
  fails (`pilark/benches/lanerun.py`, `block_energies`; at tt they left 0.0005 pJ/bit of 0.682
  unaccounted). The datasheet lists them.
- **Side samplers** (bench `side_samplers`, `pilark/benches/side.py`): one `rx_slice` with its
  five samplers and latches, two `clkbuf`s from the bench phases, a PRBS7 Gray PAM4 source at the
  CTLE's output common mode. The error sampler sits at the code the logic settles to for the outer
  level (+44), the input's amplitude solved so that this code's measured threshold is the outer
  level; the edge sampler on the edge clock at 0. Truth is the sign of the transistor summer
  output against the measured threshold at the decision instant; decisions within 12 mV of the
  threshold (the sampler's known latch-edge shift) are ambiguous and counted apart; each latch is
  read where its deser4 captures it. In the CI run above, tt / ss / ff: 0 errors of 160 / 148 /
  172 compared (30 / 42 / 18 ambiguous).
- **Data sampler, DC** (bench `sampler_dc`, `pilark/benches/sampler.py`): the sampler at the lane's
  order of codes (tap 2, 4, 6; thresholds +-20 to +-38 and the error sampler's +44 to +56;
  previous level 0 to 3), its inputs symmetric about the summer's output common mode (from the
  front end's .op at the first coarse CTLE code): each combined-code threshold against the sum of
  the single-code tables the model uses, stage 2's and the input tail's currents with each code's
  input at its own threshold, and the track gain against the input common mode (the window where
  it is at least 95 % of its peak). On the landed cell (signoff sim at tt / ss / ff, 2026-12-22,
  11:26 to 11:29 UTC, schematic): the thresholds up to 10.87 / 12.97 / 8.36 mV off the sum (row
  sampler_linear: at most 2 mV, missed), stage 2's tail current up to 21.3 / 28.8 / 8.5 % off its
  codes-0 value (row sampler_tail2_current: at most 5 %, missed; its VDS 0.073 V at ss against a
  VDSAT of 0.189 V), the summer's common mode 79.8 / 27.7 / 122.2 mV inside the window (row
  sampler_cm_window: at least 20 mV), track gain 3.12 / 2.48 / 3.08 there, one sampler's supply
  673.5 / 555.0 / 748.3 uA at codes 0; about a minute a corner. The candidates that tried to meet
  the first two rows are in docs/attempts/sampler-linearity.md.
- **Data sampler, aperture** (bench `aperture`, `pilark/benches/aperture.py`): where the sampler
  decides against its clkp pin's crossing of vdd/2: a 4 ps pulse at instant tau on an input held
  1 to 1.5 mV on the wrong side of its clocked threshold, the smallest amplitude that flips the
  decision per tau (one copy of the bench per tau a deck, a deck per bisection step), the peak of
  the sensitivity (1 / amplitude) and its width at half the peak; clocked through a clkbuf at a
  data clkbuf's lane load, its outputs loaded by its cml2cmos and the lane's gate load. On the
  landed cell, lane configuration (tap 4, threshold +32, level 3; signoff sim at tt / ss / ff,
  2026-12-22, 11:27 to 11:31 UTC, schematic): the peak +0.15 / +0.81 / +0.01 ps after the crossing,
  10.4 / 11.6 / 9.3 ps wide; the clkbuf's delay 12.5 / 14.8 / 10.9 ps. The lane's decision margin
  takes the offset as a stated figure (pilark.model.stated), which the bench's row sampler_aperture_stated
  holds within 0.5 ps of its measurement.
- **IIR load** (bench `iir`, `benches/iir_tau.sp`): the mux with its RC load driving four summer
  cells on their IIR inputs; a step at the shortest and at the longest R and C codes: 33.8 ps and
  367.1 ps at ss (rows: at most 40 and at least 300 ps).
- **Mismatch** (bench `mismatch`, `pilark/benches/mismatch.py`): the whole lane with `cal` high,
  every one of its 1871 transistors drawn (`delvtrand`, 20 mV for two fins, falling as
  1/sqrt(nfin/2)) for two fixed seeds, and the logic's own trim (`rtl/pilark_trim.sv` in Icarus,
  replayed from reset with the decision history) deciding window by window on the transistors.
  ngspice's transient has no noise, so each window simulates two decisions per sampler and repeats
  their counts over the RTL's 256 (the bench says so). Within a seed each fin-count group of 16 or
  more devices is moment-matched (centred and scaled to the specification's sigma), so the
  measured `sigma_2fin_mv` is 20 mV to rounding: it checks the sigma rule and the values written
  into the netlist copy, not sampling luck. The residual is the bound that the bracket of each
  sampler's flip implies (one DAC step at the trimmed code, the DAC measured in the same bench).
  After each seed's trim one DC sweep holds the twelve drawn data samplers at the lane's trained
  outer codes (stated: pilark.model.stated.LANE_OUTER_CODES, the word the logic's threshold-word engine
  sends for the trained code and the trim) against an undrawn one, less the same at the trim code:
  the offset the outer code adds, and `residual_outer_mv` (row offset_residual_outer, at most 8
  mV): 11.89 / 20.86 / 13.33 mV at tt / ss / ff (signoff sim, 2026-12-22, 11:39 to 11:47 UTC,
  schematic), the code-dependent part up to 9.40 / 17.74 / 11.27 mV; about 20 to 30 s a seed more.
- **Wire loads** (bench `wireload`, the design's layout step, as nothing analog is drawn): the
  lane bench's steps once at nominal loads at ss, then the lane twice side by side on the logic's
  codes, nominal and with every `{cwire}` doubled; the logic is not trained again on a
  doubled-wire model. `make wire2x` runs every bench with corners again with doubled wire loads
  (training included) and writes `docs/wire2x.md` beside the sign-off run's figures: in its run
  (2026-12-19, 09:26 to 09:57 UTC) every row measured was still met, the ss eye 55.2 mV against
  54.7 mV (other codes), the energy 0.702 against 0.696 pJ/bit.
- **clkbuf** at its present load (`make clkbuf`, `benches/clkbuf_tran.sp`: five samplers, five
  latches, deser4 clock inputs, a mux window gate): slowest edge 8.7 / 11.5 / 7.1 ps, skew at most
  1.6 / 2.2 / 1.2 ps at tt / ss / ff, for the cell before its resize of 2026-12-21 (both sides
  alike, last stages 128/116: "Clock phases and jitter"); not rerun on today's cell.

## Power budget

The specification allows 1.4 pJ/bit at 32 Gb/s: 44.8 mW for the slice, clock buffers included and
synthesised logic excluded. Budget per block, and each block's energy measured in the lane bench at
tt in the clean-clone run of a96b1f9 (each leaf's supply metered in the lane deck; deser4 and the
divider from the deser bench beside it; the oscillator from one deck of its own bench, the dco with
its eight loaded clkbufs on its own supply at the clock recovery's reset code, run beside the lane
transient; docs/datasheet.md has ss and ff). The lane still runs on the bench's clock phases. The
first ring drew 0.275 mW there (8.6 fJ per lane bit; `signoff sim signoff/pilark.toml lane
--corner tt`, 2026-12-20, energy row 0.7046 pJ/bit); the ring scaled four times for half the
jitter draws 1.08 mW at tt (33.6 fJ per lane bit):

| Block | Count | Budget (mW, all instances) | At tt, measured (mW; pJ per lane bit) |
|---|---|---|---|
| rx_term | 1 | 0 | 0 (passive) |
| ctle | 1 | 4.0 | 2.29 (0.0716) |
| summer | 4 | 6.0 | 5.58 (0.1743) |
| cml_sampler | 20 | 12.0 | 10.86 (0.3392) |
| cml2cmos | 20 | 5.0 | 2.12 (0.0662) |
| iir_mux | 1 | 1.5 | 0.09 (0.0029) |
| clkbuf | 8 | 4.0 | 0.74 (0.0233) |
| bias | 1 | 0.3 | 0.07 (0.0022) |
| deser4 and the shared wordclk divider | 20 + 1 | 6.0 | 0.43 (0.0136; 5.07 fJ per decision at 4 Gb/s each, the divider 0.0004) |
| dco | 1 | (in the margin) | 1.08 (0.0336), its power run beside the lane (the first ring: 0.28, 0.0086) |
| margin | | 6.0 | |
| **total** | | **44.8** | 23.28 (0.7274, the energy row; the blocks' sum 0.7269) |

The clkbuf resized on 2026-12-21 (both sides alike, last stages 128/116; "Clock phases and
jitter") draws 0.0374 pJ per lane bit (1.20 mW for the eight) at tt against the 0.0233 above, in
`signoff sim signoff/pilark.toml lane --corner tt` on the working tree (2026-12-21, 06:11 to
06:33 UTC, schematic: energy row 0.7405 pJ/bit, the oscillator's power run 914 uW with its
two-stage output buffers and the regulator of that tree); the table is not retyped from that run.

## Make targets

    make test     # installs the Python packages (build/venv) and runs the tests
    make lane     # the transistor lane at the typical corner through signoff
    make model    # the model bench (block benches, model, the logic trained on it) at tt
    make best-codes-full BEST_RUN=build/model/spec/model/tt BEST_CORNER=tt   # the model bench's
                  # best-code search on a run folder against every IIR code at every tap and CTLE
                  # code (three processes, simulates nothing): "Pilark training and statistical
                  # eye", section "The best codes on the model"
    make logic    # the logic's closed-loop bench (cocotb, Verilator, the stated model)
    make cdr      # the clock recovery's bench (the logic on the model, each corner's oscillator), tt ss ff
    make jtol     # its jitter-tolerance searches at 1, 4, 10, 40 MHz, tt ss ff (about 30 minutes)
    make reset    # the logic's reset test (Icarus)
    make sampler  # the sampler's transient bench at tt, ss and ff (15 to 25 minutes a corner)
    make aperture # the data sampler's aperture (impulse sensitivity against its clock), tt ss ff
    make margin-scan  # the lane at tt and ss, then each data sampler's threshold stepped to its
                  # first wrong decision on that recording (about an hour a corner): docs/margin_scan.md
    make deser    # deser4's setup and hold margins and its divider's start states, tt ss ff
    make clkbuf   # the clock buffer's transient bench at its lane load, tt ss ff
    make wire2x   # every bench with corners again with every wire load doubled: docs/wire2x.md
    make flow     # the logic through the stock ORFS asap7 flow (build/flow), docs/layout_logic.png
    make datasheet RUN="words naming the run"   # docs/datasheet.md from build/signoff/pilark
    make lint     # Verilator lint of rtl/;  make synth: Yosys synthesis (generic cells)

The bench targets print the bench's log as it runs, each step with its wall and CPU seconds, and a
line a minute (`pilark/benches/progress.py`; `signoff sim` alone prints a bench's output only at its end);
each writes its run folder under `build/` (`build/lane`, `build/model`, ...).
