# Pilark

Pilark is a 32 Gb/s PAM4 receive slice (16 GBd, quarter-rate clocking) for the host-facing
electrical input of an optical module, designed at transistor level on the ASAP7 predictive
FinFET kit at 0.7 V (5 % either way, 0 to 85 C). It takes Gray-coded PAM4 from the pads through a
100 ohm termination and a source-degenerated CTLE into four quarter-rate slices; each slice has a
CML summer that subtracts an IIR tap and five CML samplers (three data, one error, one edge), each
a continuous summing stage with the embedded first-post-cursor FIR tap and the threshold DAC ahead
of a track-and-latch, followed by CML-to-CMOS latches. A full-rate current-mode 4:1 mux
re-serialises the twelve data decisions into a tunable RC load to make the IIR tap. The equaliser
is the one-tap FIR plus IIR DFE of Roshan-Zamir et al., "A 56-Gb/s PAM4 Receiver With Low-Overhead
Techniques for Threshold and Edge-Based DFE FIR- and IIR-Tap Adaptation in 65-nm CMOS", IEEE
Journal of Solid-State Circuits, 2019 (Sections II to IV). The SystemVerilog logic (`rtl/`) trims
the samplers' offsets, adapts the thresholds and the taps, checks PRBS7 and deserialises to 64-bit
words at 500 MHz. Nothing is drawn: the circuits are hand-written SPICE simulated in ngspice with
junction areas and estimated wire loads; a NumPy model (`pilark/model.py`, `pilark/decide.py`)
is fitted to block benches at each corner, and the logic is trained on it.

## Block diagram

```
 bench TX: PRBS7, Gray PAM4, 600 mVppd, 50 ohm, 15 ps edges, pre-cursor tap -0.0583
   |  board AC coupling, pad 150 fF --- channel: RLGC, skin + dielectric, 10.2 dB at 8 GHz --- pad 150 fF
   v
 rx_term --> ctle -----------+-----------+-----------+------------+
  100 ohm    R/C DACs        |           |           |            |
                        summer a    summer b    summer c    summer d   <-- iir_mux out (all four)
                             |           |           |            |
                    slice: 3 data + 1 error + 1 edge cml_sampler, each + cml2cmos
                             |  data decisions of slice k-1 --> FIR tap of slice k (1 UI loop)
                             |  12 data decisions (CML) --> iir_mux: 4:1 to full rate, RC load
                             v
                    CMOS outputs --> deser4 x20 (4:1, 1 GHz) --> pilark_logic (SystemVerilog)
                                       ^ word frames fra, frb      ^ clk_1g_i = clk1g
                                     wordclk (one divider shared by the twenty, on clkbuf 0's outn)
                                     codes back to the lane: cal, CTLE, taps, thresholds, IIR
 bench: 8 phases (4 GHz, 45 degrees apart, 0/vdd, 50 ohm) --> clkbuf x8 --> samplers, latches, mux
 bench: 20 uA reference --> bias --> vbn (every tail), vcm (termination centre tap)
```

## Results

Every figure below is from ngspice runs of the schematic netlists (transistors), from the NumPy
model, from the logic in Verilator on the model, or from the logic's routed layout in the stock
OpenROAD flow, as marked; no analog layout exists. The run that made them: `.ci/run` on a clean
clone of commit a96b1f9 with an empty HOME (2026-12-20, 19:43 to 20:48 UTC, 8 cores, exit 0; tests
672 passed in 75 s, the spec check 44 of 45 items in 2840 s, the one missed the clock recovery's
40 MHz jitter tolerance, which is on the pending list, the faults check 3 of 3 in 903 s, so the
verdict is SIGNOFF OPEN, not PASS). The lane, model and wireload benches train the logic with its
clock recovery closed around the model, on the data-instant tap rules (CTRL.edge_mode's reset),
and run the lane at the instant it locked to ("Clock recovery" below).
At each corner the lane compares 130 symbols (260 bits) of PRBS7 after
12 symbols of settling; ngspice's devices are silent in transient (no noise, no jitter), so no
error rate follows from it: it shows whether the decisions are right on the data simulated.
Error rates are the model's statistical eye, an estimate with the noise, jitter and offset it
states (below). Corners, as the locked limits define them: tt 0.70 V 25 C; ss 0.665 V 85 C,
resistors +20 %, capacitors +10 %; ff 0.735 V 0 C, resistors -20 %, capacitors -10 %. Every row
with its source, the doubled-wire-load figures and the link budget: [docs/datasheet.md](docs/datasheet.md)
(generated from the run above); the doubled-wire study alone: [docs/wire2x.md](docs/wire2x.md).

| Figure | tt | ss | ff | Source | Specification |
|---|---|---|---|---|---|
| Symbol errors, PRBS7 at 16 GBd, of 130 compared | 0 | 0 | 0 | transistors, lane bench | 0 at every corner, over at least 127 |
| Lane run on the codes the logic settled to on the model (`codes_from_logic`) | 1 | 1 | | lane bench | 1 |
| Channel insertion loss at 8 GHz (ngspice .ac of the simulated netlist, pads excluded) | 10.16 dB | 10.16 dB | | channel netlist | at least 10 dB |
| Smallest DFE-conditioned eye height (worst of 3 eyes and 4 slices), at the clock recovery's instant | 50.4 mV | 56.3 mV | 46.7 mV | transistors, lane bench | at least 25 mV at ss |
| The same eye, width | 0.52 UI | 0.52 UI | 0.52 UI | transistors, lane bench | at least 0.30 UI at ss |
| The clock recovery's lock on the model: phase from the pick's instant; residual phase | -0.0071 UI; 0.013 UI rms | -0.0072 UI; 0.014 UI rms | -0.0016 UI; 0.014 UI rms | logic on the model, lane bench | |
| Energy per bit: the lane's supply plus twenty deser4 and their shared divider plus the oscillator (its reset code) | 0.727 pJ/bit (0.680 + 0.0136 + 0.0336) | 0.581 pJ/bit | 0.875 pJ/bit | transistors, lane bench (with the deser bench and the oscillator's power run) | at most 1.4 pJ/bit at tt |
| Model's smallest eye height at the same codes (its error against the lane's) | 53.1 mV (5.3 %) | 56.6 mV (0.6 %) | 47.3 mV (1.4 %) | model, lane bench | within 20 % at every corner |
| Time from reset until every code settled (the model bench's `settle` row; the lane bench's own training gave the same) | 11.9 us | 11.5 us | 10.4 us | logic on the model, model bench | at most 250 us |
| Codes the logic settled to (the data-instant rules, the reset; CTLE rd/cd set by the bench; taps a b c d; IIR m, r, c; slice a's thresholds bottom/middle/top/error, trims included) | 7/6; 4 5 4 5; 18, 7, 2; -28/+1/+30/+44 | 7/7; 4 3 3 4; 16, 7, 1; -30/+1/+32/+46 | 7/4; 6 6 5 6; 14, 7, 2; -27/+1/+29/+41 | logic on the model, lane bench | |
| deser4: bit errors of 288, misaligned words of 36 (two deser4 on different phases, the divider from each of its four start states); energy per decision; the divider per word | 0, 0; 5.07 fJ; 13.4 fJ | 0, 0; 4.57 fJ; 11.6 fJ | 0, 0; 6.01 fJ; 15.9 fJ | transistors, deser bench | 0 over at least 127 bits; 0 misaligned of at least 32 words (project rows) |
| Error and edge samplers: wrong decisions of those compared (ambiguous, within 12 mV of the threshold) | 0 of 160 (30) | 0 of 148 (42) | 0 of 172 (18) | transistors, side_samplers bench | 0 over at least 127 |
| IIR time constant, shortest and longest R and C codes (step into four summers) | | 33.8 ps, 367.1 ps | | transistors, iir bench | at most 40 and at least 300 ps at ss |
| Offset after trim, worst of 20 samplers over 2 seeds (before trim) | 2.52 mV (48.5 mV) | 3.29 mV (53.4 mV) | 2.17 mV (55.2 mV) | transistors and the logic's trim, mismatch bench | at most 8 mV; before: reported |
| Samplers drawn and trimmed; two-fin sigma drawn | 20; 20.0 mV | 20; 20.0 mV | 20; 20.0 mV | mismatch bench | at least 20; at least 20 mV |
| Eye height lost with every wire load doubled (same codes) | | 0.15 % | | transistors, wireload bench | stretch: at most 20 % at ss |
| Logic bench: failed cases of 18 (six training cases, eight lock cases, four of sinusoidal jitter); failure flagged on the saturating channel | 0; 1 | | | logic in Verilator on the stated model | 0 failed of at least 3; 1 |
| Clock recovery: longest lock time from reset over the eight lock cases; slips in the 50 us after lock | 1.65 us; 0 | | | logic in Verilator on the model with the phase as a state, logic bench | project rows: at most 20 us; 0 |
| Clock recovery: sinusoidal jitter tolerance at 1e-6 at 1 / 4 / 10 / 40 MHz (estimate) | 1.54 / 0.418 / 0.150 / 0.101 UIpp | | | the same, with the model's statistical eye | project row: at least 0.15 UIpp at 40 MHz (missed, pending) |
| Reset test: unknown output bits of 298 | 0 | | | logic in Icarus | 0 of at least 64 |
| Logic's flow: cells after synthesis; clock period; derate early and late | 13,985; 2.0 ns; 5 % | | | routed logic, stock OpenROAD flow (asap7), flow bench | at most 2.0 ns; at least 5 % |
| Worst setup / hold slack of the routed logic, slow corner (SS Liberty) | +0.080 / +0.019 ns | | | the same, timed with the slow Liberty alone | at least 0 |
| Worst setup / hold slack, fast corner (FF Liberty) | +0.237 / +0.009 ns | | | the same, timed with the fast Liberty alone | at least 0 |
| Violations left by the detailed router | 0 | | | the same | 0 |
| Model's eye at 1e-6 over 14 dB at the codes the logic trained to on it and the clock recovery's instant there (estimate; more in "Statistical eye" below) | -8.98 mV (0 UI) | -1.24 mV (0 UI) | -1.32 mV (0 UI) | model, model bench | stretch eye_14db: at least 0 (missed at every corner) |
| Oscillator (not yet in the lane): margin of its coarse range over / under 4 GHz; largest fine step; phase spacing error (all runs); duty (all runs); power near 4 GHz | 49.5 / 41.5 %; 97.2 ppm; 0.07 ps; 50.06..50.42 %; 1.08 mW | 17.8 / 59.6 %; 158.4 ppm; 0.10 ps; 50.10..50.39 %; 0.69 mW | 77.2 / 19.2 %; 66.4 ppm; 0.05 ps; 50.09..50.48 %; 1.64 mW | transistors, dco bench | project rows: at least 5 % each way; at most 200 ppm; at most 1 ps; 48 to 52 % |

Still open (`signoff/pending`, which CI prints whole): the clock recovery's jitter tolerance at
40 MHz (0.101 UIpp in this run against 0.15, an estimate; docs/attempts/cdr-jtol.md); no frequency
acquisition from the reset code (the benches write the oscillator's start code); the oscillator
straight on its supply; the specification's edge-based rules selectable but not the default, and
their time-constant loop, which does not move; CI's time (over the 30 minutes and 200 CPU-minutes
it aims at) and the flow's (over the 10 minutes aimed at; docs/attempts/ci-time.md and
docs/attempts/flow-time.md); the logic's cells over 12,000 with the clock recovery inside; the
layout fault, which reruns the whole flow and so runs with `--release` only; the 14 dB stretch
row, missed at the codes the logic trains to; and the open design faults of docs/failures.md (the
bottom data sampler's 10.9 mV of latch-edge threshold shift at ss at a large threshold code, a
cml2cmos level near its trip point under mismatch, the front end's static deck's several operating
points, the large-signal bench's fixed window) and the decision-margin row not yet built. At these
codes the model's nominal eye at 1e-12 with the 8 mV offset is closed at ff (-7.35 mV, an
estimate; "Statistical eye" below), though the ff lane made no error on the 130 symbols it compares.

