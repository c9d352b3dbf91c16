# Design failures and their fixes

Each entry: what broke, why, and what fixed it. Figures are from ngspice runs of the schematics
named (no layout exists).

## Sampler: a small-swing clock pair over a tail source does not fit in 0.7 V
First cut of `cml_sampler`: tail current source (vbn) under a clock pair driven with 0.35 V to
0.65 V, under the track and latch pairs, under 1.2 kohm loads. In a transient at tt the latched
output fell back to the input's sign within the latch phase: the off clock switch still had
0.31 V of gate-source voltage (its source sat at 40 mV), and the tail had been squeezed into
triode (VDS 56 mV, 100 uA where 300 uA was meant). Cause: three stacked devices and a load do
not fit under 0.7 V with a small-swing clock. Fix: full-swing clocks from `clkbuf` (0 to vdd), so
the clock switch is a triode switch when on and off with its gate at vss; the input pair widened
from 4 to 24 fins so that it carries the tail current at a 0.56 V input common mode. The latch
then regenerated 10 mV to 0.15 V in 25 ps.

## Sampler and latch: kickback from the CML-to-CMOS latch at the slow corner
Sampler plus `cml2cmos` in a transient with a +-10 mV input sequence: at ss a -10 mV input was
decided high when the decision before it was high. The latch's input pair (8 fins) turns on at
the same clock edge as the sampler decides, and its drains, still holding the previous decision,
kicked the sampler's outputs through the gate-drain capacitance. Fix: the latch's input pair
reduced to 4 fins; the same sequence was then decided right at tt, ss and ff.

## CML-to-CMOS latch: low level too close to the inverter's trip point
With 2 kohm loads the latch's low level was 0.32 V at tt, 30 mV from the inverters' trip point:
the output was right at tt but had no margin. Fix: 3 kohm loads (low level 0.23 V at tt).

## ASAP7 PMOS devices must be N elements
A PMOS written `P...` (or `M...` outside the sign-off tool) was read by ngspice as another device
kind and the run stopped with "Unable to find definition of model". With the kit's OSDI
BSIM-CMG model every transistor line starts with N, PMOS included (`NP1 ... pmos_lvt ...`).

## Lane deck: a supply node named like the header's `vdd` parameter
The first lane deck named its supply net `vdd`, as the block benches do. In the two-level
hierarchy (rx_lane, then the leaf blocks) ngspice's expansion wrote the leaf blocks' supply node
as `{vdd}`: the whole lane drew 23 uA (only the bench's reference current) and every block sat at
0 V. `listing e` showed `r.xlane.xbias.rtop {vdd} xlane.vcm`. Fix: the benches name the supply
net `vsup` (pilark/benches/spice.py, `tie`); a one-level bench was never affected.

## Lane deck: the AC coupling charged to the first symbol
The bench transmitter held its first symbol's level before the data started, and the board's AC
coupling capacitors took that level as their DC charge at the operating point. Every later symbol
reached the receiver shifted by one outer level (level 0 read as the middle, level 3 far above the
top threshold), and the decisions were mostly 3s. Fix: the transmitter rests at zero differential
before its first symbol (`write_bench_tx(..., idle_mid=True)`), so the capacitors start at the
data's mean.

## Channel: a whole-line RLGC ladder was too slow for a lane transient
The first SPICE channel was a ladder of 1146 sections of 1.5 ps (27 elements each, per side):
about 118 s per simulated ns for the differential channel, more than all the transistors. Fix: the
delay-extracted form, a 57-section ladder carrying the line's losses and dispersion with the
branches re-fitted to keep its impedance, between two ideal T lines for the rest of the delay
(about 1.75 s per ns); its pulse response is within 0.46 % of the model's at the peak
(tests/test_channel.py).

## Lane bench: the PRBS7 run split into two runs from rest
To save time the lane was tried as two transient runs side by side (symbols 0..81 and 64..141,
each starting from rest, spliced 16 symbols into the second). The second run's summer output
stayed 2 to 7 mV away from the single run's at the same symbols even 80 symbols in: the channel's
skin-effect tail carries the earlier symbols a long way, so a run from rest lacks their sum. The
tt eye fell from 60.7 to 57.0 mV and the model's error rose from 18.0 to 25.6 % (runs of
2026-12-18, schematic). Fix: kept the single run of 142 symbols; it takes about 10 minutes at
tt with one thread, inside CI's time.

## Slow corner: one wrong decision from a slow sampler (mended)
The ss lane (signoff run of 2026-12-18, schematic) made 1 symbol error in 130: symbol 129, level
0, read as level 1 by slice b's bottom data sampler, though its DFE-conditioned input was 28 mV
below the threshold. The same deck rerun with the samplers' outputs saved showed: slice b's
tracked output at its clock edge was only -18 mV; slice a's bottom sampler, latched 62.5 ps
earlier from about -14 mV, reached full swing only about 70 ps after its edge, so slice b's FIR
pair was still switching while b tracked; and the next symbol (level 3) rose by 190 mV in the
40 ps after b's edge while b regenerated from its small start to the wrong side; the likely path
is that rise fed through the 24-fin track pair (the run does not separate it from the others). Cause: too little track gain and slow regeneration of
the first-cut sampler at ss (0.665 V, 85 C). Fix: open; the sampler's tail current, load and pair
sizes are to be reworked at ss (signoff/pending, row prbs).
Outcome (2026-12-19): `cml_sampler` reworked into a continuous summing stage and a
track-and-latch (the three entries below); the ss lane then made 0 symbol errors of 130 (lane
bench at ss, schematic, eye 61.8 mV, 0.567 UI).

## Sampler: the latch decided on another threshold than the DC one (DAC tails switched by the clock)
`sampler_tran` at ss on the first-cut `cml_sampler` (schematic, 2026-12-19, codes tap 10 and
thresholds -27/0/+27, one 10 mV run and one bisection step): an input 10 mV past its DC threshold, after an opposite
full-scale decision, was decided low by the bottom data sampler and -10 mV was decided high by the
middle and top ones. The FIR and threshold pairs summed on the latch's outputs and their tails
were switched off by clkn at the latch edge; the tails and the track pair's source node do not
turn off at the same rate, so at the edge the threshold current went away before (or after) the
input's, by more than 10 mV input-referred at the lane's codes. Fix: a continuous summing stage
(input pair, FIR pairs and threshold pair into R1, nothing clocked) ahead of the track-and-latch;
the same tests then passed at 10 mV at ss, tt and ff (`sampler_tran` on that cut, 2026-12-19).

## Sampler: three FIR pairs on one tail wait for the previous decision's full swing
Same run: the next slice's FIR pair reached 90 % of its step only at 300 mV of differential
input (the reference copy in `sampler_tran`), and the FIR loop margin at ss was -7.5 ps. Three
pairs on one tail form a maximum circuit: a pair takes its share only when its high gate is
within a few mV of the others' high gates, which sit at vdd, so the step waits until the
previous sampler has fully regenerated. Fix: one tail per FIR pair (three copies of the tap DAC
sharing the bit switches); with 4-fin pairs 90 % of the step is reached at 180 mV at ss, and the
loop margin at ss was 33.6 ps (`sampler_tran` at ss, lane codes, one 10 mV run, 2026-12-19).

## Sampler: DAC ranges that the lane's DC measurement cannot measure
The lane bench measures every sampler's threshold and tap weight by DC sweeps of +-0.2 V at codes
up to 63 (`pilark/benches/blocks.py`, sampler_dc), and every sweep must cross zero. First two-stage cuts
(DC replica of that measurement, schematic, 2026-12-19): single-fin threshold sources gave
4.3 mV per code and no crossing at code 63 at tt; the FIR with single-fin (then stacked) sources
and half of each pair's current sent to vdd had no crossing at tap 48 and 63 (then 63) at ff,
because the three pairs' current exceeded what the stage-1 input pair can balance; and with a
24-fin stage-1 tail the threshold at code 63 sat at 196 mV at ff (input common mode 0.54 V),
4 mV from no crossing. A limiter in the threshold tail (20 or 48 fins) compressed the threshold
range to 74 or 111 mV at tt. Fix: stacked DAC sources (two devices at vbn in series, about
0.6 times the current per code), a 6-fin limiter at vbn in each FIR tail, and a 28-fin stage-1
tail: every code crosses at tt, ss and ff (threshold at code 63: 139 mV at tt, 146 mV at ff),
and the lane's own measurement passed at ss, tt and ff (lane runs of 2026-12-19).

## Sampler: the bottom data sampler's latch-edge threshold moves at a large threshold code (open)
`sampler_tran` at ss on the reworked `cml_sampler` (schematic, 2026-12-19; tap 6, thresholds
-33/0/+33, DC thresholds -117.5/-13.8/+76.0 mV): the bottom sampler needed 10.9 mV past its
threshold to decide high after a low decision and 0.3 mV to decide low after a high one (tt:
3.75 and 0.31 mV); the top sampler 2.8 / 0.3 mV, the middle one 1.6 mV at most. Likely cause, not
shown: at -117 mV the stage-1 input pair is nearly fully switched (its tail is 248 uA at ss), so
stage 1's gain at the threshold is small and the disturbances at the latch edge (the cml2cmos
kickback, which depends on the previous decision) weigh more. Tried: 4-fin sign-bit inverters, one
for each side of the threshold pair: the bottom sampler still decided +10 mV low (same bench at
ss). A 16-fin input pair (same tail) at the same codes moved the thresholds out to -173/+101 mV
and the bottom sampler then needed 32.5 mV (same bench at ss, two bisection steps): the codes
would have to be scaled to compare. The ss lane picked -27 (-78 mV) and made no error. Fix: open;
next to try more stage-1 tail current, with the codes scaled to the same thresholds.
Tried (2026-12-22, docs/attempts/sampler-linearity.md): a candidate with twice the stage-1 tail, a
steered threshold DAC of constant total current and stage 2's tail current within 5 % at every
code (E8) still needed 12.8 mV past its DC threshold at the bottom sampler at ss (sampler_tran,
same codes, its DC thresholds -139/-14/+96 mV), so the stage-2 current the review pointed at is not
the cause; the stage-1 gain at the threshold (compressed there in both cells) is left. A first
stage balanced at its threshold (the tail-imbalance candidates of that record) has its code-0 gain
there, but those were not run through sampler_tran. (`signoff/pending`: sampler-bottom-shift)

## Lane: the model's eye further from the transistors' after the sampler rework (mended)
Lane bench, schematic, 2026-12-19, with the reworked `cml_sampler`: 0 symbol errors of 130 at tt,
ss and ff, but the model's smallest eye read 30.99 % above the lane's at tt (74.0 against
56.5 mV) and 30.76 % at ff (59.4 against 45.4 mV), against 18.0 % and 18.9 % before; 16.7 % at
ss. The codes the model picked moved too (tt: CTLE rd 7 cd 6, IIR m 62 of 63, tap 7; before rd 7
cd 4, m 53). Cause not found yet; the model is linear from the front end's .ac, and the new
sampler's first stage is never switched off, so its input pairs load the summer output the same
way in both clock phases and stage 1 couples the latch and FIR edges back through its gate-drain
capacitance.
Outcome: with the large-signal term fitted with the samplers clocked (the next entry) the
model's error in CI's sign-off run of commit 99ec110 (2026-12-19, schematic) was 4.6 / 3.5 /
1.4 % at tt / ss / ff (row model_agreement, at most 20 %). Which of the later changes removed the
31 % step was not isolated.

## Model: the linear front end read 18 to 19 % above the lane
The model's eye was the linearised `.ac` response of the front end, and the front end compresses
10 to 11 % at CTLE rd = 7 at full swing (the lane bench's large-signal fit at tt, 2026-12-19,
schematic). Fix: a memoryless tanh term at the summer output (`pilark.benches.frontend`), fitted per CTLE
code from a PRBS7 transient of the front end through pads and channel against the same deck's own
`.ac`. With slice a's samplers only tracking in that transient the fit gave a gain of 1.006; with
them clocked as in the lane it gave 1.064, which the lane's own waveform needs: the clocked
samplers lift the summer output at the sampling instants. On saved lane runs of the first-cut
sampler (2026-12-19) the model's error then fell to +1.5 / -1.7 / +4.7 % at tt / ss / ff.

## ngspice: a vector named `gt`
A `.control` vector named `gt` in the large-signal bench was read as the comparison operator and
the run stopped with a parse error (PPerror). Fix: renamed the vector.

