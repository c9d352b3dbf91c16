# Pilark training and statistical eye

The logic trained on the model, the noise and jitter the model assumes, its eye, the registers.

## Training: the logic on the model

The sign-off's `model` and `lane` benches (one script, `pilark/benches/lane.py`) run the corner's block
benches, build the model of every sampler's decision from them (`pilark/model/decide.py`), pick the CTLE
code with the model (the specification adapts the taps, the thresholds and the offsets, not the
CTLE: the CTLE code is a register, CTLE at 0x03, that the bench writes after reset), and run the
logic (`rtl/`, in Verilator through cocotb) closed around the model from reset for 300 000 words of
1 GHz (300 us): the offset trim with `cal` high, the error sampler's threshold on the outer level
with the top and bottom data thresholds at two thirds of it in volts, and the sign-sign tap loops
(FIR per slice over 256 symbols, IIR amplitude and time constant over 1024). `settle_us` is the
time from reset until every code stays within one LSB of its final value to the end of the run
(`pilark/model/settle.py`); a run whose sequencer ends with calibration not done or its failure flag up
prints the run's length in its place (not settled: a sequencer that gives up holds its codes,
`pilark.benches.lane.settle_figure`). The `lane` bench then runs the transistor lane on the codes the logic
settled to and prints `codes_from_logic = 1` when the logic ended with calibration done, no
failure and every code settled.

The tap loops use the error sampler at the data instant (CTRL.edge_mode = 0, CTRL.two_level = 0,
the reset default). The two-level rules (CTRL.two_level = 1: the votes of the level-3 and the
level-2 decisions summed over a pair of windows, the time constant on D-4) are selectable and not
the default; docs/logic.md, "Rules for the widest eye", has the comparison.
The specification's technique, the edge-based rules (Roshan-Zamir et al., 2019, Section IV-B),
derived again for the clock recovery (the FIR vote at the data instant, the IIR's amplitude and
time constant on the edge bit against D-3 and D-4 on symmetric transitions; docs/logic.md, "Tap
rules"), is selectable (CTRL.edge_mode = 1) and not the default: a deviation from the
specification, with the comparison that decided it in "Clock recovery" below. The edge-based rules first read
from that paper (the FIR on the edge bit against D-1) drove the FIR taps to 0 and the IIR
amplitude to its top at a fixed phase (docs/failures.md, "the edge-based tap loops at a fixed
clock phase") and are no longer in the RTL.

In the clean-clone CI run of d5a1c89 the logic, with its clock recovery closed around the model
from reset (its frequency acquisition and phase lock first, about 14 us) and the data-instant
rules, settled in 23.5 / 23.4 / 23.6 us at tt / ss / ff; in that of a96b1f9, from a written
oscillator code, 11.9 / 11.5 / 10.4 us (the model bench's
`settle`; the lane bench's own training gave the same; 10.6 / 11.2 / 12.4 us under the edge rules in
CI's run of 418fd37, 11.1 / 25.5 / 11.7 us at fixed phase with the data-instant rules in CI's run of
094204f, 7.1 / 8.5 / 7.0 us with the earlier logic in dd843ea), with calibration done, no failure flag and the PRBS7
checker locked; the paper's measured convergence
is within 2 us for the taps and 16 us for the first threshold adaptation (Roshan-Zamir et al.,
2019, Section V). The plot is the model bench's training at tt in the run of d5a1c89: every code against time from reset,
with `settle_us` dashed (`python -m pilark.docs.plot_training training RUN/train_result.npz
docs/training.png`). The FIR taps dither by one code in the background adaptation, inside the one
LSB that `settle_us` allows.

![training](training.png)

The logic's own bench (`logic`, no corner: the model with stated parameters, `pilark/model/stated.py`)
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
  at the CTLE code picked (`pilark/benches/frontend.py`, integrated from 1 MHz to 200 GHz and referred to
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

`pilark/model/stateye.py` (its docstring holds the equations) turns the model's pulse response at the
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
instant (`pilark/benches/margins.py`, `lane_instant`: the main cursor's peak of the pulse response at the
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
  too (Verilator through `pilark.logic.training`, as for the nominal channel), in a process beside the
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

In CI's clean-clone run of d5a1c89 (2026-12-21, the resized clkbufs, the retyped oscillator
tables; model bench, estimates as above) the same rows read, at tt / ss / ff: nominal at 1e-6
15.37 / 22.25 / 8.09 mV (0.23 / 0.26 / 0.18 UI), at 1e-12 3.07 / 9.67 / -4.57 mV; 14 dB at the
trained codes +1.22 / +0.18 / +0.12 mV (0.109 / 0.038 / 0.090 UI), so the stretch rows eye_14db and
eye_14db_width were met at every corner there, by under 1.3 mV; the pick at the lane's instant
7.71 / 11.45 / 4.41 mV.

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

![bathtub](bathtub_tt.png)

The bathtub is the model's estimate at tt (slice a's worst eye against the sampling phase, the
offset at its worst for either side) beside the transistor lane's DFE-conditioned eye opening at
tt, both from CI's clean-clone run of d5a1c89 at the logic's codes and the clock recovery's instant
(142 symbols simulated, 132 of them compared; no device noise: an opening, not a rate).

### The best codes on the model (`best_*`, estimate)

How far the codes the logic trained to are from the best the blocks allow, on the same model and
at the same instant. `pilark/benches/best_codes.py` (its docstring holds the equations and the
search) searches the codes that give the widest worst eye (the worst of three eyes and four
slices, as the figures above take it) at the instant the model bench reads its eyes: for each
CTLE code, that code's lane instant (the main cursor's peak) moved by the clock recovery's lock
phase of the training on that channel (`cdr_phase_ui`; at the trained CTLE code this is the
instant of `eye_1e6_height_mv`). The thresholds are not searched: the height is the statistical
eye's, whose thresholds sit anywhere between the two error-rate crossings. The offsets are taken
two ways: the specification's 8 mV at every comparator (`off8`, the eyes above), and the mismatch
bench's measured residuals (`offm`; pilark.model.stated.RESIDUAL_OFFSETS_MV, from the clean-clone
CI run of 62ad49d, held by a test to the lines that run printed): residual_outer_mv at the bottom
and top data samplers, residual_offset_mv (the trim at code 0) at the middle one.

