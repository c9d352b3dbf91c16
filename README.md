# Pilark

Pilark is a 32 Gb/s PAM4 receive slice (16 GBd, quarter-rate clocking) for the host-facing
electrical input of an optical module, designed at transistor level on the ASAP7 predictive
FinFET kit at 0.7 V (5 % either way, 0 to 85 C). It takes Gray-coded PAM4 from the pads through a
100 ohm termination and a source-degenerated CTLE into four quarter-rate slices; each slice has a
CML summer that subtracts an IIR tap and five CML samplers (three data, one error, one edge) with
an embedded first-post-cursor FIR tap and a threshold DAC, followed by CML-to-CMOS latches. A
full-rate current-mode 4:1 mux re-serialises the twelve data decisions into a tunable RC load to
make the IIR tap. The equaliser is the one-tap FIR plus IIR DFE of Roshan-Zamir et al., "A
56-Gb/s PAM4 Receiver With Low-Overhead Techniques for Threshold and Edge-Based DFE FIR- and
IIR-Tap Adaptation in 65-nm CMOS", IEEE Journal of Solid-State Circuits, 2019 (Sections II to IV).
Nothing is drawn: the circuits are hand-written SPICE simulated in ngspice with junction areas and
estimated wire loads; a NumPy pulse-response model (`pilark/model.py`) is fitted to block benches
at each corner.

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
                    CMOS outputs (deser4 and the logic: not built yet)
 bench: 8 phases (4 GHz, 45 degrees apart, 0/vdd, 50 ohm) --> clkbuf x8 --> samplers, latches, mux
 bench: 20 uA reference --> bias --> vbn (every tail), vcm (termination centre tap)
```

## Results

Every figure below is from ngspice runs of the schematic netlists (transistors) or from the
pulse-response model, as marked; no layout exists. The run that made them: `signoff run
signoff/pilark.toml` (the lane bench at tt, ss and ff), 2026-12-18, on the circuits and the lane
bench of this repository as committed with this table. At each corner the lane compared 130
symbols (260 bits) of PRBS7 after 12 symbols of settling; ngspice's devices are silent in
transient (no noise, no jitter), so no error rate follows from it: it shows whether the decisions
are right on the data simulated. Corners, as the locked limits define them: tt 0.70 V 25 C; ss 0.665 V 85 C, resistors
+20 %, capacitors +10 %; ff 0.735 V 0 C, resistors -20 %, capacitors -10 %.

| Figure | tt | ss | ff | Source | Specification |
|---|---|---|---|---|---|
| Symbol errors, PRBS7 at 16 GBd, of 130 compared | 0 | 1 (symbol 129) | 0 | transistors, lane run | 0 at every corner, over at least 127 |
| Channel insertion loss at 8 GHz (ngspice .ac of the simulated netlist, pads excluded) | 10.16 dB | 10.16 dB | 10.16 dB | channel netlist | at least 10 dB |
| Smallest DFE-conditioned eye height (worst of 3 eyes and 4 slices) | 60.7 mV | 64.9 mV | 52.3 mV | transistors, lane run | at least 25 mV at ss |
| The same eye, width | 0.54 UI | 0.54 UI | 0.55 UI | transistors, lane run | at least 0.30 UI at ss |
| Energy per bit (lane supply; deserialiser and logic not built yet) | 0.54 pJ/bit | 0.41 pJ/bit | 0.67 pJ/bit | transistors, lane run | at most 1.4 pJ/bit at tt |
| Model's smallest eye height (its error against the lane's) | 71.6 mV (18.0 %) | 77.3 mV (19.1 %) | 62.1 mV (18.9 %) | model | within 20 % at every corner |
| IIR time constant range over the R and C codes | 18.6 to 262.5 ps | 23.8 to 329.8 ps | 14.0 to 194.6 ps | transistors, the lane bench's .ac | 40 to 300 ps at ss (block bench) |

The one error at ss is open (`signoff/pending`): slice b's bottom data sampler decided 1 on a
level-0 symbol whose DFE-conditioned input was 28 mV below its threshold. A rerun of the ss lane
deck that also saved the samplers' outputs showed why: at ss the sampler's tracked output was only
about 20 mV at its edge, slice a's bottom sampler (the FIR input of slice b) took about 70 ps to
regenerate, and slice b went to the wrong side while the next symbol's input rose steeply (most
likely fed through its track pair); the eye at the
summer output is not what failed (docs/failures.md).
The model reads about 18 % above the lane at every
corner, close to the 20 % bar: it is linear, and the CTLE's block bench shows 17 to 25 %
compression of a full-swing input at the R code the lane uses, which the model does not carry. Rows not built yet (the logic, the mismatch, side-sampler, deserialiser, IIR
and wire-load benches, the training on the model) are listed in `signoff/pending` with their
reasons.

![channel loss](docs/channel_loss.png)

![tt eye](docs/eye_tt.png)

The eye above is slice a's sampler input (the summer output minus the first-tap weight times the
previous symbol) from the tt lane run of the same `signoff run`, on the schematic netlists: the
33 symbols of slice a among those compared, coloured by the level sent
(`python -m pilark.plots eye`, from the waveform the lane bench keeps in its run folder).

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). It judges what the
project builds against the locked rows of the specification (`signoff/pilark.limits.toml`,
included by `signoff/pilark.toml`); the project writes no check of its own for what it checks.
Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`), which CI prints.