## Logic: the edge-based tap loops at a fixed clock phase
The first sequencer adapted the FIR tap, the IIR amplitude and its time constant by the edge-based
sign-sign rules of Roshan-Zamir et al., 2019, Section IV-B (the edge sample on symmetric
transitions correlated with the polarity of D-1, D-2, D-3). Closed around the model (stated
parameters, nominal 10.2 dB channel, RTL and model of 2026-12-19) it ended with the FIR taps at 0,
the IIR amplitude at 63 and the threshold loop saturated. Cause: the paper's loop works together
with a CDR that moves the clock, and this design's clocks are fixed by the bench (the CDR is later
work). At the main cursor's peak p(t_s + UI/2) - p(t_s - UI/2) = -0.4 mV (69.1 against 69.5 mV)
against a first post-cursor of 34.4 mV, so the FIR rule settles near 0; the two agree (43 against
42 mV) only about 10 ps before the peak, where a CDR would put the phase. The IIR mux passes D-2
during the UI before D0's sampling instant, so at D0's edge instant the RC load has risen for half
a UI only: 8.3 mV at full amplitude against a 20.1 mV second post-cursor there, and the amplitude
vote stayed positive (+0.07) at code 63. Fix: data-instant sign-sign rules as the reset default
(the error sampler on symbols decided as level 3, correlated with D-1, D-2 and D-3); the edge-based
rules stay selectable (CTRL.edge_mode) for a clock that a CDR positions (docs/logic.md, Tap rules).

## Logic: two thirds of the threshold code of a compressive DAC
The first sequencer set the top and bottom data thresholds at two thirds of the error sampler's
code. The threshold DAC compresses, so THER at code 60 (106.7 mV on the stated curve then) gave
95.8 mV where 71.0 mV was right: 32 symbol errors in 4736 on the nominal model. Fix: two thirds in
volts, through a table of the DAC's curve (0 errors on the same case).

## Logic: the threshold loop run alone with the taps at 0
Tracking THER with the taps still at 0 ran it to code 63 within 6 us (the outer level with
uncancelled ISI is above the DAC's range) and set its saturation cause. Fix: the tap loops start
right after THER's coarse phase.

## Logic: the IIR amplitude and time-constant loops chasing each other
Stepping both IIR loops together drove the time-constant index to its limit; in the background,
without dead bands, the index swung 35 to 36 and dragged the amplitude between 19 and 25, so the
codes never settled. Fix: the time constant steps only after the amplitude loop has reversed
twice, and the background loops take longer windows with a dead band (docs/logic.md).

## Icarus: a package enum constant in a port connection
Icarus 13 turned a package enum constant used in a port connection (`SeqTrim`) into an implicit
one-bit net, and the sequencer's state went to Z in the reset bench's smoke run. Fix: no package
constants in port connections, and every Icarus compile runs with `-Wimplicit` and fails on it.
Icarus also rejected a bit select after a variable index into a packed two-dimensional array:
small functions now take whole elements.

## Logic: the IIR time-constant index not monotonic in tau
The sequencer first stepped the 6-bit index {r, c} (R coarse, C fine), but tau is not monotonic in
it (on the stated table index 15 is 124 ps and index 16 is 31 ps), so a sign-sign step could jump
the wrong way. Fix: the loop steps a rank sorted by the stated tau table, through a generated ROM
(rtl/pilark_tables_pkg.sv from pilark/logic/regmap.py); R and C scale together over corners, so the
order holds.

## Logic: a closed eye on a 24 dB channel was not flagged
On a 24 dB channel (stated model, 2026-12-19) every loop ended inside its range, the logic raised
cal_done and PRBS7 never locked. Thermometer bubbles do not show it (6803 against 6666 on the
nominal channel, nearly all from the trim phase): the three data samplers see the same input.
Fix: an eye check after the first pass (FAIL.eye_closed): each error sampler at 3/4 of THER in
volts over 1024 symbols of its slice; 5/6 of THER flagged a trained eye of the RTL's own integer
lane (tb_seq), so 3/4 was taken.

## Logic: trims added as codes on a compressive DAC
The threshold word was first the adapted code plus the trim code; where the DAC compresses one
code is worth much less than near zero (0.45 mV near code 58 against 3.4 mV near 0 on the stated
curve of the first-cut sampler), so a trim did not cancel the same offset there. Fix: the sum is
taken in volts and the nearest code is searched for (one code a cycle).

## Logic: a register write right after reset was lost
With the reset synchronisers, a write on the first clk_i edge after rst_ni's release is lost.
Fix: the benches wait four clk_i edges before their first write.

## Benches: the lane's transient held near 0.5 ps a step by the sources' breakpoints
The lane run took 1307 to 1355 s a corner for 10.83 ns of transient: 22597 time points, about
0.48 ps each, with no rejected step, and 83 % of the time in the device loads (ngspice `rusage`
on the lane deck at tt over its first 3 ns: 6234 points, 17200 iterations, 253 of 305 s loading
the matrix). A channel replaced by 50 ohm saved only 9 % of it, and a 2 ps largest step only
about 9 %. The step was held small by breakpoints: the eight PULSE clock phases and the
transmitter's PWL set a breakpoint every few ps, and ngspice cuts its step at each one. Fix: the
bench's clock phases are behavioural sources, vdd/2 (1 + tanh(K sin)) with the 10-90 % edge of a
15 ps trapezoid, and the transmitter's waveform is the same PWL corners in a B source's `pwl()`,
which sets no breakpoint (a corner 1 us after the last holds the last value: `pwl()` goes on along
its last segment); the largest step is 2 ps. Measured on the first 1.5 ns at tt: 152.8 s with
PULSE/PWL and a 1 ps step, 109.6 s with the clocks alone as B sources, 100.0 s with the
transmitter too, 73.1 s with a 2 ps step as well (Gear integration instead: 118.1 s). The whole
lane transient at tt then took 387 s and the lane bench 740 s (12.3 min, was 35 min); the
front end's three full-swing transients 70 to 80 s each (were about 400 s).
The 2 ps step against 1 ps, both with the behavioural sources, on the same lane deck at tt (codes
of that run, 2026-12-19): 5421 against 10834 time points, 387 s against 719 s; the four slices'
DFE-conditioned eye heights 51.92 / 55.85 / 57.90 / 60.24 mV against 52.17 / 55.97 / 57.97 /
60.14 mV, and the summer outputs at the 128 decision instants at most 0.36 mV apart.

## deser4: sampled on its latch's clkn edge
cml2cmos's output rises about 25 ps after its sampler's clkp edge but falls only when the latch
regenerates, 8 ps (tt) to 20 ps (ss) after its clkn edge, so a deser4 clocked on that clkn edge
(plus about 20 ps of local clock delay) sampled on the falling transitions: 34 bit errors of 136
at tt in the deser bench's first run. Fix: deser4 takes the outn of the clkbuf seven phases after
its latch's clkp (a latch on clkbuf k, clkbuf k+3's outn); phase 6 left 37 ps of setup and 109 ps
of hold at ss, phase 7 gives 66 / 80 ps.

## deser4: a 1 + 1-fin input stage too slow at ss
With 1 + 1 fins in F0's input stage, x1 reached only 0.35 V in 34 ps after d fell and the keeper
pulled it back (clock 31 ps early at ss: 26 errors of 48 bits). Fix: a 2 + 2-fin pull-up; the load
on d is 3 fins.

## Lane: deser4's input stage alone left a floating node
The first cut of the lane's latch loads was deser4_in alone; its output x1 floats while its
clocked inverter is off, and the mismatch bench's lane deck failed its operating point (gmin and
source stepping, then "timestep too small" at iref; seed 1, tt). Fix: the load carries F0's master
keeper on x1 as well (pilark.benches.fixtures.deser_loads); the lane's operating point then converged.

## Side-sampler bench: a clean source compared only zeros of the error sampler
With no intersymbol interference every top symbol sits on the tracked outer level, inside the
guard band, so only the lower levels (all truth 0) were compared and a stuck-at-0 sampler would
have passed (60-symbol tt development run). Fix: the source's -0.2 pre-cursor tap spreads each
level to four values; the outer two of the top level are compared (4 ones a corner).

## ngspice: a vector named `ge`
`let ge = ...` stopped the side bench's DC deck with "PPerror: syntax error". The comparison
operators (ge, gt, le, lt, ne, eq, and, or, not) cannot be vector names. Fix: renamed.

## Mismatch bench: the AC-coupled rest and the first clock edges
With the board's 100 nF coupling and a 0 V source the transient stopped at 92 fs with "Timestep
too small" on the source's branch (seed 1, tt). Fix: the pads are held at their rest voltage,
from an .op of the lane without draws, through 50 ohm. Every phase starts low, so slice b's
samplers decided high on their first edge and low after it, and one sampler near its flip did the
same on its first valid edge (seed 1, window 5, tt). Fix: only edges after a whole track phase are
read, and one more is skipped.

## (open) cml2cmos under mismatch: a level near the trip point in the transparent half
With seed 1's draws at tt, slice a's bottom latch had node lp at 0.336 V in its transparent half,
near the output inverters' 0.35 V trip point: its output read high while the decision was low, and
right (lp 0.22 V) in the hold half. The lane and the mismatch bench read latches in the hold half
and deser4 samples there (its valid window, circuits/deser4.sp); cml2cmos's header claim "held for
a whole period" does not hold under mismatch. Open: not re-sized. (`signoff/pending`: cml2cmos-mismatch)

## Lane bench: the latches read on their falling transitions with doubled wire loads
The lane bench read each data latch 2.5 UI after its decision ("half-way through its hold"). The
latch output falls only when the latch regenerates, 8 to 20 ps after its clkn edge (2 UI after the
decision), so 2.5 UI sat 11 to 23 ps after the falling transitions. With every wire load doubled
(wireload bench at ss, 2026-12-19) the latch waveforms moved 6 to 8 ps later and were otherwise
the same (largest mismatch of the decisions against the nominal run 2.6 % of the time, after the
shift), yet 98 of 130 symbols read as thermometer bubbles, though the eye height moved by 0.2 %.
Fix: the lane reads the decisions where deser4 captures them: the master node x1 of each deser4
first stage, one UI into its hold, 4.5 UI after the decision (the deser4 clock's edge is 3.5 UI
after it); the side-sampler bench reads its latches at the deser4 clock's edge (3.5 UI).

## Flow: the logic's first floorplan too dense to route in the bench's time
The logic (30,568 cells after synthesis) through the stock asap7 flow at 40 % utilisation and a
placement density of 0.60 (`flow/config.mk`, 2026-12-19): the detailed router's first pass took
29 minutes on two threads and left 9,880 violations; the second pass was still running when the
bench's one-hour limit stopped it, so the bench printed no figure. Before that, with the input
budgets counted from the clock at the port, the hold repair put about 2,380 buffers on input paths,
some on the register read path (reg_addr_i to reg_rdata_o), which then had 1.6 ps of setup slack
after the clock tree. Fix: the port budgets count from a register's clock pin (-reference_pin);
25 % utilisation and a density of 0.45; repair margins of 80 ps for setup and 30 ps for hold. The
flow on its own at 25 % and 0.45 (still with 20 ps margins) left 8,636 violations after the first
pass (6.5 minutes on seven threads) and 0 after four more, with slow setup +0.107 ns and fast hold
+0.017 ns; in CI's run of dd843ea it routed with 0 violations, slow setup +0.119 ns
and fast hold +0.028 ns (flow bench).