What the search covers: every FIR tap code (0 to 63, one for all four slices) at every IIR point
of both stages; the CTLE codes whose pulse the bench's front end computed (8 of the 64 on the
nominal channel, the 3 of the 14 dB channel's search; the others are not searched); the IIR codes
(m, r, c) on a coarse grid (r and c 1, 3, 5, 7; m every 8th code and 63) at each of those CTLE
codes, then boxes of every IIR code whose time constant and amplitude lie inside the span of a
seed's and its coarse neighbours', about the coarse local maxima from the best down while one is
within twice the largest rise a box gave over its seed (at least 0.5 mV) of the best found. It
is exhaustive over those points, not over every code: the worst eye is not unimodal on the
coarse grid (the coarse local maxima in the table), since a higher R raises the IIR's amplitude
and its time constant together and the maxima lie along a ridge of about equal first
post-cursor. Along the
tap axis the worst eye had one maximum at every best found. `make best-codes-full` evaluates the
whole grid (every IIR code at every tap and CTLE code) of a model bench's run folder (below).
The printed heights at the best codes are the statistical eye's own (pilark.model.stateye at
pilark.benches.codepick.realise's Picked); the search ranks with its own evaluation of the same
equations, within 0.01 mV of those at every best below. Each channel's search runs in a process of
its own, the two side by side, after the eyes above.

