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
junction areas and estimated wire loads; a NumPy model (`pilark/model/pulse.py`, `pilark/model/decide.py`)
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

Tap rules. The specification asks for edge-based sign-sign adaptation on symmetric transitions;
the logic's reset trains with the data-instant rules (CTRL.edge_mode 0, CTRL.two_level 0), a
deviation from the specification's technique stated with its reasons in "Pilark training and
statistical eye". The edge-based rules (CTRL.edge_mode 1) and, since 2026-12-22, the two-level
rules (CTRL.two_level 1: data-instant sign-sign votes on the level-3 and the level-2 decisions in
alternate windows, the loops stepped on the pair's sum, the time constant against D-4) are
selectable. The two-level rules are not the reset: trained from reset with the clock recovery
closed around the model they gave the wider eye than the data-instant rules in ten of the twelve
comparisons of the model bench with them as the reset (two channels, three corners, 1e-6 and
1e-12; on the 14 dB channel at tt 0.37 and 0.79 mV less), and in every one with the data-instant
rules as the reset (signoff sim of the model bench on the working tree, 2026-12-22, one seed a
case); docs/logic.md, "Rules for the widest eye".

## Results

Every figure in the table but the settle row's on the bench's phases (of the run of 87d47ce,
below) is of one run: `.ci/run` on a clean clone of commit 303d797 with an
empty HOME (2026-12-22, 22:37 to 23:14 UTC, 8 cores, nothing beside it), which ended SIGNOFF OPEN,
CI's exit 0, in 36.8 minutes and 284.2 CPU-minutes (tests 1139 passed, the spec check 64 of 72
items, the faults check 3 of 3); the clean-clone run of 05f7ca7 after it (one testbench folded
into another, 23:21 to 23:56 UTC, nothing beside it, exit 0, SIGNOFF OPEN, 34.8 minutes and 268.0
CPU-minutes, tests 1139 passed) gave every figure of its values.csv the same, and the clean-clone
run of 87d47ce (documents and the datasheet's generator changed, 2026-12-23, 07:23 to 07:57 UTC,
nothing beside it, exit 0, SIGNOFF OPEN, 34.7 minutes and 267.4 CPU-minutes, tests 1140 passed,
the spec check 64 of 72 items, the faults check 3 of 3) gave every figure that the datasheet prints
(four significant figures) the same as the run of 05f7ca7. Against the
clean-clone run of 62ad49d before them every figure
of its values.csv is the same but the flow's slacks and the energy per bit (0.739842 to 0.739939
pJ/bit: the divider's third flop), on the logic with the forced codes held in the code registers,
the two-level tap rules selectable, and clk_i from the divider's clk500, and the three new rows of
the divider's clk500. The Source column says what made each figure:
transistors (the schematic netlists in ngspice; no analog layout exists), the NumPy model, the
logic in Verilator on the model (the reset test in Icarus), or the routed logic (the logic's
layout in the stock OpenROAD flow).

At each corner the lane compares 132 symbols (264 bits) of PRBS7; ngspice's devices are silent in
transient (no noise, no jitter), so no error rate follows from it: it shows whether the decisions
are right on the data simulated. Error rates are the model's statistical eye, an estimate with the
noise, jitter and offset it states. Corners, as the locked limits define them: tt 0.70 V 25 C;
ss 0.665 V 85 C, resistors +20 %, capacitors +10 %; ff 0.735 V 0 C, resistors -20 %, capacitors
-10 %. The ten rows it missed (all on the pending list, "What is still open" below): the lane's
decision margin where the latch decides, the sampler's linearity and stage-2 tail current, the
residual offset at the outer codes, the clock recovery's 40 MHz jitter tolerance, the clkbuf
outputs' spacing and their low and high duty, and the stretch rows eye_14db and eye_14db_width.
Every row with its source, the doubled-wire-load figures and the link budget is in the datasheet
(generated from the run of 87d47ce; its doubled-wire column from `make wire2x` on commit 16f7ec5,
the same circuits and benches, 2026-12-22).