## deser4: twenty word dividers, each from its own power-up state
Each deser4 divided by four with a two-flop Johnson counter of its own and no reset, and the cell's
header said that the logic aligns words itself; it does not: pilark_logic takes all twenty words
on one clk_1g_i with the fixed layout of the logic's "Input words" (symbol i of a word is slice
i mod 4's decision i div 4), and its 1:2 deserialiser aligns no input. Two deser4 whose counters
powered up in different states formed their words from groups of four decisions up to three apart.
No bench showed it: the deser bench had one deser4 and read it on its own clkout. Fix: one
word-clock divider shared by the twenty (circuits/wordclk.sp): its Johnson counter, on clkbuf 0's
outn (phase 4), makes the 1 GHz frame in two copies half a 4 GHz period apart (fra, and frb on the
clock's falling edge); each deser4 retimes its frame on the falling edge of its own clock (slices
a and b on fra, c and d on frb, each 6 to 9 phases after its frame's clock edge) and forms its
word when the retimed frame falls; the logic's clk_1g_i is the divider's clk1g, rising where the
twenty words are settled. A first cut on clkbuf 2's outn (4 to 7 phases) left 18 ps of frame
setup at ss against 155 ps of hold (the frame's clock-to-q, about 3 phases at ss, was estimated at
1.5): moved two phases earlier. The deser bench now runs slice b's data latch (on fra) and slice c's edge latch
(on frb) into their deser4 with one symbol stream, from each of the divider's four start states
(.ic), and counts the words that do not hold the layout (words_misaligned, rows
deser_words_aligned and deser_words_count of signoff/pilark.toml): 0 of 36 at tt, ss and ff, 0 bit
errors of 288 (`signoff sim signoff/pilark.toml deser`, working tree, 2026-12-20, 00:32 to 00:50
UTC). Under the planted fault (a shift-register flop's clock pins swapped, on a patched copy) the
same bench at tt counted 39 bit errors of 288 and 27 misaligned words of 36.
The bench's deck itself: the transient stopped with "time step too small" at a bench clock
phase's node at ff (start states 10 and 11), with the trapezoidal rule and with Gear, at 5 ps;
Gear with a 4 ps largest step and a {cwire} on each phase node ran every start state at every
corner.

## Block benches: the front end's .ac solved the whole lane's operating point twice a code
CI took 80.6 minutes and about 650 CPU-minutes (commit dd843ea), and the lane, model and wireload
benches each spent about 19 CPU-minutes on their block benches at a corner (1155 CPU seconds of
the lane bench's 2276 at tt, `signoff sim signoff/pilark.toml lane --corner tt` on a copy of
ac33b59, 2026-12-19 22:38 to 23:04 UTC, beside other work). Half of it was the front end's pulse
response: fifteen decks of the whole transistor lane, each with an `op` and then an `.ac` that
solves its own operating point again, both from scratch: the whole lane converges only by
ngspice's gmin stepping, about 12 s each of a 37 s run at tt on an idle core, 1280 points to
64 GHz the rest. A large-signal transient at 4 ps largest step (to halve its cost) stopped with
"Timestep too small" at 137 ps (ff, rd = 7, cd = 4). Fix (pilark/benches/blocks.py, pilark/benches/frontend.py,
pilark/benches/codepick.py): the .ac deck is rx_lane less its twenty cml2cmos latches (the same summer
output to 6e-6 of its peak at tt); one operating point from scratch, each code's deck started from
its node voltages (.nodeset); 800 points to 40 GHz; a coarse search of 5 codes, then the best rd's
row (8 of 15 codes); the large-signal transients at two codes, ending 0.1 ns after their last
fitted instant, still at 2 ps; KLU on the decks where it was compared with the default solver
(pilark/benches/spice.py, KLU). At tt the model's eye at every one of the 15 codes moved by at most
0.04 mV against the whole lane's .ac and the pick stayed (docs/attempts/ci-time.md, attempt 4).

## The shared threshold-word engine: an error word two codes apart on a tie (logic, model)
The first shared engine (`pilark_thword`) sent the code nearest the target in volts with a tie to
the smaller magnitude. In the logic bench's offsets case (`python -m pilark.benches.logic`, working
tree, 2026-12-19 22:58 UTC) THER of slice c dithered between 46 and 47 in the background
adaptation, and sampler 13's error word with it between 42 and 44: at THER 46 and a trim of -3
the target, 1100 - 74 = 1026 (0.1 mV), lies exactly on the midpoint between codes 42 and 43
(1015 + 1037 = 2 x 1026), and THER 47 adds 22 units, more than the code spacing there (21), so
the word jumped two codes on every THER step and the case failed its settling (th13 still moving
at 299.8 us). The earlier one-code-a-cycle search stopped on a tie from either side (43 from
above), so the same codes had settled (8.5 us on that case with the earlier RTL). Fix
(`rtl/pilark_thword.sv`, `rtl/pilark_codes.sv`): the engine flags an exact tie and the code
register keeps the upper code when it is the one in effect, the earlier rule
(`tests/test_rtl_codes.py::test_a_tie_keeps_the_word_in_effect`).

## Front end's .ac deck: more than one operating point, and KLU found another (open)
The front end's static .ac deck (the lane's blocks on static clock phases) has more than one
operating point: the samplers that hold decide on their static inputs, and their decisions set
the IIR mux's output, which the summers' IIR pairs see. Solved from scratch, the default solver
put the mux output at 0.700 / 0.664 V (p / n) at tt, as the whole lane's deck always had; KLU
(`signoff sim signoff/pilark.toml model --corner tt` of the working tree, 2026-12-19 23:35 UTC)
put it at 0.664 / 0.700 V, with one of slice d's samplers balanced at 0.525 V on both outputs.
The large-signal fit, which takes its IIR level from that operating point, gave V 0.244 V
against 0.241 V, and the model picked rd 7, cd 7 in place of rd 7, cd 6. Fix: the operating
point from scratch (pilark.benches.blocks.frontend_nodeset) stays on the default solver; the codes'
decks start from its node voltages and keep that state on either solver (compared at tt, ss and
ff). Open: which static state the deck takes is the solver's choice, not the design's; the deck
does not set it. (`signoff/pending`: frontend-op)

## The shared-engine logic on the tt model: a background step of the IIR index at 235.7 us (logic, model)
On the model bench's tt model (`signoff sim signoff/pilark.toml model --corner tt`, working tree,
2026-12-19 23:58 UTC) the logic with the shared threshold-word engine finished its first pass
and then, in the background adaptation, stepped the IIR time-constant index once at 235.7 us
(C code 1 to 2) and back at 261.8 us; the IIR amplitude followed (13 to 18 and back), so every
code settled only at 262.8 us (the specification: 250 us). The earlier RTL, replayed on the same
model parameters (`pilark.logic.training.train`, seed 1, 300 000 words), settled at 7.3 us with the
same final codes and no such step: at that index the window sum of the index's votes lies near
its dead band (256), and one excursion past it in about 900 background windows is the noise's
draw. Fix (`rtl/pilark_ss_loop.sv` Persist, set for the IIR index in `rtl/pilark_seq.sv`): in the
background the index steps only after two consecutive paced windows beyond the band in the same
direction; replayed on the same parameters the logic then settled at 11.9 us (cal_done, no
failure).