| Estimate (`signoff sim signoff/pilark.toml model` on the working tree of this search, 2026-12-22, tt 21:22 to 21:27, ss 21:27 to 21:32, ff 21:32 to 21:36 UTC, nothing else beside them; every other figure of the bench the same as in CI's clean-clone run of 62ad49d but the 14 dB step's wall and CPU seconds); each cell: trained / best (their ratio) | tt | ss | ff |
|---|---|---|---|
| Nominal, 1e-6, 8 mV | 15.72 / 25.69 mV (0.612) | 15.21 / 24.67 mV (0.617) | 12.79 / 18.80 mV (0.680) |
| Nominal, 1e-6, measured | 10.76 / 17.91 mV (0.601) | -8.13 / -1.05 mV (best closed) | 3.83 / 8.14 mV (0.471) |
| Nominal, 1e-12, 8 mV | 1.18 / 15.66 mV (0.076) | 0.65 / 13.26 mV (0.049) | 1.56 / 9.50 mV (0.165) |
| Nominal, 1e-12, measured | -1.67 / 7.89 mV (-0.211) | -21.24 / -12.46 mV (best closed) | -6.46 / -1.17 mV (best closed) |
| Nominal, best codes at 1e-6 (CTLE; tap; IIR m, r, c) | 7/7; 5; 41, 3, 7 | 7/7; 4; 36, 4, 4 | 7/7; 6; 30, 5, 7 |
| Nominal, best codes at 1e-12 (CTLE; tap; IIR m, r, c) | 7/7; 6; 41, 3, 7 | 7/7; 4; 21, 7, 2 | 7/7; 6; 26, 6, 6 |
| Nominal, the search: IIR points (coarse); coarse local maxima; boxes; best on an inner edge; CPU | 2106 (coarse 1032); 30/31/33; 2/4; 0; 91 s | 2907 (coarse 1032); 34/35/37; 1/4; 0; 123 s | 1797 (coarse 1032); 26/28; 2/3; 0; 83 s |
| 14 dB, 1e-6, 8 mV | -9.23 / 9.13 mV (-1.011) | -1.28 / 11.38 mV (-0.113) | -1.82 / 2.55 mV (-0.713) |
| 14 dB, 1e-6, measured | -13.87 / 1.36 mV (-10.229) | -27.00 / -14.34 mV (best closed) | -11.70 / -8.12 mV (best closed) |
| 14 dB, 1e-12, 8 mV | -25.24 / -0.19 mV (best closed) | -12.39 / 1.61 mV (-7.673) | -12.10 / -6.93 mV (best closed) |
| 14 dB, 1e-12, measured | -28.94 / -7.97 mV (best closed) | -38.03 / -24.10 mV (best closed) | -21.69 / -17.59 mV (best closed) |
| 14 dB, best codes at 1e-6 (CTLE; tap; IIR m, r, c) | 3/7; 4; 37, 4, 7 | 0/7; 2; 11, 7, 6 | 3/7; 5; 22, 7, 5 |
| 14 dB, best codes at 1e-12 (CTLE; tap; IIR m, r, c) | 0/7; 1; 9, 7, 7 | 0/7; 2; 11, 7, 6 | 3/7; 5; 22, 7, 5 |
| 14 dB, the search: IIR points (coarse); coarse local maxima; boxes; best on an inner edge; CPU | 728 (coarse 387); 10; 1; 0; 49 s | 544 (coarse 387); 12/13/14/15; 1; 1; 27 s | 947 (coarse 387); 8/9; 2/3; 0; 69 s |
| Measured offsets (outer / middle sampler) | 11.89 / 2.48 mV | 20.86 / 3.23 mV | 13.33 / 2.15 mV |
| Wall of the step (both channels side by side) | 91 s | 123 s | 83 s |