![channel loss](docs/channel_loss.png)

![ss eye](docs/eye_ss.png)

![tt eye](docs/eye_tt.png)

![ss margin](docs/margin_ss.png)

The eyes above are slice a's sampler input (the summer output minus the first-tap weight times the
previous symbol) from the ss and tt lane runs of the clean-clone run of a96b1f9 (sampled at the
clock recovery's instant on the model, the codes of the data-instant rules), on the schematic netlists: the 33 symbols of slice a among those compared, coloured by the level sent
(`python -m pilark.plots eye`, from the waveform the lane bench keeps in its run folder). The
margin plot is the same ss run's slice a: each DFE-conditioned eye's height (the worst symbol pair)
against the sampling phase, for the transistor lane and for the model at the same codes and
symbols (`python -m pilark.plots margin`), with no noise, jitter or offset taken off.

## Block benches

Each block outside the lane's data path, and each part of the lane that the lane run does not
exercise, has its own bench in the sign-off; each runs its own simulations (benches share no
results). Figures in this section are from `signoff sim` runs of those benches on the schematic
netlists (2026-12-19); the sign-off run's figures are in the table above.

- **deser4** and **wordclk** (`circuits/deser4.sp`, `circuits/wordclk.sp`, bench `deser`,
  `pilark/deser_bench.py`): deser4 is a CMOS 4:1 of one latch output, static C2MOS master-slave
  flip-flops, a four-bit shift register at 4 GHz and four output flip-flops; its word frame comes
  from one divider that the twenty share (wordclk: a two-flop Johnson counter on clkbuf 0's outn
  with no reset, its frame in two copies half a 4 GHz period apart), which each deser4 retimes
  into its own clock phase, so that all twenty form their words from the same four decisions of
  their slices whatever state the counter powers up in (with a counter in each deser4 they did
  not: docs/failures.md); the logic's clk_1g_i is the divider's clk1g. The bench feeds slice b's
  data latch and slice c's edge latch (transistor `cml2cmos`, CML through 50 ohm) with one PRBS7
  Gray PAM4 symbol stream as their samplers decide it, clocks them and their deser4 from
  `clkbuf`s on the lane's phases and frames, starts the divider from each of its four states
  (.ic), and compares the words taken on clk1g bit by bit and with the logic's word layout:
  0 bit errors of 288 and 0 misaligned words of 36 at tt, ss and ff; 5.07 / 4.57 / 6.01 fJ per
  decision on a deser4's own supply and 13.4 / 11.6 / 15.9 fJ per word on the divider's; the
  twenty words change 453 to 690 ps after clk1g (from the two simulated, by their phase offsets).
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
  4 Gb/s each to the lane's supply energy (`pilark/lane.py`, `energy_per_lane_bit`). The lane
  deck includes copies of `rx_slice` and `rx_lane` in which each leaf instance's vdd pin is fed
  through its own 0 V source (an ammeter), so the transient gives each block's energy over the
  same symbols; the blocks must add up to the lane supply's own figure within 1 % or the bench
  fails (`pilark/lanerun.py`, `block_energies`; at tt they left 0.0005 pJ/bit of 0.682
  unaccounted). The datasheet lists them.
- **Side samplers** (bench `side_samplers`, `pilark/side_bench.py`): one `rx_slice` with its
  five samplers and latches, two `clkbuf`s from the bench phases, a PRBS7 Gray PAM4 source at the
  CTLE's output common mode. The error sampler sits at the code the logic settles to for the outer
  level (+44), the input's amplitude solved so that this code's measured threshold is the outer
  level; the edge sampler on the edge clock at 0. Truth is the sign of the transistor summer
  output against the measured threshold at the decision instant; decisions within 12 mV of the
  threshold (the sampler's known latch-edge shift) are ambiguous and counted apart; each latch is
  read where its deser4 captures it. In the CI run above, tt / ss / ff: 0 errors of 160 / 148 /
  172 compared (30 / 42 / 18 ambiguous).
- **IIR load** (bench `iir`, `benches/iir_tau.sp`): the mux with its RC load driving four summer
  cells on their IIR inputs; a step at the shortest and at the longest R and C codes: 33.8 ps and
  367.1 ps at ss (rows: at most 40 and at least 300 ps).
- **Mismatch** (bench `mismatch`, `pilark/mismatch_bench.py`): the whole lane with `cal` high,
  every one of its 1871 transistors drawn (`delvtrand`, 20 mV for two fins, falling as
  1/sqrt(nfin/2)) for two fixed seeds, and the logic's own trim (`rtl/pilark_trim.sv` in Icarus,
  replayed from reset with the decision history) deciding window by window on the transistors.
  ngspice's transient has no noise, so each window simulates two decisions per sampler and repeats
  their counts over the RTL's 256 (the bench says so). Within a seed each fin-count group of 16 or
  more devices is moment-matched (centred and scaled to the specification's sigma), so the
  measured `sigma_2fin_mv` is 20 mV to rounding: it checks the sigma rule and the values written
  into the netlist copy, not sampling luck. The residual is the bound that the bracket of each
  sampler's flip implies (one DAC step at the trimmed code, the DAC measured in the same bench).
- **Wire loads** (bench `wireload`, the design's layout step, as nothing analog is drawn): the
  lane bench's steps once at nominal loads at ss, then the lane twice side by side on the logic's
  codes, nominal and with every `{cwire}` doubled; the logic is not trained again on a
  doubled-wire model. `make wire2x` runs every bench with corners again with doubled wire loads
  (training included) and writes `docs/wire2x.md` beside the sign-off run's figures: in its run
  (2026-12-19, 09:26 to 09:57 UTC) every row measured was still met, the ss eye 55.2 mV against
  54.7 mV (other codes), the energy 0.702 against 0.696 pJ/bit.
- **clkbuf** at its present load (`make clkbuf`, `benches/clkbuf_tran.sp`: five samplers, five
  latches, deser4 clock inputs, a mux window gate): slowest edge 8.7 / 11.5 / 7.1 ps, skew at most
  1.6 / 2.2 / 1.2 ps at tt / ss / ff.

## Training: the logic on the model

The sign-off's `model` and `lane` benches (one script, `pilark/lane.py`) run the corner's block
benches, build the model of every sampler's decision from them (`pilark/decide.py`), pick the CTLE
code with the model (the specification adapts the taps, the thresholds and the offsets, not the
CTLE: the CTLE code is a register, CTLE at 0x03, that the bench writes after reset), and run the
logic (`rtl/`, in Verilator through cocotb) closed around the model from reset for 300 000 words of
1 GHz (300 us): the offset trim with `cal` high, the error sampler's threshold on the outer level
with the top and bottom data thresholds at two thirds of it in volts, and the sign-sign tap loops
(FIR per slice over 256 symbols, IIR amplitude and time constant over 1024). `settle_us` is the
time from reset until every code stays within one LSB of its final value to the end of the run
(`pilark/settle.py`). The `lane` bench then runs the transistor lane on the codes the logic
settled to and prints `codes_from_logic = 1` when the logic ended with calibration done, no
failure and every code settled.

The tap loops use the error sampler at the data instant (CTRL.edge_mode = 0, the reset default).
The specification's technique, the edge-based rules (Roshan-Zamir et al., 2019, Section IV-B),
derived again for the clock recovery (the FIR vote at the data instant, the IIR's amplitude and
time constant on the edge bit against D-3 and D-4 on symmetric transitions; docs/logic.md, "Tap
rules"), is selectable (CTRL.edge_mode = 1) and not the default: a deviation from the
specification, with the comparison that decided it in "Clock recovery" below. The edge-based rules first read
from that paper (the FIR on the edge bit against D-1) drove the FIR taps to 0 and the IIR
amplitude to its top at a fixed phase (docs/failures.md, "the edge-based tap loops at a fixed
clock phase") and are no longer in the RTL.

In the clean-clone run of a96b1f9 the logic, with its clock recovery closed around the model and
the data-instant rules, settled in 11.9 / 11.5 / 10.4 us at tt / ss / ff (the model bench's
`settle`; the lane bench's own training gave the same; 10.6 / 11.2 / 12.4 us under the edge rules in
CI's run of 418fd37, 11.1 / 25.5 / 11.7 us at fixed phase with the data-instant rules in CI's run of
094204f, 7.1 / 8.5 / 7.0 us with the earlier logic in dd843ea), with calibration done, no failure flag and the PRBS7
checker locked; the paper's measured convergence
is within 2 us for the taps and 16 us for the first threshold adaptation (Roshan-Zamir et al.,
2019, Section V). The plot is the lane bench's training at tt in that run: every code against time from reset,
with `settle_us` dashed (`python -m pilark.plot_training training RUN/train_result.npz
docs/training.png`). The FIR taps dither by one code in the background adaptation, inside the one
LSB that `settle_us` allows.

![training](docs/training.png)

The logic's own bench (`logic`, no corner: the model with stated parameters, `pilark/stated.py`)
closes the same loops over six cases: the nominal channel, a 14 dB channel, random sampler
offsets of the specification's sigma (8.2 mV for the sampler's 24-fin input pair), a 34 dB
channel that the IIR tap cannot cancel (it must end in the failure flag), a 24 dB channel whose
eye the loops cannot open (the eye check must flag it) and error samplers stuck at 0 (the
threshold phase must time out). In the same run all six passed: the nominal, 14 dB and offsets cases trained (settled in 16.8,
13.7 and 15.2 us, no PRBS7 error after settling; the trim left at most 2.49 mV of the 15.5 mV
drawn), the 34 dB channel ended in the failure flag (its IIR tail needs 85 mV against the tap's
70.9 mV), the 24 dB channel in the eye check's flag and the stuck error samplers in the threshold
phase's time-out. The reset bench (`reset`, Icarus) drives every input
to X during reset and checks every output bit of `pilark_logic` for X or Z after it: 0 of 298 in
the same run (the clock recovery's three ports among them).

### Noise and jitter the model assumes
- Noise: white Gaussian at each sampler's input, independent for each sampler and each decision.
  At a corner its rms is the `.noise` block bench of the front end and the sampler in track mode
  at the CTLE code picked (`pilark/frontend.py`, integrated from 1 MHz to 200 GHz and referred to
  the sampler input): 1.46 / 1.79 / 1.37 mV rms at tt / ss / ff in the run above (CTLE codes 7/6, 7/7, 7/4). The stated set of the logic bench uses 1.7 mV rms.
- Jitter: 0.5 ps rms random on each data and edge clock, an assumption (the bench's phases carry
  no jitter in ngspice), applied through the signal's slope.
- Offsets: at a corner, every sampler at the threshold the sampler's DC block bench measures at
  code 0 (the schematic has no mismatch); in the logic bench's offsets case, drawn with a fixed
  seed from the specification's mismatch (20 mV threshold sigma for two fins, falling with the
  square root of fin count).
- Large signal: a tanh term at the summer output per CTLE code, fitted from a clocked PRBS7
  transient of the front end through pads and channel against the same deck's `.ac`.
- The seeds are fixed (the model's draws: seed 1), so a run repeats.

## Statistical eye (model, estimate)

`pilark/stateye.py` (its docstring holds the equations) turns the model's pulse response at the
codes into error-rate estimates: for each sampling phase and each PAM4 level, the residual
intersymbol interference left after the one-tap FIR and the IIR tap (every cursor from 4
pre-cursors to 100 post-cursors, the symbols independent and equally likely, the fed-back
decisions taken as right), convolved on a voltage grid with the Gaussian noise of the corner's
`.noise` run of the front end and sampler, averaged over the clock's random jitter (0.5 ps rms,
stated), and with a residual offset after trim of 8 mV (the specification's limit for
`offset_trimmed`, taken as an assumption because benches share no results) as a worst-case shift
of every threshold. The front end's large-signal term is linearised about each level's mean;
against a Monte Carlo of 2e6 symbol draws the approximation read 0.5 to 0.7 mV high on the outer
eyes (its tests and docstring). Every figure the model bench prints is read at the lane's sampling
instant (`pilark/margins.py`, `lane_instant`: the main cursor's peak of the pulse response at the
CTLE code the bench writes, where the lane bench puts its phase 0 less the clock buffer's delay;
phase 0 of the eye) and at the codes the logic trained to, unless its name says otherwise:

- `eye_1e6_height_mv`, `eye_1e6_width_ui`, `eye_1e12_*`: the nominal channel at the logic's
  settled codes (the bench's own training), at the lane's instant; the width is the span of phase
  about that instant where the eye stays open (0 when it is closed there). `eye_1e6_best_*`,
  `eye_1e12_best_*`: the same eyes at their best phase (each eye's largest height over the phase,
  its width about that peak), the definition these figures had before.
- `eye14_height_mv`, `eye14_width_ui` (the stretch rows eye_14db and eye_14db_width): a 14 dB
  channel of the same construction (`channel.length_for_loss(14)`, 13.9 dB at 8 GHz), with the
  front end's `.ac` and `.noise` on that channel, the CTLE code the model picks for it, and the
  codes the logic trains to on that channel's model: the bench trains the logic on it from reset
  too (Verilator through `pilark.training`, as for the nominal channel), in a process beside the
  nominal training, for 100 000 words (the codes settle in about 12 us, the sequencer's
  time-outs add up to 59.8 us, and the settling rule holds the last 10 us; `eye14_settle_us`,
  `eye14_cal_done`, `eye14_logic_fail` and the codes `eye14_*_code`, `eye14_tap_*` are printed
  beside it), at that channel's lane instant. `eye14_pick_*`: the model's own pick on that
  channel at its best phase (the figure the stretch rows took before); `eye14_pick_lane_*`: the
  pick at the lane's instant. `eye14_step_wall_s`, `eye14_step_cpu_s`: the 14 dB step's own wall
  and CPU time (its benches, the Verilator build and the training).

Each is an estimate from the model, with the noise, jitter and offset above; none is a measured
error rate.

| Estimate (model bench in CI's clean-clone run of a96b1f9, 2026-12-20: at the clock recovery's instant, the data-instant rules) | Phase | tt | ss | ff |
|---|---|---|---|---|
| Nominal channel at 1e-6 (`eye_1e6_*`), at the logic's codes | the lane's instant | 16.17 mV / 0.24 UI | 16.16 mV / 0.23 UI | 5.33 mV / 0.14 UI |
| The same at its best phase (`eye_1e6_best_*`) | best | 21.74 mV / 0.24 UI | 21.43 mV / 0.23 UI | 7.89 mV / 0.14 UI |
| Nominal channel at 1e-12 (`eye_1e12_*`) | the lane's instant | 3.94 mV / 0.13 UI | 1.69 mV / 0.11 UI | -7.35 mV / 0 UI |
| The same at its best phase (`eye_1e12_best_*`) | best | 10.68 mV / 0.13 UI | 8.12 mV / 0.11 UI | -3.90 mV / 0 UI |
| 14 dB channel (13.91 dB) at 1e-6 (`eye14_*`: stretch rows, at least 0), at the codes the logic trained to on it | the lane's instant | -8.98 mV / 0 UI (missed) | -1.24 mV / 0 UI (missed) | -1.32 mV / 0 UI (missed) |
| The same channel, the model's pick (`eye14_pick_*`) | best | 11.53 mV / 0.17 UI | 12.64 mV / 0.20 UI | 5.72 mV / 0.12 UI |
| The same, at the lane's instant (`eye14_pick_lane_*`) | the lane's instant | 7.29 mV / 0.17 UI | 11.24 mV / 0.20 UI | 4.10 mV / 0.12 UI |
| Noise assumed (the corner's .noise; 14 dB), jitter, offset | | 1.456 mV (1.457), 0.5 ps, 8 mV | 1.790 mV (1.790), 0.5 ps, 8 mV | 1.369 mV (1.370), 0.5 ps, 8 mV |

The logic's nominal codes (taps a b c d; IIR m, r, c): 4 5 4 5; 18, 7, 2 at tt, 4 3 3 4; 16, 7, 1
at ss, 6 6 5 6; 14, 7, 2 at ff. On the 14 dB channel it trained to 6 6 6 6; 19, 7, 1 (CTLE 7/7)
at tt, 2 2 2 1; 6, 7, 2 (CTLE 0/7) at ss and 5 5 5 5; 17, 7, 3 (CTLE 3/7) at ff, settling in
11.6, 7.8 and 11.8 us; the model's pick at tt was taps 7, IIR m 63, r 3, c 7. At ff the nominal
eye at 1e-12 is closed at these assumptions (the 8 mV offset against the 2.2 mV that the mismatch
bench left after trim at ff). In CI's clean-clone run of 094204f (before the clock recovery, at
the pick's instant, data-instant rules) the same figures were 18.59 / 21.92 / 7.66 mV at 1e-6 and
4.33 / 9.40 / -4.70 mV at 1e-12.

In the run of a96b1f9 the 14 dB step took 919 to 943 s wall and 190 to 200 s CPU in its own
process, beside the nominal training; the whole model bench 32 to 33 minutes at nice 5 beside seven other
benches. The nominal figures move with the FIR tap's one-code dither in the background
adaptation, by about 8 mV a code (an earlier tt run ended with one slice's tap at 4 and printed
10.65 mV for `eye_1e6_height_mv`).

The assumed 8 mV offset costs 16 mV of every height (both sides at its worst); the trimmed
offsets that the mismatch bench measured were at most 3.3 mV. The logic's codes give a smaller
estimated eye than the model's own pick (24.32 mV at the lane's instant on the nominal channel
at tt, in the 22:43 UTC run): the data-instant tap rules vote on the level-3 decisions only, so
the FIR and the IIR amplitude cancel the outer level's ISI, which the front end's compression
makes 0.80 of the inner levels' slope, and the middle eye keeps 17 % of every cursor from both of
its levels; the IIR's time-constant rule fits the second and third post-cursors only and leaves
the slower tail; and the sign-sign dither of the FIR tap moves the figure by 8 mV a code
(docs/logic.md, "Trained codes against the model's pick", with the figures and the runs).

![bathtub](docs/bathtub_tt.png)

The bathtub is the model's estimate at tt (slice a's worst eye against the sampling phase, the
offset at its worst for either side) beside the transistor lane's DFE-conditioned eye opening at
tt, both from CI's clean-clone run of a96b1f9 at the logic's codes and the clock recovery's instant
(142 symbols simulated, 130 of them compared; no device noise: an opening, not a rate).

## The logic through the OpenROAD flow

`flow/run.sh` takes `rtl/` through the stock OpenROAD-flow-scripts asap7 platform from
`$FLOW_HOME` into one run folder (`flow/config.mk`, `flow/pilark_logic.sdc`): synthesis on the
slow Liberty (`CORNER = WC`), floorplan, placement, clock tree, global and detailed routing, with
both corners repaired (`CORNERS = slow fast` on the WC and BC NLDM lists); then the routed design
is timed once per corner with only that corner's Liberty loaded (`flow/sta_corner.tcl`). The
constraints are in ps: clk_i at 2000 ps, clk_1g_i at 1000 ps from the same source, a 5 % early and
late derate on cell and net delays, port budgets counted from a register's clock pin. The bench
`flow` (`pilark/flow_bench.py`, no corner) runs it in the sign-off's run folder and parses the
flow's own reports: the period from the timer's clock report, the derate from the constraints the
timer wrote back, each corner's worst setup and hold slack from its report, the violations from
the detailed router's log. `make lvs` of the flow is not used (it fails as installed).

The logic is 11,736 cells after the flow's synthesis on the slow Liberty (working tree,
2026-12-20 05:29 UTC; 12,719 with the shared threshold-word engine and the serial trim alone, and
30,568 before them; docs/logic.md, "Cells": code registers held as their complements, no
asynchronous reset on the registers that the sequencer clears every cycle, counts as full-adder
trees). The floorplan is at
30 % of the synthesised area with a placement density of 0.50, cells padded by two sites a side
in global placement and one in detailed placement (which took the router's pin access from about
three minutes to seconds in each routing step), the repair margins 40 ps (setup) and 10 ps (hold),
timing-driven global placement off, and the placer, repair and router threads NUM_CORES from
nproc (flow/config.mk and flow/run.sh, whose comments hold each run's figures).
In the clean-clone CI run of a96b1f9 (the logic with the clock recovery, 13,985 cells; the flow
bench 30.7 minutes) every flow row was met: setup +0.080 ns and hold +0.019 ns at the slow corner,
setup +0.237 ns and hold +0.009 ns at the fast one, each
corner timed alone with a 5 % early and late derate on cell and net delays; the clock period the
timer holds is 2.0 ns; 0 violations left by the detailed router, on an 84.7 um square die.
With the clock recovery in `pilark_logic` (flow/run.sh on a copy of the working tree, 2026-12-20
10:32 to 11:12 UTC, eight threads, other work beside it; not a sign-off run): 13,701 cells after
synthesis (1,926 um^2), an 84.1 um square die at the same 30 %, setup +0.066 ns and hold +0.040
ns at the slow corner, setup +0.245 ns and hold +0.012 ns at the fast one, 0 route violations
(docs/logic.md, "Clock recovery (pilark_cdr)").
Synthesis took 1.7 minutes, global placement 1.2, global routing 1.2 and the detailed router 25.5
(5,157 CPU seconds), beside the rest of the spec check at a load near 20 on the eight cores. Run
outside CI on the working tree of the same logic (flow/run.sh, 2026-12-20 05:45 to 06:07 UTC,
eight threads, a load of 4 to 8 from other work) the flow took 21.4 minutes and 89 CPU-minutes,
the detailed router 12.2 minutes of it, with the same slacks; before the cells were padded (the
12,719-cell logic, CI's run of f9f7aa9) the router's pin access alone took about three minutes in
each routing step and the flow bench 44.6 minutes. The flow does not fit the 10 minutes it aims
at: the detailed router's first two passes cost about 9 minutes and 61 CPU-minutes of it
whatever the violations (`signoff/pending`, flow-time; docs/attempts/flow-time.md).

The decisions' input budget follows the deser bench: the twenty words change 453 to 690 ps after
clk_1g_i rises at the port (the shared divider's clk1g), so the SDC takes them as changing 450 ps
after it at the earliest and 700 ps at the latest.

![routed logic](docs/layout_logic.png)

The picture is the routed logic of the clean-clone run of a96b1f9 (13,985 cells, 84.7 um die),
rendered from the flow's 6_final.gds by
`flow/plot.py` with KLayout (routing metals M2 to M7 only: M2 blue, M3 red, M4 green, M5 purple,
M6 orange, M7 black; the power grid's M2 rails and upper stripes among them); the GDS is not kept
in the repository.

## Planted faults

Four `[[fault]]` entries in `signoff/pilark.toml`, each a patch in `tests/faults/` whose first
lines say it is a deliberate test bug; the sign-off applies each to a copy and reruns the row it
names at every corner of that row, which must turn from met to missed:

- `iir_cdac_bit0_gate.patch` (circuit, a row of the model): in the IIR mux's C DAC the bit-0
  switches are written on bit 1's gate; the model bench's measured time constants per code lose
  their even spacing, and the logic trained on that model does not settle. Planted by hand on a copy of the working
  tree (`signoff sim signoff/pilark.toml model --corner tt`, 2026-12-19, before the 14 dB
  training came in) `settle` read 300 us, the run's length (not settled); in the faults check
  of the clean-clone run of a96b1f9 it read 300 us at tt and ss and 13.5 us at ff (where the
  faulty C DAC still settles: the row is missed at two of its three corners; 300 / over 250 / 19.8
  us in the run of 094204f). Under the edge rules it went unnoticed (docs/failures.md).
- `deser_f2_clock_swapped.patch` (circuit, a block bench): one deser4 shift-register flop with its
  clock pins swapped. On a patched copy of the working tree (`signoff sim signoff/pilark.toml deser
  --corner tt`, 2026-12-20) the deser bench counted 39 bit errors of 288 and 27 misaligned words
  of 36; in the faults checks of the clean-clone runs of 094204f and a96b1f9, 39 bit errors at tt,
  ss and ff.
- `logic_fir_vote_sign.patch` (logic): the FIR tap's sign-sign vote with its sign flipped: the
  logic bench's cases that must train fail. On a patched copy of the working tree (`signoff sim
  signoff/pilark.toml logic`, 2026-12-20) 3 of 6 failed (nominal, 14 dB and offsets: taps at 0);
  3 of 6 in the faults checks of the clean-clone runs of f9f7aa9 and 094204f; 15 of 18 (the
  clock recovery's twelve cases among them) in that of a96b1f9.
- `flow_output_delay_after_edge.patch` (layout): the output budget in the flow's constraints
  written as the time after the launching edge (1600 ps) instead of before the capturing edge
  (400 ps), aimed at `flow_setup_slow`. It reruns the whole flow, which with the 13,985-cell
  logic takes about 23 minutes and 90 CPU-minutes on eight threads, so it keeps `release = true`
  and CI's run does not plant it (`signoff/pending`, fault-layout). Its patch had stopped applying
  when the constraints' comment on the outputs changed with the clock recovery; it was written
  again, and `tests/test_faults.py` now checks that every planted patch applies to the tree.
  Planted by hand on a clone of c4a1822 with the refreshed patch (`git apply`, then `signoff sim
  signoff/pilark.toml flow` there, 2026-12-20 from 19:20 UTC, 23.0 minutes and 90 CPU-minutes on
  eight threads beside the test suite), the flow ran to the end and the bench printed every
  figure: setup slack -0.978 ns at the slow corner and -0.579 ns at the fast one (rows
  flow_setup_slow and flow_setup_fast missed), hold +0.043 / +0.013 ns, 0 route violations. That
  is a `signoff sim` run, not the sign-off's faults check.

## Datasheet

[docs/datasheet.md](docs/datasheet.md), generated by `python -m pilark.datasheet` (`make
datasheet`) from the sign-off run's `spec/values.csv` and each bench's printed figures, with
`docs/wire2x.md` for the doubled wire loads: every row at each corner with its source, the
doubled-wire-load figure beside it, the energy per block, the link budget from the transmitter's
swing to the sampling margin with each line's row or bench, and the noise, jitter and offset the
error-rate estimates assume.

## Register map

One table, `pilark/regmap.py`, from which `rtl/pilark_regmap_pkg.sv` and the table in
`docs/logic.md` are generated (`make regmap`; tests check that the committed files are the
generated ones). 16-bit registers on an 8-bit address: ID 0x00; CTRL 0x01 (restart, clears,
background adaptation, `cal` value, edge_mode); OVR 0x02 (an override bit per code group); CTLE
0x03 (rd, cd); STATUS 0x04 (phase, cal_done, fail, PRBS lock, cal); FAIL 0x05 (saturation of a
trim, THER, tap, IIR amplitude or time constant; closed eye; time-out of each phase); saturation
masks 0x06 to 0x08; PRBS_ERR 0x09; BUBBLES 0x0A; CAL_TIME 0x0B; IIR_M 0x0C; IIR_RC 0x0D (the
time-constant rank); TAP 0x10 + s; THER 0x14 + s; TRIM 0x20 + q; TH 0x40 + q (sampler q = 5 s + w:
bottom, middle, top, error, edge). Every code reads back the value in effect and can be forced.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). It judges what the
project builds against the locked rows of the specification (`signoff/pilark.limits.toml`,
included by `signoff/pilark.toml`); the project writes no check of its own for what it checks.
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`), which CI prints.

CI (`.ci/run`) installs what it uses, builds from source, runs `make test`, runs `signoff run` on
each configuration in `signoff/`, prints `signoff/pending`, and at its end prints its wall time
and the CPU time of all its processes (bash's `times`: the children that it waited for). The last
whole run, a clean clone of a96b1f9 with an empty HOME (2026-12-20, 19:43 to 20:48 UTC, 8 cores,
nothing else running beside it but file edits), took 64.5 minutes (3870 s) and 444
CPU-minutes and ended with exit 0, SIGNOFF OPEN: tests 75 s (672 passed), the spec check 47.3
minutes (2840 s, 44 of 45, the one missed, cdr_jtol_40mhz, on the pending list; the flow bench
30.7 minutes of it), the faults check 15.1 minutes (903 s, 3 of 3 caught). The same on a clean
clone of 176ef5a (only comments and docs changed since; 2026-12-20, 20:59 to 22:10 UTC): exit 0,
SIGNOFF OPEN, every row's figure the same as in the run of a96b1f9, 70.5 minutes (4227 s) and 488
CPU-minutes (tests 79 s, the spec check 51.2 minutes with its flow bench 32.3, the faults check
17.2): one run to the next moves the time by some 10 %. The tests took 13.3
minutes in the run before (418fd37, 83.1 minutes and 505 CPU-minutes, exit 1: its faults check
missed the IIR C-DAC fault under the edge rules, then the default): the sequencer's cases ran
20,000 to 40,000 cycles each in Icarus, 30 to 230 s a case; they now run on one Verilator build
of their bench, well under a second a case (docs/attempts/ci-time.md, attempt 7). The run of
580e300 (2026-12-20, 07:49 to 08:58 UTC, exit 0, SIGNOFF PASS, before the clock recovery was in
the logic) took 69.4 minutes and 430 CPU-minutes. All are over the 30 minutes and the 200
CPU-minutes CI aims at; on a 2-core machine the same CPU would be about 220 minutes of wall time,
past CI's limit of 120 (an estimate: the flow's threads and the benches' contention would not
cost the same there; `signoff/pending`, ci-time; docs/attempts/ci-time.md). What limits it:
- The flow bench: 30.7 minutes in the run of a96b1f9 for the 13,985-cell logic (35.1 minutes,
  its detailed router 25.5 minutes and 5,157 CPU seconds, for the 11,736-cell logic in the run of
  094204f), beside the analog benches; its rows lead the locked file, so it starts first.
- The analog benches are CPU-bound: eight benches side by side from the start, each lane or
  model bench with several ngspice processes of its own; the load stays near 20 on 8 cores. In
  the run of 094204f the lane benches took 34 to 36 minutes (1407 to 1557 CPU seconds each; the lane's
  transient on the default solver 862 to 1006 CPU seconds), the model benches 32 to 33 minutes
  (about 780 to 810 CPU seconds of their own process and 160 to 180 of the 14 dB step's), the
  wireload bench 34 minutes (2023 CPU seconds), the mismatch bench 14 to 17 minutes a corner, the
  side-sampler bench 8 to 9, the deser bench 6 to 9 and the dco bench 9 to 10.
- The faults check reruns the settle row's model bench at three corners under the IIR-mux fault,
  the deser bench at three corners and the logic bench; the layout fault, which would rerun the
  whole flow (about 23 minutes and 90 CPU-minutes more), runs with `--release` only.
- What made the lane slow was measured and fixed: the bench's clock phases and transmitter, as
  PULSE and PWL sources, set a breakpoint every few ps and held ngspice's step near 0.5 ps (the
  lane's transient was 1307 to 1355 s a corner). They are now behavioural sources that set none,
  with the same crossings and edges, and the largest step is 2 ps: 387 s at tt alone, with the
  eye heights within 0.25 mV of a 1 ps step (docs/failures.md). The model bench's front-end
  transients went from about 400 s to 70 to 80 s each.
- The lane, model and wireload benches each run the same block benches and training at a corner
  (benches share no results). Since that run they cost less (docs/attempts/ci-time.md, attempt
  4): the front end's pulse response is the `.ac` of rx_lane less its twenty latches, one
  operating point solved from scratch and each code's started from its node voltages, 40 GHz
  wide, at 8 of the 15 CTLE codes (a coarse search, then the best rd's row); the large-signal
  transients run at two codes and end at their last fitted instant; KLU where it was compared
  with the default solver on the same decks. At tt (`signoff sim signoff/pilark.toml BENCH
  --corner tt`, 2026-12-19, beside other work; before: ac33b59, after: these changes on it) the
  block benches took 444 CPU seconds against 1155, the lane bench 1485 against 2276, the model
  bench 736 against 1468, the side-sampler bench (a 2 ps step) 367 against 605 and the mismatch
  bench 1305 against 1467; estimated from those, these benches' share of CI went from about 417
  to about 269 CPU-minutes. Each bench prints its steps' wall and CPU seconds as it goes.
The sampler's own transient bench takes 15 to 25 minutes a corner and is a make target (`make
sampler`), with its figures recorded in the header of `circuits/cml_sampler.sp`; so are the
deserialiser's margins (`make deser`), the clock buffer's bench (`make clkbuf`) and the
doubled-wire-load study (`make wire2x`, 31 minutes with six jobs, docs/wire2x.md).

## Set-up and use

    make test     # installs the Python packages (build/venv) and runs the tests
    make lane     # the transistor lane at the typical corner through signoff
    make model    # the model bench (block benches, model, the logic trained on it) at tt
    make logic    # the logic's closed-loop bench (cocotb, Verilator, the stated model)
    make reset    # the logic's reset test (Icarus)
    make sampler  # the sampler's transient bench at tt, ss and ff (15 to 25 minutes a corner)
    make deser    # deser4's setup and hold margins and its divider's start states, tt ss ff
    make clkbuf   # the clock buffer's transient bench at its lane load, tt ss ff
    make wire2x   # every bench with corners again with every wire load doubled: docs/wire2x.md
    make flow     # the logic through the stock ORFS asap7 flow (build/flow), docs/layout_logic.png
    make datasheet RUN="words naming the run"   # docs/datasheet.md from build/signoff/pilark
    make lint     # Verilator lint of rtl/;  make synth: Yosys synthesis (generic cells)

The bench targets print the bench's log as it runs, each step with its wall and CPU seconds, and a
line a minute (`pilark/progress.py`; `signoff sim` alone prints a bench's output only at its end);
each writes its run folder under `build/` (`build/lane`, `build/model`, ...).

`make` builds everything from source (Python environment, the channel netlist, the gm/ID sizing
tables in `build/sizing`); `make signoff` runs the whole sign-off as CI does (`.ci/run`). Tools
used as installed on this kind of machine: ngspice with the ASAP7 OSDI model (`$PDK_ROOT/asap7`),
`signoff`, Verilator (5.036 or newer, which cocotb 2 needs), Icarus Verilog, Yosys (with its
built-in `read_slang`), OpenROAD with OpenROAD-flow-scripts and its asap7 platform (`$FLOW_HOME`),
KLayout's Python module (`$PYTHON_EXE`, for the layout plot only), Python 3.11 and a C++ compiler
for Verilator; Python packages from
`requirements.txt` (NumPy, SciPy, Matplotlib, scikit-rf, pytest with pytest-xdist, cocotb), all served by the
registry.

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

## Layout of the repository

- `circuits/`: one leaf block a file (`rx_term`, `ctle`, `summer`, `cml_sampler`, `cml2cmos`,
  `iir_mux`, `clkbuf`, `bias`, `deser4`, `wordclk`, `dco`) and the levels `rx_slice.sp`,
  `rx_lane.sp`.
- `benches/`: block bench decks (plain ngspice, cells supplied by the sign-off tool) and the
  configurations of the longer runs that are make targets (`sampler_tran.toml`, `deser.toml`,
  `clkbuf.toml`).
- `rtl/`: the SystemVerilog (`pilark_logic` and its modules, the generated register map and DAC
  tables); `rtl/tb/`: its SystemVerilog testbenches (reset, decode, PRBS, word order, codes,
  votes, sequencer, the clock recovery alone and inside the logic).
- `pilark/`: the Python package: `channel` (scikit-rf RLGC model and its SPICE form), `tx` (bench
  transmitter), `pam4`, `measure` (eye, symbol comparison, energy), `model` (pulse-response
  model), `decide` (every sampler's decision, symbol by symbol), `frontend` (the front end at
  full swing, the noise bench), `stated` (the no-corner parameter set), `spice` (ngspice runner),
  `bench`, `blocks`, `codepick`, `lanerun` and `lane` (the model, lane and wireload benches),
  `deser_bench`, `side_bench`, `mismatch_bench`, `dco_bench` (block benches), `training` and `settle` (the
  logic on the model), `logic_bench`, `reset_bench`, `regmap`, `sizing`, `wire2x` (`make
  wire2x`), `stateye` (the statistical eye), `margins` (the lane's sampling instant, the 14 dB
  training beside the nominal one, the comparison of trained codes and the model's pick),
  `flow_bench` (the flow's bench), `datasheet` (`make datasheet`), `progress` (the make targets'
  progress), `plots`, `plot_training`; for the clock recovery, `phase` (the model with the
  sampling phase as a state), `edgerules` (the edge-based tap rules beside a CDR, open loop) and
  `edge_compare` (`make edge-rules`).
- `flow/`: the logic's flow through the stock OpenROAD-flow-scripts (`run.sh`, `config.mk`,
  `pilark_logic.sdc`, `sta_corner.tcl`) and the layout plot (`plot.py`).
- `tests/`: pytest; `tests/cases/` holds test inputs the project writes; `tests/faults/` the
  planted faults (patches).
- `signoff/`: `pilark.toml`, the locked `pilark.limits.toml`, `pending`.
- `docs/`: `datasheet.md` (generated by `make datasheet`), `interfaces.md` (levels and loads
  between blocks), `logic.md` (the logic's ports, sequencer and register map), `sizing.md`,
  `failures.md`, `wire2x.md` (generated by `make wire2x`), `attempts/` (figures out of reach and
  the attempts made), plots.

## Oscillator (DCO)

`circuits/dco.sp` is the oscillator of the bang-bang clock recovery (below): a four-stage
pseudo-differential ring of CMOS inverters (32/24 fins) with cross-coupled pairs (24/12) between each phase and its
complement, whose eight nodes are the eight quarter-rate phases, full swing, each driving its two
clkbuf inputs directly. A 6-bit coarse code and an 8-bit fine code (static CMOS bits from the logic,
a set bit adds capacitance: a higher code is a lower frequency) switch capacitors onto the nodes;
the fine bank's LSB is about 42 aF of the ring's 400 fF, a static step (no dither is needed). It is
four times the first ring (8/6, 6/3, its banks a quarter of today's), for half its period jitter:
every device and every bank capacitor four times, and on every node a pair of MOS capacitors (232
pmos + 116 nmos gate fins) in place of the growth that the clkbufs' input load cannot have (it does
not grow with the ring), sized so that coarse 20, fine 128 stays near 4 GHz at tt. A plain capacitor
there (17.1 fF a node) gave the same frequency at tt but squeezed the coarse range to 4.1 % over 4
GHz at ss, since it follows the corners' capacitor scale while the gate load it stands for does the
opposite; the MOS capacitors follow the gate load. Its ports, the scaling and the reason for every
size, with the runs that chose them, are in the file's header. It does not replace the bench phases
in the lane yet.

Its bench is the command bench `dco` (`pilark/dco_bench.py`): the dco on its own supply, the
lane's eight clkbufs on its phases as the lane wires them, each clkbuf output loaded by the gate
fins of the blocks it clocks in the lane (the deser bench's stated equivalent); a fixed count of
periods (4 skipped, 6 measured) in each of 15 runs. Figures of
`signoff sim signoff/pilark.toml dco --corner CORNER --out ...` (working tree on ca6e67d with
today's circuits/dco.sp, 2026-12-20, schematic, transistors), each corner on one thread:

| Figure | tt | ss | ff |
|---|---|---|---|
| fastest code (coarse 0, fine 0), GHz; margin over 4 GHz | 5.98; 49.5 % | 4.71; 17.8 % | 7.09; 77.2 % |
| slowest code (coarse 63, fine 255), GHz; margin under 4 GHz | 2.34; 41.5 % | 1.62; 59.6 % | 3.23; 19.2 % |
| coarse sweep at fine 0 / 255: coarse 32, GHz | 3.413 / 3.343 | 2.448 / 2.390 | 4.486 / 4.410 |
| coarse code nearest 4 GHz (fine 128), GHz | 20: 4.016 | 5: 4.029 | 41: 4.020 |
| fine step 127 -> 128 (all bits) / 128 -> 129, ppm | -82.0 / -97.2 | -89.7 / -158.4 | -66.4 / -60.4 |
| fine LSB, mean over 0..255, ppm; fine range | 95.0; 2.42 % | 146.3; 3.73 % | 60.9; 1.55 % |
| coarse step there; fine range over it | 1.73 %; 1.40 | 2.25 %; 1.65 | 1.02 %; 1.52 |
| phase spacing error near 4 GHz (all runs), ps | 0.027 (0.069) | 0.037 (0.104) | 0.018 (0.047) |
| duty cycle near 4 GHz (all runs), % | 50.27..50.28 (50.06..50.42) | 50.18..50.19 (50.10..50.39) | 50.40..50.41 (50.09..50.48) |
| started from its common-mode state | runs, 4.016 GHz | runs, 4.029 GHz | runs, 4.020 GHz |
| supply sensitivity (dco supply +-10 mV), ppm/mV | +1333 | +1513 | +1105 |
| supply current near 4 GHz, uA; power, uW | 1537; 1076 | 1032; 686 | 2229; 1638 |
| largest drift of a window's period (settling), ppm | 11.9 | 9.9 | 4.7 |
| bench cost: wall / CPU (one thread), s | 598 / 574 | 666 / 643 | 571 / 507 |

The first ring's figures (same bench, working tree on a374b90): fastest 5.99 / 4.57 / 7.40 GHz,
slowest 2.34 / 1.59 / 3.29 GHz, coarse code nearest 4 GHz 20 / 4 / 43, largest fine step 98.7 /
164.9 / 69.1 ppm, 275 / 176 / 417 uW at tt / ss / ff.

Period jitter, an estimate at tt only (`python -m pilark.dco_bench --jitter 20 128` by hand in the
environment of the tt run above, 2026-12-20, 1342 s on one thread; the method is in the bench's
docstring): the devices driving a phase node give 8.0 pA/sqrt(Hz) of noise current at their trip
point (.noise, white at 1 GHz; the first ring's 4.0); with that density injected on each of the
eight nodes (seeded trrandom, held 1 ps) 100 periods at 4.018 GHz gave 95.2 fs rms period jitter and
138.9 fs rms cycle to cycle, against 1.0 fs without the sources (the numerical floor); the first
ring gave 194 fs and 268 fs in the same kind of run. The injected density is the trip point's all
period long, not the running ring's cyclostationary noise, and flicker noise is left out: its order,
not a noise analysis (100 periods: the rms itself is known to some 7 %). Not run at ss or ff, and
not in the sign-off's run.

Every row of the oscillator (`dco_range_high`, `dco_range_low`, `dco_fine_step`,
`dco_fine_overlap`, `dco_spacing`, `dco_duty_low`, `dco_duty_high`, `dco_start`) was met at tt,
ss and ff in those runs. In the lane's energy row (its power run beside the lane): 1.076 mW at tt is 33.6 fJ per lane bit
at 32 Gb/s (the clkbufs are counted apart, as now; the first ring's 0.275 mW was 8.6 fJ).

Not done yet, or open:
- The supply sensitivity, about 0.13 % per mV at tt, is that of an inverter ring straight on
  vdd; the CDR's loop must track supply noise, or the ring needs a regulated supply (not
  designed).
- Mismatch: the ring was not run with `delvtrand`; its spacing error with device mismatch is
  not measured. The fine bank's capacitors (112 aF to 464 aF) carry no mismatch either.
- The route from the oscillator to the eight clkbufs is only `{cwire}` on each phase net (nothing
  is drawn); a longer wire slows the ring (about 5.1 ps of period per fF on every node at tt, from
  the plain-capacitor runs in the file's header; the first ring's 19.6 ps) and the coarse margins
  above are what covers it.
- The MOS capacitors' channel noise and the switches' noise are not in the jitter estimate (only
  the ring and cross-pair devices' .noise at the trip point is injected).
- Power-up, by hand (the bench's deck at the coarse code nearest 4 GHz, fine 128, with no initial
  state and the dco's supply ramped from 0 to vdd in 1 ns, 8 ns, 2026-12-20, schematic): at tt the
  ring ran from 0.79 to 0.95 ns on (each phase's first rise), and after 5 ns at 4.0160 GHz with
  0.026 ps spacing error, as the bench's run from its initial state (4.0158 GHz); at ss (coarse 5)
  from 0.75 to 0.91 ns, 4.0294 GHz (4.0292 GHz); at ff (coarse 41) from 0.79 to 0.94 ns, 4.0199 GHz
  (4.0198 GHz). In a simulation without noise its start rests on the ring's small asymmetries (the
  fine cells on single nodes).

## Clock recovery

The lane's clock is recovered by the logic: `rtl/pilark_cdr.sv`, inside `pilark_logic`, a PAM4
bang-bang phase detector on the symmetric transitions ((3,0), (0,3), (2,1), (1,2): their crossing
lies at the edge sampler's threshold 0 whatever the ISI), a proportional-plus-integral loop onto the
oscillator's fine code with a sigma-delta fraction, and a lock detector; the coarse code is a
register (CDR_CODE). Its ports `dco_coarse_o[5:0]` and `dco_fine_o[7:0]` are the oscillator's
c0..c5 and f0..f7; `cdr_lock_o` and the registers CDR_CTRL, CDR_LOCK, CDR_CODE, CDR_STATUS and
CDR_INTEG are its controls and read-back (docs/logic.md, "Clock recovery (pilark_cdr)"). It runs
from the end of the offset trim (the samplers' inputs are shorted during it: no data).

What is closed where:
- **The logic bench** closes the clock recovery and the adaptation together around the model with
  the sampling phase as a state (`pilark/phase.py`: every sampler decides at the instants the
  oscillator's code gives, the IIR windows move with the receiver's clock, the transmitter's ppm
  offset and sinusoidal jitter, the oscillator's period jitter as a walk of the phase, slips
  counted), the oscillator on a stated table (its tt figures, linear in the period). Cases from
  reset: eight lock cases (start phases 0, 0.25, 0.5, 0.75 UI at +200 and -200 ppm) and four of
  sinusoidal jitter (1, 4, 10, 40 MHz), with rows for the lock time (at most 20 us), the slips in
  the 50 us after lock (0) and the jitter tolerance at 40 MHz (at least 0.15 UIpp, an estimate:
  the loop's error transfer measured in the closed loop, with the model's statistical eye at 1e-6
  at the trained codes; the method is in the bench's docstring).
- **The lane, model and wireload benches** train the logic on the corner's model with the clock
  recovery closed (0 ppm), and the lane runs its transistors at the instant the clock recovery
  locked to there (the pick's instant moved by the lock phase: the circular mean of the phase over
  the training's last 10 us), with the bench's eight phases placed for it (the lane on the
  oscillator itself is later work).
- **The tap rules**: the edge rules (derived again for a clock that this loop positions: the FIR
  vote at the data instant, the IIR's amplitude and time constant on the edge bit against D-3 and
  D-4; docs/logic.md, "Edge rules beside a CDR") are selectable; the data-instant rules stay the
  reset default (below). The model bench trains both rules on both channels with the clock
  recovery closed and prints their eyes side by side (`rules_*`).

Figures of the clean-clone CI run of a96b1f9 (2026-12-20; model and logic unless marked; one run
and one seed each; the data-instant rules, the reset):
- Lock (logic bench, stated model, the oscillator's tt table and 95 fs period jitter): the longest
  lock time from reset over the eight lock cases 1.65 us, 0 slips in the 50 us after lock, no
  PRBS7 error after settling; 18 cases, 0 failed.
- Jitter tolerance at 1e-6 (estimate: the closed loop's error transfer with the model's
  statistical eye, noise 1.7 mV rms, 8 mV offset, 0.5 ps random jitter plus the loop's residual
  phase): 1.54 / 0.418 / 0.150 / 0.101 UIpp at 1 / 4 / 10 / 40 MHz (|1 - H| 0.087 / 0.323 / 0.904 /
  1.328, measured at 0.6 / 0.1 / 0.06 / 0.06 UIpp of sinusoidal jitter: the 1 and 4 MHz figures lie
  past the amplitudes run, linear in |1 - H|, and hold only as far as that does). The 40 MHz row (at
  least 0.15) is missed; the run of 418fd37 gave 0.126 under the edge rules, the first oscillator
  (194 fs) 0.068, the quieter one 0.153 on the first RTL and 0.10 to 0.14 at other gains on the RTL
  as merged (four attempts: docs/attempts/cdr-jtol.md). What is left short is the eye's early side
  at 1e-6 at the loop's lock.
- The transistor lane at the clock recovery's instant (lane bench, schematic): locked at -0.0071 /
  -0.0072 / -0.0016 UI from the pick's instant at tt / ss / ff with 0.013 to 0.014 UI rms of
  residual phase on the model; 0 symbol errors of 130 at every corner; eye 50.4 / 56.3 / 46.7 mV
  and 0.52 / 0.52 / 0.52 UI; model agreement 5.3 / 0.6 / 1.4 %.
- The tap rules side by side (model bench; the eye at 1e-12 with the 8 mV offset, each run at its
  own lock; the table per corner is in docs/datasheet.md, "Tap rules compared"): the edge rules'
  eye less the data-instant rules', nominal channel -2.25 / +5.95 / +6.65 mV at tt / ss / ff; 14 dB
  +7.06 / +2.01 / -5.69 mV: the edge rules gave the larger eye in 4 of 6 cases and the smaller in 2.
  In the run of 418fd37 (the edge rules then the default) it was -2.23 / +6.99 / +4.29 and +19.51 /
  -1.28 / -4.12 mV, the smaller in 3 of 6; with the runs before CI (docs/attempts/edge-rules.md) the
  smaller in 5 of 12. One seed a case: between runs the sign changed in some cases, so the
  comparison does not show the edge rules at least as good in every case. That run's faults check
  also found that under them the planted fault of the IIR load's C DAC (bit 0 switched by bit 1's
  gate) went unnoticed (settle 10.3 / 26.4 / 11.6 us at ff / ss / tt, where the data-instant rules
  read 14.3 / 228.7 / 300 us): their time-constant loop stays at its start. So the data-instant
  rules are the reset default (since f7306d7), and the specification's technique is selectable,
  not the default: a deviation from the specification, stated here, in docs/logic.md, in
  docs/attempts/edge-rules.md and in the datasheet, and a row of `signoff/pending`
  (edge-rules-default, edge-rules-tau). The faults check of the run of a96b1f9, on that default,
  caught the C-DAC fault.
- No frequency acquisition: from CDR_CODE's reset fine code the oscillator runs some 4000 ppm fast
  on the stated table at tt, beyond what the bang-bang loop pulls in at its delay (about 1/(4 D) UI
  a cycle); the benches write the fine code nearest 4 GHz on the table (170) before the loop starts
  (docs/failures.md, open; `signoff/pending`, cdr-freq-acq).