## Lane at ff: KLU stopped the transient at 121 ps with the divider's clock pair on clkbuf 0
In the clean-clone run of `.ci/run` on commit f9f7aa9 (2026-12-20, 01:27 UTC on) the lane bench
at ff failed: ngspice stopped the lane's transient at 121 ps, "timestep too small", trouble with
node ph6 (a bench phase), after gmin stepping with singular-matrix warnings. That commit had put
the lane's transient on KLU (compared with the default solver at tt and ss only) and added the
shared word-clock divider's local clock pair (wordclk_ckinv IC1 and IC2) on clkbuf 0's outn. The
same deck run by hand (ngspice of the failed run's deck and includes): KLU with the pair
stopped at 121 ps; KLU without it passed 0.4 ns but stopped at 622 ps in the whole run; the
default solver with the pair ran to the end of the run, 10.92 ns, in 826 s (its decisions were not
compared by hand: the lane bench does that). So KLU, compared with the default solver at tt and ss
only, does not hold this deck at ff. Fix: the lane's transient keeps the default solver
(pilark/benches/lanerun.py; pilark/benches/spice.py's note), and the divider's clock load stays in the lane deck. The tt and ss lanes of that run (KLU, with the
pair) made 0 errors of 130.

## Model bench: its time-out at nice 10 beside the rest of CI
In the same run the model bench (now with the 14 dB training beside the nominal one) ran at
nice 10 beside the lane, wireload, mismatch and side-sampler benches and the flow (load near 20
on 8 cores): after 40 minutes, its time-out, it had used about 750 CPU seconds (its whole run is
about 740 at tt when it has its share), and the sign-off voided settle at all three corners.
Fix: the model bench runs at the others' priority (nice 5) with a time-out of 90 minutes
(signoff/pilark.toml); the lane and wireload benches, whose transient is back on the default
solver, get 70 minutes.
Run after the fix: `signoff sim signoff/pilark.toml lane --corner ff` of commit d230e9f (2026-12-20,
02:48 to 03:07 UTC, 1110 s wall, 1407 CPU seconds): 0 symbol errors of 130, eye 44.6 mV /
0.51 UI, model agreement 4.4 %, every lane row met at ff.

## DCO: the slowest code ran 3.94 GHz at ff with the first coarse bank (schematic)
In the design sweeps of the oscillator (scratch decks of the ring with the eight clkbufs and
their lane load, 2026-12-20, ngspice, schematic) the first coarse bank (bit i adding
0.163 fF x 2^i to every node, sized at tt from the ring's 1/f line with an assumed ss/ff spread
of 0.78/1.19) reached only 3.94 GHz at ff with every code bit set: the specification's margin
for the oscillator asks 3.8 GHz or lower. The corner spread at the slowest code was wider than at
no bank (ff/tt 1.40, the bank's capacitors scaling with cscale and the devices stronger). Fix:
every coarse capacitor 1.23 times larger; the same run then gave 3.49 GHz at ff and, at the
fastest code, 4.97 GHz at ss.

## DCO: the frequency drifted 0.5 to 1 % over 15 periods from the operating point's state
With every bank cell's floating node (a capacitor to a switch that its code bit leaves off)
started where the operating point put it (at vss), the period at the fastest code drifted by
0.5 % at ss and 1 % at tt over the first 15 periods (scratch decks, 2026-12-20): those nodes
charge until the switch conducts for a moment below vss each period, a settling too slow for a
counted window of 6 periods after 4. Fix (pilark/benches/dco.py, initial_state): each off cell's
node starts at its capacitive share of its ring node's initial level; the period then moved
2 ppm a period over a 10 ns run, and the bench prints the largest drift of its windows
(drift_ppm: 5.5, 9.4 and 13.1 ppm at tt, ss and ff in the bench's runs of 2026-12-20).

## DCO: the ring stayed latched in its common-mode state with cross pairs of half its inverters
Started from the state in which every inverter of the loop has settled and each phase equals
its complement (ph0, ph2, ph4, ph6 high), the ring with 4/2-fin cross pairs (half the 8/6 ring
inverters) did not oscillate at all in a 6 ns run at tt, coarse 24, fine 128 (even phases at
0.619 V, odd at 0.113 V; scratch deck, 2026-12-20); started from a running state it ran at
3.98 GHz. An even ring of inverters holds that static state unless its cross pairs overcome it.
Fix: cross pairs 6/3 (circuits/dco.sp; 8/4 also started, at 10 % lower frequency): from that
state the ring ran in its eight-phase mode from the first period; the dco bench now starts the
ring there at every corner and prints start_common_ok (row dco_start).

## Logic: the flow could not read its constraints after the cal code's register was renamed
Holding the code outputs of `pilark_codes` as their complements (the kit's reset flop has only
an inverted output) renamed the flop of `cal_o` as well: the flow's synthesis gave its count, but
reading flow/pilark_logic.sdc after it stopped with STA-0130 (the SDC takes the flop
`u_codes.cal_o$_DFF_PN1_` as the reference pin of every port budget on `clk_i`; flow synthesis
on a copy of the RTL, 2026-12-20 04:48 UTC). Fix: `cal_o` stays a plain register with its reset
to 1 (rtl/pilark_codes.sv); the other code registers hold the complements. In the same round,
dropping the trim unit's asynchronous reset would have left the trims unknown in the mismatch
bench, which instantiates `pilark_trim` alone and never pulses `clear_i`: the trims keep their
asynchronous reset (held as their complements instead).

## CDR: the lock detector dropped lock while the loop was locked
The first lock detector of `rtl/pilark_cdr.sv` counted a window as quiet when the phase
detector's summed votes stayed within a quarter of the window, and cleared its count on any loud
window: in the loop check of the module (the RTL in Icarus closed around an ideal phase
integrator with a 6-cycle delay, +200 ppm, the ff fine step of 60.3 ppm, rtl/tb/tb_cdr.sv,
2026-12-20) it dropped lock once after it had locked, on one loud window of the loop's own limit
cycle. Fix: a window is quiet within half of it, and a score rises by 1 a quiet window and falls
by 4 a loud one, lock set at `lock_n` and cleared at 0 (tests/test_rtl_cdr.py: one loud window
ridden out, a biased stream never locks).

## CDR: the loop's longest path was 91 gates
Synthesised alone (Yosys, generic two-input gates after `abc -g`, 2026-12-20), the first
`pilark_cdr` had a 91-gate path from the vote through the integral, the proportional step and the
sigma-delta residue into the fine code, against 39 for `pilark_logic`'s longest. Fix: the
proportional step is added to the integral before the vote's own step, and the phase detector's
count is an adder tree: 51 gates (not yet timed by the flow, as the module is not in it).

## A clock recovery on the edge samplers would lock early: they carried the FIR tap
Found by analysis, not in a bench: every sampler of a slice, the edge sampler included, subtracts
the first tap's w1 (2 L[n-1] - 3) (circuits/rx_slice.sp, pilark/model/decide.py). On a symmetric
transition D-1 = -D0, so at the edge instant the FIR adds 3 w1 a0 to the transition's own term,
and a bang-bang phase detector on those transitions nulls g_e [p(t + UI/2) - p(t - UI/2)] = 3 w1
instead of the crossing of the pulse's halves: with the FIR at the codes that cancel the first
post-cursor the lock moves about 0.14 UI early of the main cursor's peak on the nominal channel
and 0.20 UI on 14 dB (`python -m pilark.logic.edgerules`, model with the stated parameters, open loop,
2026-12-20). At that phase the model's eye at 1e-6 is 5.4 to 9.5 mV against 21.3 mV at the peak.
The choices were an edge sampler without the FIR or a phase correction in the clock recovery's
loop. A bang-bang loop has no phase offset to set short of biasing its votes, which would move
with the channel and the codes, while the FIR at the edge instant serves no rule once the FIR vote
is taken at the data instant (below).

Fix: the edge sampler's tap code is tied to 0 in circuits/rx_slice.sp (its FIR pairs carry no
current; their gates still load the previous slice's decisions as the other samplers' do), and
pilark.model.decide's edge decision has no FIR term. In the open-loop model the lock then stays within
0.006 UI of the main cursor's peak at 10.2 dB (`python -m pilark.logic.edgerules`, the variant without
the FIR on the edge samplers, stated parameters, 2026-12-20). The closed loop of the logic's clock
recovery around the model is where the lock point is measured (docs/logic.md, "Clock recovery").


## (open) Clock recovery: the jitter tolerance at 40 MHz under 0.15 UIpp (model, estimate)
The logic bench's `jtol_40mhz` (the clock recovery closed around the model, 60,000 words,
2026-12-20) estimated 0.0675 UIpp against the 0.15 asked. Cause: the oscillator's stated period
jitter (194 fs rms) walks the phase 0.0088 UI rms every 2 ns cycle; the bang-bang loop keeps up
with it at kp 5 but its limit cycle, with a loop delay of about 6 cycles, leaves 0.026 UI rms of
phase wander, and at 40 MHz the loop does not track (|1 - H| 1.18). Without the oscillator's
jitter the estimate was 0.13 UIpp (kp 5) and 0.21 (kp 2). Attempts in docs/attempts/cdr-jtol.md:
the loop's delay cut by a cycle, the oscillator scaled for half its jitter (95 fs) and the gain
tuned again on it gave 0.10 to 0.15 UIpp, 0.126 at the reset's kp 5 on the merged RTL; the eye's
early side at 1e-6 at the loop's lock is what is left short. Since then, on the regulated ring's
tables at tt, ss and ff with the clock bench's period jitter (162 / 205 / 162 fs), from reset and
with the decisions a word late (the cdr bench's search and `make jtol`, 2026-12-21, model): 0.0951
/ 0.0517 / 0.1052 UIpp; a fifth attempt (the proportional gain and the vote's majority written per
corner) reached 0.0701 at ss at best. Open. (`signoff/pending`: pilark:spec:cdr_jtol_40mhz)

## Clock recovery at its first reset gain (kp 2) lost the lock under the oscillator's jitter
On the logic bench's `lock_p200_50` (model, 2026-12-20) the loop locked, lost the lock at about
25 us, and the integral then ran from fine code 149 to 172 with 1663 slips by 80 us; cdr_lock_o
read 1 while it slipped fast. Cause: the oscillator's walk (0.0088 UI rms a cycle) is eleven times
kp 2's proportional step (0.00078 UI a cycle); why a slipping loop pulled the frequency further
away was not analysed. Fix: the tracking gain's reset is kp 5 (2 fine LSB); the lock detector's
reading of a fast slip as quiet stays a limit of its window (pilark_cdr's header).

## Clock recovery: no frequency acquisition from the reset code
From CDR_CODE.fine_start's reset (128) the oscillator runs 2250 ppm fast at tt (4.009 GHz at
coarse 20). At +200 ppm and kp 5 the loop slipped 1219 times and locked only at 40.9 us, and the
sequencer's first adaptation pass, run on a slipping clock, ended in FAIL.eye_closed with
cal_done never set (logic bench, model, 2026-12-20). The lock cases wrote fine_start 151 (the code
nearest 4 GHz on the stated table) meanwhile.

Tried: acquisition gains (CDR_ACQ kp_acq 6, ki_acq 5, used until the first lock), and the
sequencer waiting for cdr_lock_o after the trim (time-out FAIL.to_cdr). From fine_start 128 the
loop still did not acquire: cdr_lock_o rose at 1.53 us on a clock still slipping, the sequencer
left its wait, 1032 slips followed, the loop locked only at 37.7 us and the pass ended with
FAIL.eye_closed (lock_p200_50 with the register's reset, model, 2026-12-20). In the Icarus loop
check (an ideal phase integrator, loop delay 5 cycles) none of 15 gain pairs acquired 2250 ppm.
Cause: at this loop delay a bang-bang loop pulls in at most about 1/(4 D) UI a cycle (about
1560 ppm at D = 5), and the lock detector reads a slip far faster than its window as quiet.
Fix (RTL): a frequency acquisition against a reference clock (rtl/pilark_fll.sv, port refclk_i:
a coarse binary search and a fine search on the count error, from the reset with no register
written, handing over within about 500 ppm of the reference) and a lock that also needs a
frequency window within 977 ppm of the reference; in the module bench, on tables like the
stated ring's at tt, ss and ff at +-200 ppm, the hand-over came at 11.40 us and the lock at 13.99
us with no slip after it (tests/test_rtl_cdr.py, Icarus, working tree, 2026-12-21); closed around
the model from reset with nothing written (the cdr bench, each corner's table of the regulated
ring, signoff sim at tt, ss and ff, 2026-12-21) every lock case locked at 13.7 to 13.9 us with no
slip after it and no locked word while slipping. The false lock left then (a transmitter beyond
the pull-in from the reference, 3000 ppm in the module bench at tt, slipping fast at the
reference's frequency, which the monitor passes and the vote windows read quiet: cdr_lock_o 1 in
4050 of 5000 cycles with 462 slips) is mended since: "Clock recovery: a lock on no data and on a
clock slipping beyond the pull-in" below.

## Clock recovery: a lock on no data and on a clock slipping beyond the pull-in
The lock detector counted a vote window as quiet when its early-minus-late sum stayed within its
bound, with no floor on the votes it held: with no data every vote is 0 and every window quiet,
and with decisions that bear no relation to the clock (a transmitter beyond the pull-in, the
oscillator at the reference) the sum stays small: cdr_lock_o read 1 on a slipping clock (the
module bench at 3000 ppm, above; a design review's reading of the RTL for the no-data case). The
sequencer's wait then ended on its time-out and went on to the thresholds and taps with no lock
and no flag, and a later loss of the phase lock alone never brought it back. Fix (RTL): a window
counts as quiet only with at least sym_min 2^(lock_win - 1) symmetric transitions in it (CDR_DATA
.sym_min, reset 4: 64 in a 32-cycle window, a quarter of the 258 that PRBS7 gives at the trained
thresholds), and an edge-miss count on the data side (an edge bit against the two decisions of one
sign around it; a window with 8 or more is loud, 16 or more clears the lock; CDR_DATA.miss_max,
reset 2); the sequencer's wait ends only on the lock, its time-out raises FAIL.to_cdr and holds
the adaptation, and any loss of the lock (phase or frequency) returns it to the wait. Closed
around the model (cdr bench, tt / ss / ff tables, working tree, 2026-12-21): no word locked with no
data, with the transmitter at +3000 ppm or -1 %, or with CDR_FREQ.ref_cnt mis-set by -3.1 %,
each run ending in the wait with FAIL.to_cdr; the model bench's trainings on the nominal and 14 dB
channels read 0 edge misses a window after the lock and 196 symmetric transitions a window at the
least, with no loss of lock (model bench at tt, ss and ff, working tree, 2026-12-21).

## Frequency acquisition: the binary coarse search ran the logic's clock far over its timed period
The coarse search was a binary search from code 32 at fine 40, and the reset code the tt code
(20, 128): the logic's clock is the ring divided by 4, timed at 1000 ps, and the search presented
codes up to 15 coarse steps faster than its target (on pilark.model.stated's tables 4.42 GHz at tt at
code 16; a target at 31 at ff would have tried code 16, about 25 % fast), and the reset code ran
the ring at 4.87 GHz at ff until the reference's first window (a design review's reading, not
simulated). Fix (RTL): the reset code is the slowest (63, 255) at every corner, and the coarse
search approaches the target from there by steps that never pass it (the ring's period about
linear in the code: the step is the count error over a bound of the largest period step), stopping
within 1.56 % below it, the fine search coming down from fine 255; the fastest code it presents is
one coarse step less that 1.56 % over the target (+1.9 % at ss), and flow/pilark_logic.sdc times
clk_1g_i at 970 ps (4.12 GHz at the ring).

## Frequency acquisition: the fine move and the windows tied to a reference count of 32
The fine search moved the code by e 2^(8 - j) LSB, right only for CDR_FREQ.ref_cnt 32: at 20 the
gain per window would have been about 2.5 at ff (it would diverge) and the windows 0.6 times as
long (a design review's estimate from the tables). The monitor's re-search could also stick: with
the integral at a rail and the monitor between its tolerance and 16 counts the fine search was
never entered again, and CTRL.restart did not run the acquisition again. Fix (RTL): the windows
scaled to ref_cnt's power of two and each count error by 1/(1 + f) to 12.5 % (f its fraction over
that power: "Any reference" in rtl/pilark_fll.sv); CDR_DATA.reacq_n (reset 4) monitor windows in a
row out of tolerance or with the integral at a rail start the fine search again; CTRL.restart
restarts the acquisition. In the closed loop on the model (cdr bench, working tree, 2026-12-21)
ref_cnt 20 (a 250 MHz reference) and 64 (78.125 MHz) locked at 19.8 / 21.9 / 20.4 us and 16.7 /
16.2 / 17.3 us from reset at tt / ss / ff, and a restart after the lock locked again within 15.6 to
16.7 us.

## Frequency acquisition: the scaled count error in one 1 GHz cycle, and the window's length computed in it
With the count error scaled in one stage (a clamp, a shifted and negated term, an 18-bit sum) the
flow's clock-tree repair left -513 ps on u_cdr.u_fll.p3_q at 970 ps; with the negation folded
into the adder's carry and p3 one 17-bit adder from registers, -92 ps there, and -258 ps on
at_last_q before the repair, whose compare took the window's length (state, step and the
reference's scale: two short additions and a shift) in the same cycle (signoff sim flow, working
tree, 2026-12-21, each stopped at the clock tree). Fix: p3 in two stages (its lower 9 bits with
their carry, then the upper 8), the window's length, its last base window and its expected count
each a register of registers, a window opening only once they hold the next window's (busy_q);
the verdict passes seven stages.

## Logic bench: the clock recovery enabled on a clock its codes do not move
The logic bench trains the logic on the model at its fixed instant, where the oscillator's codes
drive nothing. With the sequencer now waiting for the lock before it adapts and returning to its
wait at any loss of it, five of its six cases stopped in the wait (cal_done 0, FAIL.to_cdr): the
loop, whose votes a fixed phase keeps one-sided, ran its integral to a rail and the lock it had
held fell (signoff sim logic, working tree, 2026-12-21; before, the lock's loss alone did not
bring the sequencer back). Fix (bench): the logic bench and the tap rules' fixed-phase comparison
(pilark.logic.edge_compare) write CDR_CTRL.en 0, as a lane on a fixed clock would; the clock recovery's
cases are the cdr bench's, on the phase model.

The documents did not follow that fix. The register list of "Pilark: electrical conventions
between blocks" (section "Reference clock and frequency acquisition") said that nothing needed
writing after the reset; "The sequencer" of "Pilark logic: ports, word layout and the model's
interface" still cited the six cases passing with en 1 on the fixed clock, from a run of
2026-12-20, before the sequencer returned to its wait at a loss of the lock; and the README's and
the datasheet's settle figures named no clock, though they come from the clock recovery closed
around the model's oscillator. On the bench's phases, which the lane as shipped runs on, the
registers at their reset put the logic on the fixed clock of the cases above, five of which
stopped in the wait with en 1. No bench runs the reset
registers on a fixed clock (the logic bench writes en 0; the model and cdr benches close the loop
around the model's oscillator), so none showed it. Fix (documents): the register list says to
write CDR_CTRL.en 0 after the reset on the bench's phases, and that nothing needs writing on the
lane's own oscillator; "The sequencer" says that en 1 fails on a fixed clock; the settle rows name
their clock, with the logic bench's nominal figure with en 0 beside them.

## Frequency acquisition: a window's verdict in one 1 GHz cycle
The first pilark_fll (on clk_1g_i, 1 ns) took a window's count error, its clamp, the fine move's
shift, the moved code's sum and clamp and the search's next code in one cycle: the flow's
clock-tree repair left -1.67 ns of setup slack on u_cdr.u_fll.coarse_o (signoff sim flow, working
tree, 2026-12-21, stopped there). With the verdict in three register stages but the error still
accumulated per cycle (+1, -ref_cnt at each base window: one 14-bit sum behind the registered
tick's fanout) it left -92 ps there (repair target 40 ps) on u_cdr.u_fll.err_q; with a plain
counter less a register of the expected count in the first of four stages, -172 ps on err_q after
global routing (a 16-bit subtraction in 1 ns; each run stopped there). Fix: the count error as a
counter started at minus the expected count (from a register computed a cycle before from
another), so that no 1 GHz cycle holds more than an increment; the hand-over's enable and the
monitor's verdict taken into clk_i registers (a synthesis of pilark_cdr alone with the slow
Liberty, unsized, no wires: +105 ps on clk_1g_i, the worst a fanout the repair buffers). The
routed logic then met every flow row: setup +67.3 ps slow, +211.0 ps fast (signoff sim flow,
working tree, 2026-12-21 01:06 to 01:51 UTC).

## (open: the bound trusts the reference) Clock recovery: a register write ran the logic's own clock past its timed period (cdr-overclock-by-register, mended)
The logic's clock `clk_1g_i` is the ring divided by 4, timed at 970 ps (4.1237 GHz at the ring,
flow/pilark_logic.sdc), and nothing in the logic bounded the ring. The acquisition's target is
4 ref_cnt f_ref / ref_div, so every CDR_FREQ pair over about 6.6 reference periods a count ran
it fast (ref_cnt 33 at ref_div 5 took the ring to 4.1276 GHz in the module bench), ref_div 0 or 1
drove the search to code (0, 0), 5.8 to 8.0 GHz, and CDR_CODE with acq_off 1 (or CDR_CTRL.en 0)
presented any code. The cdr bench's register cases on the RTL before the fix (the bench's
command with --rtl of the earlier RTL and --only the register cases, working tree, 2026-12-22):
324 / 318 / 327 distinct codes over the timed clock at tt / ss / ff (at ff: ref_cnt 33: 15, up to
4.1285 GHz; 48 at ref_div 7: 18, 4.2868 GHz; ref_div 0 and 1: 20 each, 7.9821 GHz; CDR_CODE (0, 0)
with acq_off 1: 253; with CDR_CTRL.en 0: 1, the code (0, 0) itself; ref_cnt 12 at ref_div 2: 0,
3.7435 GHz against its 3.75 GHz target, the count scaled as 16's). Cause:
the bound lived in the register map's text only. Fix (RTL): pilark_cdr_regs refuses whole any
CDR_FREQ write with ref_cnt below 16 or above 6.4 ref_div (a target over 4 GHz with the 156.25
MHz reference, 3.1 % under the timed clock, which covers the acquisition's overshoot of about
2 %), flagged in CDR_FOUND.refused; pilark_cdr holds a forced coarse code below 32 at 32, the
fastest coarse code under the timed clock at fine 0 on the stated ff table (4.0297 GHz; 30 runs
4.1327), flagged in CDR_FOUND.floor and CDR_FERR.state 5 (rtl/pilark_cdr_regs.sv and
rtl/pilark_cdr.sv, "Bound"). The row cdr_reg_overclock counts the codes over the timed clock in
the bench's register cases: 0 at tt, ss and ff (signoff sim of the cdr bench at each corner,
working tree, 2026-12-22; the fastest presented 4.0030 / 4.0243 / 4.0297 GHz), every refused
write flagged and every forced code held at 32. The earlier cdr rows read as in the last CI run
at each corner. Found by the module test: the first refusal's 5 ref_cnt had 10
bits and wrapped (ref_cnt 205 at ref_div 1 was taken); the exhaustive module test of every
pair caught it (11 bits now).
What stays open, plainly: the bound trusts the reference. The logic has no time of its own: a
reference faster than 156.25 MHz runs every accepted target up with it (250 MHz at ref_cnt 32,
ref_div 5 asks for 6.4 GHz and is taken), and one slower cannot serve 4 GHz at all (the earlier
case of 78.125 MHz at ref_cnt 64, ref_div 5 is refused; 64 at ref_div 10 on 156.25 MHz stands
for it). A forced code now reaches 3.20 GHz at most at tt and 2.39 GHz at ss (coarse 32, fine 0):
the forced-code path serves 4 GHz at ff only, and the bench's rail cases (the loop started at
fine 0 and 255 with the acquisition off at the corner's 4 GHz coarse code) now run at coarse 32
at tt and ss, far from the data (their slips went from 10 152 / 8601 to 178 896 / 194 814 at tt;
they still end flagged). A reference that glitches or stops can still mislead the search (a
window closed early reads slow and steps the approach faster); the approach's steps never pass
the target it is given, not a target it misreads. (`signoff/pending`: cdr-bound-trusts-refclk)

## Frequency acquisition: counts below 16 scaled as 16's
The count's scale took ref_cnt below 16 as 16 to 31 (bin from ref_cnt[3:1], k 4): at 8 a window
expected half the counts the search was scaled for, and the approach stopped up to about 5 %
slow (a reading of the RTL; no case ran it). Fix: CDR_FREQ refuses counts below 16 (above); with
the refusal of targets over 4 GHz the logic's ref_cnt holds 16 .. 96, all scaled right (the scale
serves 16 .. 255). Module tests at 24 and 63 (each window's count error a known 1 % of R 2^(j + 5
- k) to +-1; at -20 % the approach steps 4 codes a window at R 24, 32 and 63 alike) and the
exhaustive register test (Verilator and Icarus, working tree, 2026-12-22).