A ratio is printed (`best_*_ratio`) only where the best eye is open; a negative one is a closed
trained eye against an open best. The trained codes keep 0.61 to 0.68 of the best eye at 1e-6 on
the nominal channel with 8 mV, and 0.05 to 0.17 of it at 1e-12. On the 14 dB channel the best
codes open the eye at 1e-6 at every corner (2.55 to 11.38 mV with 8 mV) where the trained ones do
not; at ss and ff at the CTLE code the bench wrote (the model's pick, 0/7 and 3/7), at tt at 3/7
against the pick's 7/7 (the logic does not adapt the CTLE). With the measured residuals, the
outer samplers' 20.86 mV at ss closes the nominal eye at 1e-6 even at the best codes. The best
lay on a box's inner edge at ss on the 14 dB channel (edge 1 at its four objectives, all at one
code set); the whole grid found none better (below). The step adds 83 to 123 s of
wall to the bench at a corner (the nominal channel's process; its CPU 83 to 123 s, over the
minute a channel it aims at, and the 14 dB channel's 27 to 69 s beside it); the bench ran 246 to
289 s in all in those runs.

The whole grid against the search (`make best-codes-full`, pilark.benches.best_codes_full, on the
tt run folder of the table, 2026-12-22, 21:40 to 22:02 UTC, three processes; the search's own
evaluation of the eye, no simulation): every IIR code (4033 points) at every tap and CTLE code,
573 s of wall for the nominal channel's 8 CTLE codes and 381 s for the 14 dB channel's 3. At all
eight objectives (two channels, two rates, two offset assumptions) its best was the search's code
set: nominal 25.684 / 17.909 mV at 1e-6 and 15.657 / 7.882 mV at 1e-12 (8 mV / measured), 14 dB
9.128 / 1.353 and -0.200 / -7.975 mV. On the ss run folder of the table (22:05 to 22:27 UTC, 513
and 300 s of wall) the same held at all eight: nominal 24.665 / -1.052 and 13.251 / -12.465 mV,
14 dB 11.376 / -14.340 and 1.608 / -24.109 mV, the 14 dB one whose best held its box's inner
edge among them. Not run at ff. A first form of the search (m every
16th code on the coarse grid, boxes of r and c within 1 and m within 15 of a seed) missed the
14 dB channel's best at 1e-12 there by 0.74 mV (-0.94 mV at CTLE 3/7 against the grid's -0.20 mV
at 0/7, 2026-12-22, 20:55 to 21:14 UTC, on an earlier tt folder of the same figures); the boxes in
(tau, A) replaced it.

Rows that would gauge these figures, not added (they come with the rules that are to meet them):
`model.best_nominal_1e12_off8_ratio` and `model.best_nominal_1e6_offm_ratio` at least a goal the
tap rules are designed to, at every corner; `model.best_14db_1e6_off8_trained_mv` at least 0 (the
stretch row eye_14db's figure at the same instant); and `model.best_*_edge` at most 0, which holds
the search's own bracket.

## Register map

One table, `pilark/logic/regmap.py`, from which `rtl/pilark_regmap_pkg.sv` and the table in
`docs/logic.md` are generated (`make regmap`; tests check that the committed files are the
generated ones). 16-bit registers on an 8-bit address: ID 0x00; CTRL 0x01 (restart, clears,
background adaptation, `cal` value, edge_mode); OVR 0x02 (an override bit per code group); CTLE
0x03 (rd, cd); STATUS 0x04 (phase, cal_done, fail, PRBS lock, cal); FAIL 0x05 (saturation of a
trim, THER, tap, IIR amplitude or time constant; closed eye; time-out of each phase); saturation
masks 0x06 to 0x08; PRBS_ERR 0x09; BUBBLES 0x0A; CAL_TIME 0x0B; IIR_M 0x0C; IIR_RC 0x0D (the
time-constant rank); TAP 0x10 + s; THER 0x14 + s; TRIM 0x20 + q; TH 0x40 + q (sampler q = 5 s + w:
bottom, middle, top, error, edge). The clock recovery's: CDR_FREQ 0x0E (the reference's expected
count and window, the acquisition's off bit, the frequency monitor's tolerance), CDR_CTRL 0x18
(enable, phase-detector rule, tracking gains), CDR_LOCK 0x19 (the lock detector's window, fraction
and count), CDR_CODE 0x1A (the forced coarse and fine codes), CDR_STATUS 0x1B, CDR_INTEG 0x1C,
CDR_ACQ 0x1D (the bang-bang loop's gains until its first lock), CDR_FOUND 0x1E (the codes the
acquisition found) and CDR_FERR 0x1F (the last count error); their fields are in docs/logic.md.
Every code reads back the value in effect and can be forced.