| Figure | tt | ss | ff | Source | Specification |
|---|---|---|---|---|---|
| Symbol errors, PRBS7 at 16 GBd, of 132 compared (the 2 leading decisions among them) | 0 | 0 | 0 | transistors, lane bench | 0 at every corner, over at least 127 |
| Lane run on the codes the logic settled to on the model (`codes_from_logic`) | 1 | 1 | | lane bench | 1 |
| Channel insertion loss at 8 GHz (ngspice .ac of the simulated netlist, pads excluded) | 10.16 dB | 10.16 dB | | channel netlist | at least 10 dB |
| Smallest DFE-conditioned eye height (worst of 3 eyes and 4 slices), at the clock recovery's instant | 55.4 mV | 55.3 mV | 46.1 mV | transistors, lane bench | at least 25 mV at ss |
| The same eye, width | 0.54 UI | 0.53 UI | 0.53 UI | transistors, lane bench | at least 0.30 UI at ss |
| Smallest decision margin of the twelve data samplers to their own thresholds (DC sweeps at the combined codes) where the latch decides: at the aperture instant, less the latch-edge shift after an own opposite decision and the residual offset at the outer codes (at the clock's crossing with neither, the earlier reading) | 7.40 mV (20.68) | -10.46 mV (13.23) | 3.94 mV (18.05) | transistors, lane bench, with stated figures of the aperture, sampler_tran and mismatch benches | project row: at least 12 mV (missed at every corner, pending) |
| The clock recovery's lock on the model (from reset, the corner's oscillator table): phase from the pick's instant; wander | -0.0123 UI; 0.021 UI rms | -0.0106 UI; 0.027 UI rms | -0.0102 UI; 0.020 UI rms | logic on the model, lane bench | |
| Energy per bit: the lane's supply plus twenty deser4 and their shared divider plus the oscillator and its regulator (from the rail, at the corner's code nearest 4 GHz) | 0.740 pJ/bit (the oscillator 0.0286) | 0.595 pJ/bit | 0.879 pJ/bit | transistors, lane bench (with the deser bench and the oscillator's power run) | at most 1.4 pJ/bit at tt |
| Model's smallest eye height at the same codes (its error against the lane's) | 56.4 mV (1.8 %) | 56.8 mV (2.6 %) | 46.9 mV (1.9 %) | model, lane bench | within 20 % at every corner |
| Time from reset until every code settled, the clock recovery closed around the model's oscillator (the model bench's `settle` row: the corner's oscillator table, every register at its reset but the CTLE code; the lane bench's own training gave the same within 0.2 us); on the bench's phases, which the lane runs on, with CDR_CTRL.en 0 written after the reset: 12.37 us (the logic bench's nominal case, the stated model, no corner; the clean-clone CI run of 87d47ce) | 25.4 us | 23.6 us | 26.3 us | logic on the model, model bench; on the bench's phases, logic in Verilator on the stated model, logic bench | at most 250 us |
| Codes the logic settled to (the data-instant rules, the reset; CTLE rd/cd set by the bench; taps a b c d; IIR m, r, c; slice a's thresholds bottom/middle/top/error, trims included) | 7/6; 5 5 5 5; 14, 7, 1; -28/+1/+30/+44 | 7/7; 3 3 3 4; 16, 7, 1; -28/+1/+30/+43 | 7/6; 5 6 6 6; 18, 7, 3; -28/+1/+30/+43 | logic on the model, lane bench | |
| deser4: bit errors of 288, misaligned words of 36 (two deser4 on different phases, the divider from each of its four start states); energy per decision; the divider per word | 0, 0; 5.06 fJ; 16.5 fJ | 0, 0; 4.56 fJ; 14.3 fJ | 0, 0; 6.00 fJ; 19.6 fJ | transistors, deser bench | 0 over at least 127 bits; 0 misaligned of at least 32 words (project rows) |
| wordclk's clk500 (pilark_logic's clk_i) against clk1g (clk_1g_i) at the divider's outputs: largest skew; rises missing or extra of those compared | 0.005 ps; 0 of 19 | 0.030 ps; 0 of 19 | 0.020 ps; 0 of 19 | transistors, deser bench | project rows: at most 10 ps (the constraints' hold uncertainty); 0 of at least 16 |
| Error and edge samplers: wrong decisions of those compared (ambiguous, within 12 mV of the threshold) | 0 of 158 (32) | 0 of 142 (48) | 0 of 172 (18) | transistors, side_samplers bench | 0 over at least 127 |
| Data sampler, DC, over the lane's order of codes: largest distance of a combined-code threshold from the sum of the single-code tables; stage 2's tail current against codes 0; the summer's common mode inside the flat-gain window | 10.87 mV; 21.3 %; 79.8 mV | 12.97 mV; 28.8 %; 27.7 mV | 8.36 mV; 8.5 %; 122.2 mV | transistors, sampler_dc bench | project rows: at most 2 mV, at most 5 % (both missed, pending); at least 20 mV |
| Data sampler's aperture: its impulse sensitivity's peak after its clkp crossing; the width at half the peak | +0.15 ps; 10.4 ps | +0.81 ps; 11.6 ps | +0.01 ps; 9.3 ps | transistors, aperture bench | project row: within 0.5 ps of the stated figure the lane's margin takes |
| IIR time constant, shortest and longest R and C codes (step into four summers) | | 33.8 ps, 367.1 ps | | transistors, iir bench | at most 40 and at least 300 ps at ss |
| Offset after trim, worst of 20 samplers over 2 seeds (before trim) | 2.48 mV (45.6 mV) | 3.23 mV (45.7 mV) | 2.15 mV (50.7 mV) | transistors and the logic's trim, mismatch bench | at most 8 mV; before: reported |
| Residual offset after trim at the lane's trained outer codes, worst of the data samplers, levels and seeds | 11.89 mV | 20.86 mV | 13.33 mV | transistors, mismatch bench | project row: at most 8 mV (missed, pending) |
| Samplers drawn and trimmed; two-fin sigma drawn | 20; 20.0 mV | 20; 20.0 mV | 20; 20.0 mV | mismatch bench | at least 20; at least 20 mV |
| Eye height lost with every wire load doubled (same codes) | | 0.22 % | | transistors, wireload bench | stretch: at most 20 % at ss |
| Logic bench: failed cases of 6 (the training cases; the clock recovery's cases are the cdr bench's); failure flagged on the saturating channel | 0; 1 | | | logic in Verilator on the stated model | 0 failed of at least 3; 1 |
| Clock recovery from reset, nothing written, on the corner's oscillator table: longest lock time from reset; phase lock after the frequency's acquisition; slips in the 50 us after lock; words locked while slipping | 19.78 us; 3.07 us; 0; 0 | 21.95 us; 3.07 us; 0; 0 | 20.43 us; 3.07 us; 0; 0 | logic in Verilator on the model with the phase as a state, cdr bench | project rows: at most 30 us; at most 20 us; 0; 0 |
| Clock recovery's other cases: relock after CTRL.restart on a locked loop; words locked with no data; cases that must not lock (no data, the transmitter +3000 ppm and -1 %, a mis-set reference count, each rail with the acquisition off) that end unlocked unflagged | 16.16 us; 0; 0 | 15.62 us; 0; 0 | 16.70 us; 0; 0 | the same | project rows: at most 30 us; 0; 0 |
| Clock recovery's holes: words locked while slipping (every case, a burst case of 40 MHz jitter past the loop's limit and every run of the tolerance search among them); relock from the data's return after a 40 us idle, with cal_done back; words locked on a dead input toggling on noise; codes presented faster than the logic's timed clock over the register cases (writes that would overclock it) | 0; 1.17 us; 0; 0 | 0; 1.18 us; 0; 0 | 0; 0.72 us; 0; 0 | the same | project rows: 0; at most 30 us; 0; 0 |
| Clock recovery under a 1 mV rail step and 10 mV of 10 and 40 MHz ripple (the dco bench's rejection): slips | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | the same | project rows: 0 |
| Clock recovery: sinusoidal jitter tolerance at 40 MHz at 1e-6 (estimate; a search over tested amplitudes) | 0.100 UIpp | 0.074 UIpp | 0.078 UIpp | the same, with the model's statistical eye | project row: at least 0.15 UIpp (missed, pending) |
| Reset test: unknown output bits of 298 | 0 | | | logic in Icarus | 0 of at least 64 |
| Logic's flow: cells after synthesis; clock period; derate early and late | 15,790; 1.94 ns; 5 % | | | routed logic, stock OpenROAD flow (asap7), flow bench | at most 2.0 ns; at least 5 % |
| Worst setup / hold slack of the routed logic, slow corner (SS Liberty) | +0.025 / +0.026 ns | | | the same, timed with the slow Liberty alone | at least 0 |
| Worst setup / hold slack, fast corner (FF Liberty) | +0.209 / +0.013 ns | | | the same, timed with the fast Liberty alone | at least 0 |
| Violations left by the detailed router | 0 | | | the same | 0 |
| Model's eye at 1e-6 over 14 dB at the codes the logic trained to on it and the clock recovery's instant there (estimate; more in "Statistical eye" below) | -9.23 mV (0 UI) | -1.28 mV (0 UI) | -1.82 mV (0 UI) | model, model bench | stretch eye_14db: at least 0, and an open eye (missed at every corner; a stretch row) |
| Oscillator on its regulator (not yet in the lane): margin of its coarse range over / under 4 GHz; largest fine step; phase spacing error at the ring's outputs; duty there; the rail's sensitivity at dc / 40 MHz; power from the rail near 4 GHz | 76.6 / 48.8 %; 103.9 ppm; 0.05 ps; 50.59..50.60 %; 0.75 / 7.1 ppm/mV; 0.91 mW | 44.6 / 62.8 %; 165.5 ppm; 0.06 ps; 50.64 %; 24.1 / 26.1 ppm/mV; 0.73 mW | 99.6 / 33.8 %; 83.6 ppm; 0.04 ps; 50.58 %; 2.9 / 6.8 ppm/mV; 1.08 mW | transistors, dco bench (power: the lane bench's power run) | project rows: at least 5 % each way; at most 200 ppm; at most 1 ps; 48 to 52 %; at most 40 ppm/mV |
| Phases at the clkbuf outputs, 20 mismatch seeds with the worst +-2 fF route pattern: spacing error, abs(mean) + 3 sigma; duty, mean - 3 sigma .. mean + 3 sigma | 6.19 ps; 48.17..52.29 % | 7.32 ps; 48.72..52.91 % | 5.40 ps; 47.81..51.72 % | transistors, clock bench | project rows: at most 1 ps; 48 to 52 % (spacing missed; low duty missed at ff, high at tt and ss: pending) |

![ss eye](docs/eye_ss.png)

Slice a's sampler input at ss, coloured by the level sent: transistors, the ss lane run of the
clean-clone CI run of 219860a, at the clock recovery's instant on the model. This plot and the
others, with what they show: "Pilark benches", section "Eyes and margin plot of the results' run".

The figures of blocks and benches changed since this run, the earlier runs and what each bench
measures are in the documents listed at the end, each figure with its run.

## Set-up and use

    make test     # installs the Python packages (build/venv) and runs the tests
    make lane     # the transistor lane at the typical corner through signoff

`make test` ran in the clean-clone CI runs of 303d797 and 05f7ca7 (1139 passed) and of 87d47ce
(1140 passed); `make lane` and `make model`
(the model bench at tt) ran on a clone of 4711506 after its CI run (2026-12-22, 18:23 to 18:30 UTC): `make lane` printed every figure of that run's lane bench at tt
but a timing line, and make exited 2 on signoff sim's exit 1, which it gives while a row it judges
is missed (lane_decision_margin, on the pending list); `make model` printed every figure of that
run's model bench at tt and exited 0 (the stretch rows it misses do not fail it).

`make` builds everything from source (Python environment, the channel netlist, the gm/ID sizing
tables in `build/sizing`); `make signoff` runs the whole sign-off as CI does (`.ci/run`). Tools
used as installed on this kind of machine: ngspice with the ASAP7 OSDI model (`$PDK_ROOT/asap7`),
`signoff`, Verilator (5.036 or newer, which cocotb 2 needs), Icarus Verilog, Yosys (with its
built-in `read_slang`), OpenROAD with OpenROAD-flow-scripts and its asap7 platform (`$FLOW_HOME`),
KLayout's Python module (`$PYTHON_EXE`, for the layout plot only), Python 3.11 and a C++ compiler
for Verilator; Python packages from
`requirements.txt` (NumPy, SciPy, Matplotlib, scikit-rf, pytest with pytest-xdist, cocotb), all served by the
registry.

Every other make target (each bench, the flow, the datasheet, lint and synthesis) is listed in
"Pilark benches", section "Make targets".

## Sign-off

`signoff` is the tested sign-off command of this machine (`signoff help`) and the project's
sign-off: a tool the project needs, as it needs ngspice. It judges what the project builds against
the locked rows of the specification (`signoff/pilark.limits.toml`, included by
`signoff/pilark.toml`); the project writes no check of its own for what it checks. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list (`signoff/pending`), which CI prints. The run of the table above
ended SIGNOFF OPEN: rows stay on `signoff/pending` (next section), so the slice is not signed off.

CI (`.ci/run`) installs what it uses, builds from source, runs `make test`, runs `signoff run` on
each configuration in `signoff/`, prints `signoff/pending`, and at its end prints its wall time
and the CPU time of all its processes. CI's runs, their times and what limits them: "CI time: the
30 minutes CI aims at", section "Runs quoted in the README before it was shortened".

## Datasheet

[docs/datasheet.md](docs/datasheet.md), generated by `python -m pilark.docs.datasheet` (`make
datasheet`) from the sign-off run's `spec/values.csv` and each bench's printed figures, with
`docs/wire2x.md` for the doubled wire loads: every row at each corner with its source, the
doubled-wire-load figure beside it, the energy per block, the link budget from the transmitter's
swing to the sampling margin with each line's row or bench, and the noise, jitter and offset the
error-rate estimates assume.

## Register map

One table in the register-map module (`pilark/logic/regmap.py`) generates the logic's register
package (`rtl/pilark_regmap_pkg.sv`) and the register table of "Pilark logic: ports, word layout
and the model's interface" (`make regmap`; tests check that the committed files are the generated
ones). 16-bit registers on an 8-bit address; every code reads back the value in effect and can be
forced. Every register and its address: "Pilark training and statistical eye", section
"Register map".

## What is still open

Every key of `signoff/pending` (CI prints the file whole, each key with its figures and runs):

- `fault-layout`: the layout fault reruns the whole flow, so it runs with `--release` only, not in CI's run.
- `ci-time`: CI is over the 30 minutes and 200 CPU-minutes it aims at (34.7 minutes and 267.4 CPU-minutes in the last clean-clone run).
- `flow-time`: the flow is over the 10 minutes it aims at.
- `logic-cells`: the logic has 15,790 cells after the flow's synthesis with the two-level tap rules built in (15,236 before them) against the goal of 12,000.
- `pilark:spec:cdr_jtol_40mhz`: the 40 MHz jitter tolerance, a model estimate, is short of 0.15 UIpp at every corner.
- `cdr-bound-trusts-refclk`: the logic's bound on its own clock trusts the 156.25 MHz reference; a forced code reaches 4 GHz at ff only.
- `cdr-lone-slip`: design fault: a lone cycle slip reads locked until its lock window's end.
- `edge-rules-default`: the specification's edge-based tap rules are selectable (CTRL.edge_mode 1), not the reset default.
- `edge-rules-tau`: design fault: under the edge rules the IIR time-constant loop does not move.
- `edge-rules-off-peak`: design fault: the edge rules' IIR votes match the data instants' tail only near the main cursor's peak.
- `sampler-bottom-shift`: design fault: the bottom data sampler's latch-edge threshold moves at a large code.
- `cml2cmos-mismatch`: design fault: under mismatch a cml2cmos latch node sits near its inverters' trip point.
- `frontend-op`: design fault: the front end's static .ac deck has more than one operating point.
- `pilark:spec:lane_decision_margin`: the lane's margin where the latch decides is under 12 mV at every corner.
- `edge-rules-cmp-offset`: the tap rules' comparison is not printed at the measured residual offsets; not built.
- `pilark:spec:clock_spacing`: the clkbuf outputs' spacing with mismatch is picoseconds off T/8 (at most 1 ps).
- `pilark:spec:clock_duty_low`: the clkbuf outputs' lowest duty at mean - 3 sigma is under 48 % at ff.
- `pilark:spec:clock_duty_high`: the clkbuf outputs' highest duty at mean + 3 sigma is over 52 % at tt and ss.
- `pilark:spec:sampler_linear`: the sampler's combined-code thresholds are off its tables' sum (at most 2 mV).
- `pilark:spec:sampler_tail2_current`: the sampler's stage-2 tail current moves with the codes (at most 5 %).
- `pilark:spec:offset_residual_outer`: the residual offset at the trained outer codes is over 8 mV.
- `wire2x-clock-ff`: the doubled-wire study's clock bench at ff failed one seed's operating point.
- `stretch-eye_14db`: the model's eye at 1e-6 over 14 dB at the trained codes is closed at every corner (the data-instant rules, the reset; the selectable two-level rules held it open in the model bench with them as the reset: docs/logic.md, "Rules for the widest eye").
- `stretch-eye_14db_width`: the same eye's width is 0 UI at every corner.

## Layout of the repository

- `pilark/`: the Python package, in layers that import only downward (the model and sizing, then
  the logic, then the benches, then the document generators), which a test over the imports checks
  (`tests/test_layers.py`):
  - `pilark/model/`: `channel` (scikit-rf RLGC model and its SPICE form), `pam4` (PRBS and Gray),
    `tx` (bench transmitter), `pulse` (the pulse-response model), `decide` (every sampler's
    decision, symbol by symbol), `phase` (the model with the sampling phase as a state, the
    oscillator's supply term), `stateye` (the statistical eye), `stated` (the no-corner parameter
    set), `settle` (settling), `held` (the stated model held at a fixed sampling phase, for the
    tap rules' comparison).
  - `pilark/sizing.py`: the gm/ID and delay tables.
  - `pilark/logic/`: `regmap` (the register map and its generator), `rtl` (the RTL's compile
    order), `training` (the logic closed around the model), and the tap rules' analysis: `edgerules` (the edge-based tap rules beside a
    CDR, open loop) and `edge_compare` (`make edge-rules`).
  - `pilark/benches/`: one module a command bench, with the shared helpers: `fixtures` (the shared
    deck: the lane's codes, the board, a block bench's supply and bias), `spice` (ngspice
    runner), `measure` (eye, symbol comparison, energy), `progress` (the make targets' progress);
    `blocks`, `codepick`, `frontend` (the front end at full swing, the noise bench), `thresholds`
    (the samplers' thresholds from DC sweeps, for the decision margin), `margins` (the lane's
    sampling instant, the 14 dB training beside the nominal one, the comparison of trained codes
    and the model's pick), `lanerun` and `lane` (the model, lane and wireload benches);
    `margin_scan`, `side`, `sampler`, `aperture`, `mismatch`, `deser`, `dco`, `clock`, `cdr` (`make
    cdr`, `make jtol`), `flow`, `logic`, `reset` and `wire2x` (`make wire2x`).
  - `pilark/docs/`: `datasheet` (`make datasheet`), `plots`, `plot_training`.
- `circuits/`: one leaf block a file (`rx_term`, `ctle`, `summer`, `cml_sampler`, `cml2cmos`,
  `iir_mux`, `clkbuf`, `bias`, `deser4`, `wordclk`, `dco`, `dco_reg`) and the levels `rx_slice.sp`,
  `rx_lane.sp`.
- `benches/`: block bench decks (plain ngspice, cells supplied by the sign-off tool) and the
  configurations of the longer runs that are make targets (`sampler_tran.toml`, `deser.toml`,
  `clkbuf.toml`, `clock.toml`, `dco_tone.toml`, `lane_25db.toml`).
- `rtl/`: the SystemVerilog (`pilark_logic` and its modules, the generated register map and DAC
  tables) and `pilark_logic.vlt`, the configuration of its Verilated simulator for the benches
  (only the top module's signals visible through VPI); `rtl/tb/`: its SystemVerilog testbenches
  (reset, decode, PRBS, word order, codes, votes, sequencer, the clock recovery alone and inside
  the logic).
- `flow/`: the logic's flow through the stock OpenROAD-flow-scripts (`run.sh`, `config.mk`,
  `pilark_logic.sdc`, `sta_corner.tcl`) and the layout plot (`plot.py`).
- `signoff/`: `pilark.toml`, the locked `pilark.limits.toml`, `pending`.
- `tests/`: pytest; `tests/cases/` holds test inputs the project writes; `tests/faults/` the
  planted faults (patches).
- `docs/`: the documents listed below, the generated datasheet and doubled-wire study, and plots.
- `Makefile`: the set-up, every bench's make target, the flow, the datasheet (`make signoff` runs CI).
- `.ci/run`: CI's run (set-up, `make test`, `signoff run`, the pending list, its wall and CPU time).

## Further documents

- [Pilark benches](docs/benches.md): the lane's eye and its decision margin, each block bench and
  its cost, the make targets, the power budget, the eyes of the run above.
- [Pilark clock](docs/clock.md): the oscillator (DCO), the clock phases and jitter, the clock
  recovery.
- [Pilark training and statistical eye](docs/training.md): the logic on the model, the noise and
  jitter the model assumes, the statistical eye, the register map.
- [Pilark logic flow and planted faults](docs/flow.md): the logic through the OpenROAD flow, the
  planted faults.
- [Pilark datasheet](docs/datasheet.md) (generated by `make datasheet`) and
  [every row with doubled wire loads](docs/wire2x.md) (generated by `make wire2x`).
- [Electrical conventions between blocks](docs/interfaces.md),
  [the logic's ports, word layout and register map](docs/logic.md),
  [ASAP7 sizing summary](docs/sizing.md), [design failures and their fixes](docs/failures.md),
  [voltage margin scan of the data samplers](docs/margin_scan.md).
- Figures out of reach and the attempts made: [CI time](docs/attempts/ci-time.md),
  [flow time](docs/attempts/flow-time.md), [jitter tolerance at 40 MHz](docs/attempts/cdr-jtol.md),
  [clock phases](docs/attempts/clock-phases.md), [edge rules](docs/attempts/edge-rules.md),
  [sampler linearity](docs/attempts/sampler-linearity.md).