## Frequency acquisition: the monitor's bounds in raw counts
The monitor's tolerance (mon_tol counts) and its re-acquisition bound (16 counts) were raw counts
of a window whose count is 488 / (1 + f) ppm: 488 ppm at ref_cnt 16, 32 and 64, 248 at 63, so
that the same setting meant half the ppm at 63. Fix (RTL): both scaled by 1 + f to an eighth
(the three bits after the count's leading one): the tolerance ceil(mon_tol (1 + f)) counts, the
bound 16 + 2 bin counts, registered (static between writes) and compared on err_q's low five
bits. Module tests (Verilator, working tree, 2026-12-22): at R 63, +490 ppm reads 1 or 2 counts and
passes (the raw bound failed it), +1000 reads 4 or 5 and fails; +5000 ppm (20 counts) waits reacq_n
windows and runs the fine search, where the raw bound called it lost; at R 32 nothing changed.
The old RTL failed three of these tests and the new passes them.

## Frequency acquisition: the rail read at one cycle a window
The monitor's check of the loop's integral at a rail (rail_i) read one cycle's snapshot at each
window's verdict: an integral that touched the rail and left it within the window passed. Fix
(RTL): rail_i accumulated over the window (rail_acc_q, cleared as each window opens, copied at its
end). Module test: the loop opened at the hand-over, the integral set to a rail for a cycle or two
in a monitor window: that window reads bad and, at reacq_n 1, the fine search runs at its end
(the earlier RTL read it good); with no poke no window is bad.

## Frequency acquisition: a re-entry reached two coarse codes at most
A monitor window over the re-acquisition bound re-entered the fine search with the coarse code
kept, which reaches two boundary steps at most; a reference that stops mid-window reads as fast
and lands there too. Fix (RTL): a window over the bound (the frequency lost) runs the approach
again from the slowest code (63, 255), which reaches every coarse code and never passes its
target; out-of-tolerance and rail windows still re-enter the fine search. Module test: on a
locked tt case the reference moved by -6 % (three coarse steps), the approach hands over at 23 /
109, -21.1 ppm; the earlier RTL handed over at 22 / 255, 5276 ppm from the moved target, and
ran fine searches again at that code from then on (Verilator, working tree, 2026-12-22). A
re-entry on a loss now costs the approach's 5.5 us more.

## Clock recovery: the flags and the vote in separate register stages
The phase detector's flags, then its counts and vote, then the code were three register stages:
the proportional step came 3 edges after the pair register (a loop delay of about 6 cycles, which
sets the limit cycle). Fix: the flags, counts, difference and vote in one stage, the step 2 edges
after the pair (about 5 cycles); the routed logic's setup slack at the slow corner was +82.5 ps
with it (flow/run.sh on a copy, 2026-12-20), the register read path still the worst. A step at
1 edge would put the 27-bit sum behind the vote, about twice the 2 ns cycle.

## (open) pilark_logic over its 12,000-cell goal with the clock recovery
13,701 cells after the flow's synthesis (11,736 before; flow/run.sh on a copy of the tree with
pilark_cdr inside, 2026-12-20). Cause: pilark_cdr (about 2,000 cells; its 169 flops all have an
asynchronous reset) and its five registers. With the frequency acquisition (pilark_fll, its four
verdict stages at 1 GHz, pilark_cdr_regs) 15,164 (signoff sim flow, working tree, 2026-12-21),
16,681 with the lock that needs data, the register bounds and the lock that drops at a slip
(2026-12-22). Partly mended: the forced codes now live in the registers that drive the codes
(no forced storage in pilark_regs, 316 flops fewer): 15,236 (signoff sim of the flow at tt on
c189829, 2026-12-22, 20:23 to 20:35 UTC, every flow row met). What the rest would need, from
synthesis-only bounds, is in docs/attempts/flow-time.md ("The gap that is left"). (`signoff/pending`:
logic-cells)

## dco scaled four times: a plain capacitor on each node squeezed the coarse range at ss
For half its period jitter the ring was scaled four times (every device and bank capacitor), and
the clkbufs' input load, which does not scale with it, had to be stood in for on every node. A
plain capacitor (17.1 fF x cscale a node) brought coarse 20, fine 128 back to 4 GHz at tt, but the
fastest code at ss then ran only 4.165 GHz (4.1 % over 4 GHz against the 5 % row) and the slowest
at ff 3.441 GHz (`signoff sim signoff/pilark.toml dco`, schematic, 2026-12-20). Cause: a capacitor
follows cscale (1.1 at ss, 0.9 at ff) while the gate load it stood for falls at ss and grows at ff.
Fix: MOS capacitors (232 pmos + 116 nmos gate fins a node), which follow the gate load: margins
17.8 % at ss and 19.2 % at ff.

## (open) Edge-rule IIR votes trained off the main cursor's peak give errors with no flag
Found on the model at fixed phases (`make edge-rules`, 2026-12-20, docs/attempts/edge-rules.md):
held 0.20 UI early of the peak at 14 dB, edge mode counted 3,450 PRBS7 errors after settling over
9.1 Mbit while the eye check passed; held 0.14 UI early at 10.2 dB, the IIR time constant ran to
38.8 ps and the model's eye closed. Cause: E against D-3 and D-4 nulls the residual at the edge
instants, which matches the data instants' tail only near the peak. With the edge sampler's FIR at
0 the clock recovery locks within 0.035 UI of the pick's instant on the model (three corners, two
channels), where the rules trained without error; a clock held far from the peak (a lock detector
that fails to see it) would leave them wrong with no flag. (`signoff/pending`: edge-rules-off-peak)

## (open) Under the edge rules the IIR time-constant loop settles at its start
At phase 0 it dithers between {7, 1} and {7, 2} and settles after two reversals; the D-4 rule's
open-loop zero is rank 47 (201.5 ps), its vote is weak near the zero, and the background's dead
band (256) holds the code (`make edge-rules`, model, 2026-12-20). (`signoff/pending`: edge-rules-tau)