## Set-up and use

    make test     # installs the Python packages (build/venv) and runs the tests
    make lane     # runs the transistor lane at the typical corner through signoff and prints its figures

`make` builds everything from source (Python environment, the channel netlist, the gm/ID sizing
tables in `build/sizing`); `make signoff` runs the whole sign-off as CI does (`.ci/run`). The lane
at one corner takes about 12 to 16 minutes: its transient runs on one thread for 10 to 14 minutes,
after the front-end .ac runs, four at a time (`PILARK_JOBS`); `signoff run` runs the three corners
side by side, and the whole of CI takes about 20 minutes on 8 cores. Tools used as installed on this kind of machine: ngspice
with the ASAP7 OSDI model (`$PDK_ROOT/asap7`), `signoff`, Python 3.11; Python packages from
`requirements.txt` (NumPy, SciPy, Matplotlib, scikit-rf, pytest), all served by the registry.

## Codes the lane used (tt)

Picked by the pulse-response model in the lane bench from the block benches of the same corner
(the logic's sequencer takes this over later; the lane prints `codes_from_logic = 0`):
CTLE rd = 7, cd = 4; FIR tap code 10 in every slice (12.1 mV per unit of 2L-3); IIR amplitude
code 53 (34.7 mV at the summer output), R code 4, C code 5 (125.7 ps); data thresholds -27, 0,
+27 (two thirds of the 121 mV outer level); error sampler at the outer level; edge sampler at 0.
Sampling instant 1763.8 ps after a symbol's start at the transmitter.

## Power budget

The specification allows 1.4 pJ/bit at 32 Gb/s: 44.8 mW for the slice, clock buffers included and
synthesised logic excluded. Budget per block, and the first cut's figure from its block bench at
tt (block benches in `benches/`; the lane's total is measured from its supply):

| Block | Count | Budget (mW, all instances) | First cut at tt |
|---|---|---|---|
| rx_term | 1 | 0 | 0 (passive) |
| ctle | 1 | 4.0 | 2.0 mW (2.89 mA) |
| summer | 4 | 6.0 | 4.1 mW (1.46 mA each) |
| cml_sampler | 20 | 12.0 | 5.3 mW (0.38 mA each with codes 0; the DAC currents add) |
| cml2cmos | 20 | 5.0 | about 2.5 mW (about 0.18 mA each, from its sampler bench) |
| iir_mux | 1 | 1.5 | set by its amplitude code |
| clkbuf | 8 | 4.0 | 1.0 mW (0.18 mA each at 4 GHz) |
| bias | 1 | 0.3 | 0.07 mW |
| deser4 | 20 | 6.0 | not built yet |
| margin | | 6.0 | |
| **total** | | **44.8** | lane: 17.2 mW (0.54 pJ/bit), measured |

## Layout of the repository

- `circuits/`: one leaf block a file (`rx_term`, `ctle`, `summer`, `cml_sampler`, `cml2cmos`,
  `iir_mux`, `clkbuf`, `bias`) and the levels `rx_slice.sp`, `rx_lane.sp`.
- `benches/`: block bench decks (plain ngspice, cells supplied by the sign-off tool).
- `pilark/`: the Python package: `channel` (scikit-rf RLGC model and its SPICE form), `tx` (bench
  transmitter), `pam4`, `measure` (eye, symbol comparison, energy), `model` (pulse-response
  model), `spice` (ngspice runner), `lane` (the lane bench), `sizing` (gm/ID tables), `plots`.
- `tests/`: pytest; `tests/cases/` holds test inputs the project writes.
- `signoff/`: `pilark.toml`, the locked `pilark.limits.toml`, `pending`.
- `docs/`: `interfaces.md` (levels and loads between blocks), `sizing.md`, `failures.md`, plots.