## (open) Under the edge rules a broken bit of the IIR load's C DAC went unnoticed
The clean-clone CI run of 418fd37 (2026-12-20), with the edge rules as CTRL.edge_mode's reset,
failed its faults check: with the planted fault iir_cdac_bit0_gate (bit 0's switch on bit 1's
gate) the model bench's settle row read 10.3 / 26.4 / 11.6 us at ff / ss / tt, within its 250 us,
so the fault was not caught; the data-instant rules, trained beside them in the same runs, read
14.3 / 228.7 / 300 us. Cause: under the edge rules the time-constant loop stays at its start (its
D-4 vote is weak near its zero, the background's dead band holds it), so it never steps onto the
broken codes. Done: the data-instant rules are the reset default again (f7306d7; with them the
fault is caught at tt). Open: a time-constant rule under the edge rules that moves the index. (`signoff/pending`: edge-rules-tau, edge-rules-default)

## Planted faults: the layout fault's patch no longer applied
When the clock recovery's outputs came into `flow/pilark_logic.sdc`, the comment above the output
budget gained three lines, and `tests/faults/flow_output_delay_after_edge.patch`, which holds that
comment as its context, stopped applying ("patch failed: flow/pilark_logic.sdc:58"). The fault
runs only with `--release`, so CI's run did not plant it and nothing showed it. Fix: the patch
written again against the constraints as they are, and `tests/test_faults.py`, which checks with
`git apply --check` that every planted patch applies to the tree (and fails on the old patch).
Planted on a clone of c4a1822 the refreshed fault missed flow_setup_slow at -0.978 ns and
flow_setup_fast at -0.579 ns (`signoff sim signoff/pilark.toml flow`, 2026-12-20); on a clone of
1811dcc, with the frequency acquisition's 15,179-cell logic, the same patch applied and missed
them at -0.953 and -0.573 ns (the same command, 2026-12-21); on a clone of 9fcd242 (the 16,641-cell
logic at 970 / 1940 ps) at -1.113 and -0.677 ns (the same command, 2026-12-21).

## DCO: the ring followed the lane's rail, +1333 ppm per mV at tt (mended with a regulator)
The inverter ring sat straight on the lane's rail: +1333 / +1513 / +1105 ppm per mV of it at tt /
ss / ff (dco bench, the rail 10 mV either way, schematic, 2026-12-20), against a clock-recovery
proportional step of about 190 ppm. Fix: the ring on its own regulator (circuits/dco_reg.sp: a PMOS
pass device whose gate follows the rail, a five-transistor error amplifier with unity feedback, its
reference the reference current through two stacked diodes, 200 pF of decoupling), and the MOS
capacitors shrunk for the lower supply ("Pilark clock", section "Oscillator (DCO)", for the figures now; rows
dco_supply_dc and dco_supply_40mhz).

## DCO: on its regulator the ring still moved -168 ppm per mV through the clkbufs and the bank's gates
With the regulator holding the ring's supply within 0.02 mV for the rail 10 mV down and up, the
frequency still moved -168 ppm per mV at tt (coarse 20, fine 128; scratch runs of the dco bench's
deck, 2026-12-20, schematic): -146 ppm/mV stayed with the code bits on a fixed level (the clkbufs'
inputs, on the ring's nodes, have their pmos sources on the rail, so their gate and Miller charge
over a swing of the ring moves with the rail), and -22 ppm/mV came from the bank switches' gates on
the rail. Fix (circuits/dco.sp): an output buffer on the ring's supply between each ring node and
its phase port, and two inverters on the ring's supply for each code bit.

## DCO bench: the regulator settling from its operating point moved the period by 300 ppm in a window
In the operating point the ring stands still and draws nothing, so each run started with the pass
device nearly off; as the ring started, the decoupling capacitor carried its current while the loop
caught up, and the period moved by up to 351 ppm between the halves of a 6-period window (tt,
coarse 32, `signoff sim signoff/pilark.toml dco`, 2026-12-20, schematic), more than a fine LSB.
Fix (pilark/benches/dco.py): a first, long calibration run (40 periods skipped) whose regulator state
(output and pass gate) is the initial state of every later run (the ring's current changes little
with the code); the calibration runs then drifted 1.8 / 6.7 / 11.2 ppm at tt / ss / ff and the
runs at the centre code at most about 30 ppm (2026-12-21). The lane's energy row, whose short
power runs skip the calibration, takes the rail's current as the ring's own plus the regulator's
quiescent current, which the capacitor's share does not touch.

## Clock recovery on the unregulated ring: a 1 mV supply step slipped it, 10 mV of ripple kept it from locking (model; mended with the regulated ring)
The cdr bench (pilark/benches/cdr.py: the logic in Verilator closed around the model from reset, the
ring's supply term of pilark.model.phase at its stated sensitivity, +1333 / +1513 / +1105 ppm per mV at
tt / ss / ff, the dco bench's dc figure taken at every frequency; runs of 2026-12-21 on the working
tree) found: a 1 mV step on the ring's rail 40 us after reset, on a loop locked since 13.7 to
14.0 us, slipped it 74 / 62 / 62 times at tt / ss / ff before it locked again, with cdr_lock_o
still 1 for about 2.1 us of the slipping; 10 mV peak to peak of 10 or 40 MHz ripple (6700 ppm peak
of frequency at tt) kept it from locking at all, at every corner, and cdr_lock_o read 1 on many
slipping words (the rows cdr_false_lock, cdr_supply_step, cdr_supply_ripple). Cause: the step is
about 7 proportional steps (Kp = 2 fine LSB, 190 ppm at tt) of frequency, which only the integral
(2^-8 LSB a vote: about 7 us for 14 LSB) follows, so the phase runs off by more than half a UI
first; the ripple's frequency swing is some 35 times Kp. Fix: the ring on its regulator (circuits/dco_reg.sp), its dco bench figures typed into pilark.model.stated (DCO_POINTS_GHZ, DCO_SUPPLY_PPM_PER_MV: 9.0 / 28.6 / 6.1 ppm per mV of the rail at dc, 14.4 / 37.2 / 12.1 at 40 MHz, tt / ss / ff; DCO_TABLE_DEVICES 202) and the period jitter of the clock bench (162 / 205 fs at tt / ss): the cdr bench at tt, ss and ff (signoff sim, working tree, 2026-12-21) read 0 slips after the step and under either ripple, 0 locked words while slipping, the eye's phase error under the 40 MHz ripple 0.029 / 0.035 / 0.029 UI rms.

## Large-signal bench: its window ended at 3 ns
The large-signal block bench (pilark.benches.frontend) took the sampling instant only within its first
3 ns (a check in its transient's stop time): on a channel longer than the specification's (a run on a
channel of more than 16 dB, not kept in the project) the main cursor arrived later and the bench stopped in the
block benches with "sampling instant 3.03075e-09 s is not within the first 3 ns". Fix: the window
follows the sampling instant, and so the channel's delay: the clocked transient ends 0.1 ns past
the last fitted symbol's arrival wherever that lies, and the instant need only lie in the first
10 ns, half the front-end pulse response's periodic window (tests/test_frontend_deck.py, on a
25 dB channel's pulse). A 25 dB channel ran through the block benches at tt (`make lane-25db`,
`signoff sim benches/lane_25db.toml lane25 --corner tt`, 2026-12-20: the main cursor at 4.24 ns,
every block bench through, no error); the whole lane bench on it stopped later, after the logic's
training on the model failed there ("Pilark benches", section "The lane's eye and its decision margin").

## Lane bench: the leading decisions read but not compared
The lane bench reads two decisions before its first compared symbol, for its latency search, and
did not compare them: in a run at ss on a channel of more than 16 dB (not kept in the project) the
same pattern that failed in the compared symbols failed a PRBS period earlier in them, uncounted. Fix: they are compared at
the latency found and counted in symbol_errors and symbols_checked (132 symbols now), and printed
apart as lead_symbol_errors.

## (open) Lane: the worst data sampler's decision margin under 12 mV at ss
The eye rows read a gap between adjacent levels at each eye's best phase (56.3 mV at ss in CI's
run of a96b1f9) and cannot see where each sampler's threshold sits. The lane bench's decision
margin (each data sampler against its own threshold at its clock instant, the thresholds from a
DC sweep of the transistor sampler at the lane's combined codes) read 7.45 mV at ss against at least 12 mV (slice a's bottom sampler on a level 0 after a level 0; signoff sim of the lane bench at ss, 2026-12-21, schematic), 21.87 mV at tt and 17.54 mV at ff, where the eye rows read 56.35 / 50.43 / 46.7 mV. Cause: the sampler's
stage 1 compresses where the threshold and FIR currents add, so the outer thresholds sit up to
8.5 mV further out at ss than the sum of the single-code tables; the model the logic trains
on takes that sum, so the trained codes leave the bottom and top samplers closer to the outer
levels than the model believes (on the sum the same lane keeps 15.63 mV). In the clean-clone CI run of
4d9ea0f (2026-12-21, its codes from the training with the clock recovery from reset): 22.15 / 7.00 /
18.39 mV at tt / ss / ff, slice c's top sampler the worst at ss (15.19 mV on the sum). Not fixed: no circuit or
model was changed to meet it; next to try: the model's threshold from a sweep of the combined
codes (or a correction per code) so that the logic trains against the thresholds the samplers
take, or stage 1 with more headroom (more tail current with the codes scaled, as for
sampler-bottom-shift).
Part mended (2026-12-22): the model's single-code tables came from a sweep of inp alone
(pilark.benches.blocks.sampler_dc), which moved the sampler's input common mode by half the difference;
they now drive both inputs symmetric about the summer's common mode, as the lane's combined sweep
and the summer do. With that alone (no circuit changed) the lane bench read 20.68 / 13.23 / 18.05
mV at tt / ss / ff at the clock's crossing (signoff sim of the lane bench, 2026-12-22, 11:12 to 11:23
UTC, schematic; the sweep's thresholds 5.59 mV at most from the sum of the tables at ss, 8.50 mV
before). The row now reads the margin where the latch decides (the aperture instant, the latch-edge
shift after an own opposite decision, the residual offset at the outer codes: "Pilark benches", section "The lane's
eye and its decision margin"), which takes the bottom sampler's shift at ss (sampler-bottom-shift)
off it: 7.40 / -10.46 / 3.94 mV at tt / ss / ff (the same bench, 11:48 to 11:57 UTC), most of it the
residual offset at the outer codes (11.89 / 20.86 / 13.33 mV, the mismatch bench). (`signoff/pending`:
pilark:spec:lane_decision_margin, pilark:spec:offset_residual_outer)

## (open) Clock phases: the edge clocks run ahead of the data clocks at the clkbuf outputs
The clock bench (`signoff sim signoff/pilark.toml clock`, tt, ss and ff, working tree of 2026-12-21, schematic; "Pilark clock", section "Clock phases and jitter") with no mismatch and the mean
route on every phase net: the eight phases at the clkbuf outputs alternated by 1.57 / 2.05 / 1.33
ps (tt / ss / ff) about T/8 while the dco's outputs kept 0.07 ps: each edge phase (clkbufs 1, 3,
5, 7) rises that much before the middle of its two data neighbours. Cause: the data clkbufs (0, 2,
4, 6) drive four samplers, four latches and the IIR mux window, 256 gate fins on each output, the
edge clkbufs one sampler and one latch, 52 fins, and both are one clkbuf, so the heavier outputs
come later. Under a bang-bang loop that centres the edge samplers on the crossings the data
samplers sit that far off the eye's middle. Fix, in part (circuits/clkbuf.sp): last stages
128/116 on both sides (from 64/40 and 90/56), so the 204 fins of difference meet a third of the
resistance: 0.99 / 1.27 / 0.82 ps (the same bench, runs finished at 06:10 / 06:41 / 06:46 UTC). Left: a dummy load
on the edge clkbufs' outputs (204 matched gate fins a side) where the lane instantiates them
(circuits/rx_lane.sp and the dco bench's load), not built. (`signoff/pending`:
pilark:spec:clock_spacing)

## (open) Clock phases: the phase nets' route and the mismatch move the spacings by picoseconds
Same bench: the dco's output buffers (16/12 fins on the ring's regulated supply) drove the phase
nets, and one net's route moved a spacing by up to 1.19 / 1.59 / 0.96 ps per fF; the worst +-2 fF
pattern moved one spacing by 8.5 / 11.1 / 6.9 ps, and the 20 mismatch seeds spread each spacing by
a sigma of up to 1.24 / 1.36 / 1.18 ps, so that the worst |mean| + 3 sigma came to 11.6 / 14.5 /
10.2 ps against the row's 1 ps. Cause: the spacing is set by the eight stage delays and the eight
buffer delays, each its node's load over its drive; nothing corrects it after the ring. Fix, in
part (circuits/dco.sp): the output buffers tapered, 16/12 on the ring node (its load on the ring
unchanged) then 64/48 on the phase net: 0.35 / 0.49 / 0.27 ps per fF, the pattern 2.88 / 3.75 / 2.38 ps, and with the
clkbuf resized the row 5.81 / 6.81 / 5.17 ps (same bench, the times above). Left: the mismatch, a sigma of up
to 1.13 / 1.20 / 1.08 ps a spacing; split at tt (scratch runs, docs/attempts/clock-phases.md) the ring's own
devices give about 0.6 ps rms and the buffers' first stage 0.5 to 0.6 ps, neither of which may
grow without changing the ring's node load and its tables: a per-phase delay trim from a skew
measurement, or a ring sized for mismatch (sixteen times the fins for a quarter of the sigma).
(`signoff/pending`: pilark:spec:clock_spacing)

## (open) Clock phases: the ring's regulated swing into clkbufs on the lane's rail skews the duty
Same bench: with no mismatch the lowest duty of the sixteen clkbuf outputs was 47.51 / 47.68 /
47.17 % (tt / ss / ff), and 45.07 / 45.06 / 45.33 % at mean - 3 sigma over the seeds (the row asks
48 %). Cause: the ring and its output buffers swing between 0 and the regulator's output (0.57 V)
into clkbufs on the lane's 0.7 V rail, whose first inverters (p/n 2:1) tripped near 0.36 V, above
the middle of that swing, so a phase was high for less than half a period after them. Fix, in part
(circuits/clkbuf.sp, circuits/dco.sp): the clkbuf's first stages 24/30 (a trip near 0.33 V) with
faster edges from the two-stage output buffers: no mismatch 50.05..50.36 / 50.63..50.92 / 49.51..49.85 %, mean - 3 sigma
47.83 / 48.53 / 47.43 % and mean + 3 sigma 52.17 / 52.93 / 51.65 % (same bench, the times above). Left: the spread over the
seeds (the largest sigma of an output 0.72 / 0.73 / 0.70 %, the ring's own devices about 0.5 %) with a
centre that moves with the corner (the first stage's trip against the regulated swing): mean - 3
sigma misses 48 % at tt and ff, mean + 3 sigma misses 52 % at tt and ss (met before while the duty
sat low); a duty corrector (each output's average steering its first stage) would take it out. (`signoff/pending`: pilark:spec:clock_duty_low,
pilark:spec:clock_duty_high)

## DCO: the regulator's reference followed its reference current (mended)
The regulator's reference was its reference-current input through two stacked diodes, so a change
of that current moved the ring's supply (two diodes in weak inversion: about 45 mV per e-fold of
current each). The dco bench fed the current from a source on a supply of its own; with the
source's 100 kohm returned to the lane's rail instead, as the lane benches feed the bias block
(10 nA per mV on 21 uA), vreg moved 49 uV per mV and the ring +131.5 ppm per mV of the rail at tt
(the tt run's decks of the rail 10 mV either way, by hand, 2026-12-21, schematic), against 9.0
ppm/mV with the reference's source on its own supply.
Cause: the input node sat on the ground-referred diode stack, so the voltage across the source and
its 100 kohm, and with it the current, moved one for one with the rail. A mirror of that current,
however high its output resistance, carries the same change.
Fix (circuits/dco_reg.sp): the input is held a fixed voltage below the rail by a regulated
common-gate stage (a pmos_slvt on the rail senses iref and drives the gate of a pmos_lvt whose
source is iref and whose drain feeds the stack), so the source sees 0.112 to 0.153 V whatever the
rail does; the stack is two nmos_slvt diodes (0.443 V, which leaves the common-gate device room on
the ss rail) and the amplifier compares 0.787 vreg with it through a 50 kohm / 4 pF filter; the
pass device grew from 768 to 1024 fins and the amplifier's tail from 57 to 86 uA (the divided
feedback costs loop gain, and the bigger gate wanted the current back for damping). In the block's
AC decks (2026-12-21, schematic) the reference moves 0.18 / 0.37 / 0.08 uV per mV of the rail at
tt / ss / ff. The dco bench now returns the source to the lane's rail (every step and sine of the
rail reaches it): `signoff sim signoff/pilark.toml dco` on the working tree of 2026-12-21 (tt and
ss started 06:49 UTC, ff 07:05, with the start-up of the next entry; schematic): at dc 0.75 / 24.1
/ 2.9 ppm/mV and at 40 MHz 7.1 / 26.1 / 6.8 ppm/mV at tt / ss / ff (rows dco_supply_dc and
dco_supply_40mhz, at most 40; every other dco row met too).
What it costs: the regulator draws 86 to 93 uA from the rail instead of 54 to 57 (the tail), and
vreg is 0.5649 / 0.5674 / 0.5467 V against 0.5656 / 0.5674 / 0.5522 V before: the ff corner's
slvt diodes sit 5 mV lower; with the dco's output buffers of the same tree, ff's coarse code
nearest 4 GHz is now 32 (33 before; the tables in pilark/model/stated.py are not retyped from these
runs).


## DCO regulator: the held input latched off at power-up with a real source (mended)
The regulated common-gate input of the regulator's reference (circuits/dco_reg.sp) has a second
state with no current: NPF's gate g at the rail, NPF and NSA off, the diode stack and NB empty. The
bench's ideal 20 uA source cannot stay in it (it lifts iref until NPF conducts), but a source with
a real compliance can: with a pmos mirror as the source and the rail ramped from 0 in 200 ns,
vreg stayed at 0.35 / 0.40 / 0.30 V at tt / ss / ff with g at the rail (scratch transients,
2026-12-21, schematic, the ring stood in by 213 ohm). Cause: nothing pulled g down while the
stack was empty. Fix: a start-up (NSP, NSN, NSU: with r at 0 it pulls g down; the stack's own
current switches it off, su at 1.4 to 4.6 mV); the same transients then reached their deck's
operating point at every corner, and the block's AC figures did not move.

## DCO bench: the start from the common-mode state read 0.12 % fast at ff on the regulator
Started from the state in which each phase equals its complement, the ring ran in its eight-phase
mode, but its first periods draw more current (the cross pairs fight the inverters), the
regulator's output dipped by 1.5 mV and overshot, and the window after 4 periods read 3.9906 GHz
against 3.9856 GHz from the normal start (0.12 %, the check asks 0.1 %; `signoff sim
signoff/pilark.toml dco --corner ff`, 2026-12-21, schematic): start_common_ok 0. The ring had not
latched; the window fell inside the regulator's recovery. Fix (pilark/benches/dco.py): that run
skips COMMON_SETTLE = 30 periods before its window.

## Mismatch bench: a window's operating point failed on KLU at ff
In the clean-clone CI run of d5a1c89 (2026-12-21) the mismatch bench stopped at ff: seed 1's
window 1 (trim codes +-32) could not find its operating point on KLU (gmin stepping, then source
stepping failed, "timestep too small" with trouble at node iref), so the bench exited 1 and its
four rows had no ff figure (the spec check's verdict ERROR, CI's exit 1). The deck had run at ff
before; the clkbufs' resize of the same day (last stages 128/116, both sides alike) is the change
in it. The same deck without `.option klu` ran to its end, as did KLU with `rshunt=1e12` (by hand,
the CI run's deck, ngspice, 2026-12-21). Fix (pilark/benches/mismatch.py, `simulate_window`): a window
whose run on KLU fails is run once more on the default solver in files of its own, with a log line;
a failure there still fails the bench (tests/test_mismatch_bench.py). Rerun of the mismatch bench
at ff with the fix (`signoff sim signoff/pilark.toml mismatch --corner ff`, working tree after
d5a1c89, 2026-12-21, 813 s): the same window failed on KLU again and ran on the default solver;
every row met, residual offset after trim 2.17 mV (50.9 mV before). Not yet through CI.

## Planted faults: the IIR C-DAC fault's settle row met while the logic flagged a failure
In the faults check of the clean-clone CI run of d5a1c89 (2026-12-21) the planted IIR mux fault
(tests/faults/iir_cdac_bit0_gate.patch: the C-DAC's bit-0 switch on bit 1's gate) left the settle
row met at every corner: 29.2 / 31.7 / 46.0 us at tt / ss / ff against at most 250 (the run of
4d9ea0f: 300 us at tt, the run's end), so the fault check failed ("no item of spec:settle went
from pass to fail"). At ss the logic had flagged it: its sequencer ended with cal_done 0 and fail_o
1. Cause: the model bench's settle figure is the time after which no code moves, and a sequencer
that gives up holds its codes as well; the figure does not read the failure flag, so a training
that ends in a failure reads as settled. Fix (pilark/benches/lane.py, `settle_figure`, with its test in
tests/test_lane_helpers.py): a run whose sequencer ends with cal_done 0 or fail_o 1 prints the run's
length, not settled, as one whose codes still move does. With it, the model bench under the fault
at ss (a clone of 94ad4bf with the patch applied, `signoff sim signoff/pilark.toml model --corner
ss`, 2026-12-21) printed settle 300 us, the row missed; the nominal runs of the CI run of d5a1c89
all ended with cal_done 1 and fail_o 0. Not yet through CI's faults check.

## Planted faults: the IIR C-DAC fault's settle row met at every corner (mended by aiming it at the time constants' order)
In the clean-clone CI run of 1c52945 (the clock recovery that reads the data and acquires from
the slowest code) the planted IIR C-DAC fault (bit 0's switch on bit 1's gate) went uncaught
again: the logic trained on the faulty model settled at 69.7 / 32.8 / 27.7 us at tt / ss / ff,
on iir_c 1 where the clean run settled on 2, with no failure flag; the settle row can see the
fault only where the time-constant loop fails to settle, which changes from run to run. Cause:
the fault moves what the loop has to choose from (two of its ranks of one time constant), not
necessarily its settling. Fix (bench and row): the project row iir_tau_order reads the IIR load's
measured time constant along the loop's order (its smallest step between adjacent pairs, at
least 5 %: 10.7 to 11.1 % without the fault, 0 with it, from that run's own IIR bench logs), on
the light iir_order bench (the model bench's IIR bench alone, under a minute a corner), and the
fault is aimed at it: caught at tt, ss and ff on a patched copy (signoff sim, working tree,
2026-12-21).


## (open) Sampler: outer thresholds off the sum of the single-code tables, and stage 2's tail current with the codes
The sampler DC bench (pilark/benches/sampler.py; signoff sim of bench sampler_dc at tt / ss / ff,
2026-12-22, 11:26 to 11:29 UTC, schematic, the landed cml_sampler) over the lane's order of codes (tap 2 to
6, thresholds +-20 to +-38, level 0 to 3): the combined-code thresholds sit up to 10.87 / 12.97 /
8.36 mV from the sum of the single-code tables (row sampler_linear, at most 2 mV), largest at tap
6 and threshold +-38 with level 0 or 3 fed back; stage 2's tail current moves by up to 21.3 /
28.8 / 8.5 % from its codes-0 value (row sampler_tail2_current, at most 5 %), its VDS down to 0.073
V at ss against a VDSAT of 0.189 V. The common-mode window holds (27.7 mV inside at ss). Cause:
every threshold and FIR current flows into stage 1's loads, so its common mode falls with the code
and its input pair compresses at the outer thresholds. Two families of candidates and the tables'
fix are recorded in docs/attempts/sampler-linearity.md: a constant-current DAC held the common
mode but halved the stage-1 gain and nearly doubled the sampler's input-referred noise; a
threshold made in the input pair's tails stayed linear and kept most of the gain but made the
outer thresholds follow the input common mode. Not fixed. (`signoff/pending`: pilark:spec:sampler_linear,
pilark:spec:sampler_tail2_current)

## (open) Clock bench: one mismatch seed's operating point fails at ff with every wire load doubled
In the doubled-wire study (`make wire2x` on commit 16f7ec5, 2026-12-22, 15:08 to 15:39 UTC,
schematic, every corner's `cwire` doubled; docs/wire2x.md) the clock bench at ff ended with an
error: mismatch seed 6's deck at coarse code 31 failed its transient operating point (ngspice:
"Timestep too small; initial timepoint: trouble with node irefd", the regulator's reference node
beside its reference current and resistor), so the clock rows at ff (clock_spacing,
clock_duty_low, clock_duty_high) have no doubled-wire figure; the same seed's deck converges with
the nominal loads (the clean-clone CI run of e01dca8), and the seeds before it at ff converged with
the doubled loads. Cause not found: the run was not repeated, and neither a different starting
state for the reference node nor a second solver (as the mismatch bench's retry on the default
solver) was tried. Open (`signoff/pending`: wire2x-clock-ff).

## Logic: clk_i has no designed source
The constraints (flow/pilark_logic.sdc) time pilark_logic on two clocks, clk_1g_i and clk_i, with
coincident rising edges, and its header said both were the lane's oscillator divided by 4 and 8
(circuits/wordclk.sp). wordclk divides by 4 only (its clk1g is clk_1g_i), and nothing in circuits/
or rtl/ divides by 8: clk_i is a port that the benches drive (the closed-loop training and the
Verilator and Icarus testbenches, each with both clocks from one ideal source), so the skew between
the two clocks, and with it the hold checks of the crossings between them (pilark_deser2's
pair_o, pilark_fll's registers read at clk_i, pilark_cdr's flags into pilark_fll), rest on a
divider that does not exist. Found by reading rtl/, circuits/ and the constraints. The header now
says so. A divider by 2 of clk_1g_i inside the logic was built and not merged: every bench
figure the same, but the flow's two clock trees unbalanced by 0.3 to 0.76 ns missed setup at the
slow corner (-0.058 ns) and hold at the fast (-0.032 ns) (docs/attempts/clock-source.md, attempt
1). Fix (transistors): the shared divider `wordclk` got a third flop D3 on the counter's own 4 GHz
clock, toggling on the edge on which D2 (clk1g) rises, through a driver matched to clk1g's, and a
new output `clk500`, pilark_logic's clk_i (circuits/wordclk.sp, "The logic's 500 MHz"): both
clocks rise on the same 4 GHz edge from two identical flops and drivers on equal loads. A first
cut of its gating (a NAND2 and a mux of transmission gates) put 8.08 ps between them at tt; the
gating of a NOR2 and two clocked inverters that loads D3 as D2 is loaded left -0.030 to +0.020 ps
over tt, ss and ff. The deser bench now starts D3 at both levels and measures clk500 at the
divider's outputs (signoff sim of the deser bench at tt, ss and ff, schematics, working tree,
2026-12-22, 19:59 to 20:02 UTC): skew t(clk500 rise) - t(clk1g rise) +0.002 to +0.005 / -0.030 to
-0.029 / +0.017 to +0.020 ps at tt / ss / ff over 19 rises a corner, clk500's period 1999.8 to
2000.4 ps, 0 rises missing or extra, every word right as before (0 of 288 bit errors, 0 of 36
words misaligned), the divider's energy 16.5 / 14.3 / 19.6 fJ a word (13.4 / 11.6 / 15.9 before:
the clean-clone CI run of 62ad49d); new project rows deser_clk500_skew (at most 10 ps),
deser_clk500_edges (0) and deser_clk500_count (at least 16). The constraints take the measured
skew as clk_i's source latency (-0.1 / +0.1 ps) and keep their uncertainty for the drivers'
mismatch and the wires to the logic. The logic's benches drive both clocks from one source with
coincident edges, as the divider gives them, and are unchanged. The flow on these constraints
(signoff sim of the flow at tt on main, c189829, the 15,236-cell logic, 2026-12-22, 20:23 to
20:35 UTC): setup +0.0337 / hold +0.0159 ns at the slow corner, +0.2050 / +0.0112 ns at the fast,
0 route violations (docs/attempts/clock-source.md, attempt 2). Closed.

## (open: a lone slip) Clock recovery: the lock held through slips in bursts (mended)
The lock detector of `rtl/pilark_cdr.sv` read a vote window loud at 8 edge misses (CDR_DATA
.miss_max 2) and cleared the lock only at a score of 0 or at 16 misses in one window, its score
saturating at 15 and a loud window costing 4: a loop that slips in bursts (a 40 MHz jitter past
its limit slips a few times 25 ns apart, then holds for a while) paid 4 at a burst and won it back
in four quiet windows. On the module bench's ideal loop (rtl/tb/tb_cdr.sv, +kick: bursts of two
slips 12 cycles apart, each a phase move of 1 UI over 4 cycles, one burst every five windows on
the tt-like table; Verilator, working tree, 2026-12-22) a burst read 4 to 8 misses, at times split
2 + 3 over a window's end, and cdr_lock_o stayed 1 throughout: 40 slips at cdr_lock_o 1 in 4000
cycles. The loud bound of 8 was also the fewest misses a window the header's own study saw on a
slipping loop at 14 dB. The cdr bench left the tolerance search's runs, where the loop may slip,
out of its false-lock row. Cause: a loud window on its misses cost a fraction of a saturated
score, and a burst's misses fell under the bound or were split by a window's end. Fix (RTL): a
window whose misses with the window before's reach miss_max 2^lock_win / 16 (4 at the reset)
drops the lock at once and disarms it: after a slip the lock rises only at a quiet window on a
full score, 16 quiet windows (1.02 us) at the least; the slip bound of twice the miss bound is
gone (11 flops fewer). On the same bench the first burst drops the lock at its window's end (one
slip at cdr_lock_o 1, the burst's first) and bursts five or ten windows apart keep it 0
(tests/test_rtl_cdr.py, test_slip_bursts_clear_the_lock_and_keep_it_down). The header states the
odds per window from the counts (Poisson estimates). The cdr bench's row cdr_slip_lock now sums
the false-lock words of every case, of every run of the tolerance search, and of a burst case
(40 MHz jitter of 0.6 UIpp from reset, which slips in bursts at every corner). Closed around the
model (signoff sim of the cdr bench at tt, ss and ff, working tree, 2026-12-22, 15:54 to 16:02
UTC): cdr_slip_lock 0 words at each corner; the burst case slipped 48 / 146 / 28 times in 12 / 27 /
5 bursts from 25 us with cdr_lock_o 0 throughout; the tolerance search's five runs a corner read 0
false-lock words and no slip (none of them slips at the amplitudes the search tries); every
earlier cdr figure as in the clean-clone CI run of e01dca8 but ref_misset's slip count (a longer
run: the next note's time-out) and, at ff, the tolerance run at 0.0776 UIpp, whose estimate moved
from 0.0785 to 0.0786 UIpp (its residual phase 0.02349 to 0.02345 UI rms; the figure, 0.0776
UIpp, unchanged). Open: a lone slip
is read only after it, at its window's end, so its own word reads cdr_lock_o 1; bursts more than
16 windows apart are read as separate slips, each so. On the model the 40 MHz runs past the limit
read the lock 0 already with the earlier detector (their windows carry misses between the bursts
as well): the burst case guards the row, it did not show the fault; the module bench did.
(`signoff/pending`: cdr-lone-slip)

## Clock recovery: the lock fell on a locked loop with the oscillator's walk (cdr-lock-vote-walk, mended)
On the module bench's ideal loop at the coarse-boundary table (the walk of 0.0088 UI rms a cycle
against the tracking Kp of 2 LSB at 95 ppm a LSB) cdr_lock_o was 0 in 256 of the last 1000 cycles
with no slip, the phase within 6.3 ps (a strict xfail, test_coarse_boundary_lock_holds_to_the_end;
at the ff-like table 0 in 42 % of the last 1500 cycles; Verilator, 2026-12-21). Cause: the walk
makes the loop vote one way for runs of cycles, so a window's vote sum read over its bound in 7 of
50 windows (14 %), in clusters, and each such window cost 4 of the score, which then reached 0.
Fix (RTL): a window loud on its vote sum alone costs one count (the edge misses, which now drop
the lock at once, read every slip, and the vote sums are left to read a clock off in frequency):
from a full score the lock falls only after 15 more loud than quiet windows. The coarse-boundary
case holds the lock from row 11 317 to the end (its xfail removed), and the ff-like table's case
(-200 ppm) from its lock at row 7688 to the end at 9000, where the earlier detector read 0 in 636 of
the last 1500 cycles (tb_cdr, Verilator, working tree, 2026-12-22).

## Sequencer: an idle link did not come back (mended)
With every decision constant the lock falls, as it should, and the sequencer returns to its wait;
the wait's time-out (16384 cycles, 32.8 us) set FAIL.to_cdr, sticky until CTRL.restart, and
cal_done_o needed every cause clear: after an idle of more than about 33 us the lane relocked when
the data returned and the pass ran again, but cal_done_o stayed 0 until software wrote a restart
(a reading of `rtl/pilark_seq.sv`; no case ran it). Fix (RTL): STATUS.fail (`fail_o`) is the live
status: every cause of FAIL but to_cdr, and the wait past its time-out with no lock now (a
register cleared when the wait ends on the lock); cal_done_o needs it 0; FAIL keeps every cause,
to_cdr among them, as the record until a restart. The sequencer's bench (tests/test_rtl_seq.py,
the forced lock of rtl/tb/tb_seq.sv: a loss of 20 000 cycles from SeqDone) and the cdr bench's idle
case (40 us of constant decisions from word 40 000 on a locked, trained lane, the logic on the
model) return to SeqDone and cal_done_o 1 with no register written, FAIL.to_cdr set: in the cdr
bench's runs above the lock fell 0.085 us into the idle at tt, the loop relocked 1.173 / 1.175 /
0.717 us after the data's return at tt / ss / ff (row cdr_idle_relock, at most 30 us), and
cal_done_o was back 1.581 / 1.583 / 1.119 us after it with STATUS.fail 0.

## Sequencer: CDR_CTRL.en let the adaptation run unlocked (mended)
The wait for the lock ended on CDR_CTRL.en written 0, and the threshold and tap passes then ran on
a clock the loop no longer moved; after the wait, a write of 0 stopped the loop and cleared its
lock, but the sequencer returned to its wait only on a loss seen with en 1, so the background
adaptation ran on until en was written 1 again (a reading of `rtl/pilark_seq.sv`). Fix (RTL): the
clock recovery's mode is CDR_CTRL.en at the trim's end, set by any later write of 1 until the next
start; in it the adaptation needs CDR_CTRL.en, cdr_lock_o and the frequency monitor all 1, the
wait ends only so, and a loss of any of them in a later state returns to the wait
(tests/test_rtl_seq.py: en written 0 in the wait holds it; written 0 in SeqDone returns to it).
With en 0 at the trim's end and never written 1 the pass is the one without a clock recovery.

## Sequencer: the wait's time-out fixed while the acquisition's windows grow with ref_cnt (mended)
The wait's time-out was 16384 cycles whatever CDR_FREQ.ref_cnt, while the frequency acquisition's
windows are R / 2^k times their length at the reset for R in [2^k, 2^(k+1)) (up to twice it): near
ref_cnt 30 the lock from reset takes an estimated 31 to 33 us against the time-out's 32.8 us
(an estimate from the windows' lengths; not run). Fix (RTL): the time-out is 2048 (8 + m + r)
cycles, m the three bits of R after its leading one and r 1 for any bit below them, TimeoutCdr at
the reset's 32 and up to 32768 cycles (pilark_pkg, pilark_seq; CDR_FREQ.ref_cnt reaches the
sequencer through a port of pilark_logic); tests/test_rtl_seq.py reads 16384, 30720, 20480 and
32768 cycles at ref_cnt 32 / 64, 30, 20 and 255. The cdr bench's ref_misset case (ref_cnt 31, a
time-out of 65.5 us after the trim) now runs 80 000 words in place of 45 000, so that its flag
comes inside the run (at 45 000 words it ended in the wait without FAIL.to_cdr: the row
cdr_nolock_unflagged read 1 at tt before the case was lengthened). Not run: a lock from reset at
ref_cnt 30 (no case has that count; ref_cnt 20 and 64 locked at 19.8 / 22.0 / 20.4 and 16.7 /
16.2 / 17.3 us from reset at tt / ss / ff in the runs above, as before).

## Clock recovery: a dead input whose samplers toggle on noise (a case added)
Not a fault found: the no-data case held every decision constant, and a dead input whose middle
data sampler and edge sampler toggle on noise (the outer data samplers constant) was not a case.
Its decisions make symmetric pairs in half the symbols (far over the transition floor) and edge
misses in a quarter (about 240 a window): every window drops the lock. Cases added: the module
bench's +noise (tests/test_rtl_cdr.py, test_noise_input_never_locks) and the cdr bench's noise
case (training.CdrSetup.noise_seed; row cdr_noise_lock: 0 words locked in 45 us at tt, ss and ff
in the runs above, each ending in the wait with FAIL.to_cdr).
