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
pulse-response model, as marked; no layout exists. The run that made them: `make lane`
(`signoff sim signoff/pilark.toml lane --corner tt`), 2026-12-18, on the sources of this
repository as committed with this table. The lane compared 138 symbols (276 bits) of PRBS7 after
settling; ngspice's devices are silent in transient (no noise, no jitter), so this is no
error-rate figure: it shows that the decisions are right on the data simulated.

| Figure | Corner | Value | Source | Specification |
|---|---|---|---|---|
| Symbol errors, PRBS7 at 16 GBd | tt | 0 of 138 symbols | transistors, lane run | 0 over at least 127 |
| Channel insertion loss at 8 GHz (ngspice .ac of the simulated netlist, pads excluded) | all | 10.16 dB | channel netlist | at least 10 dB |
| Smallest DFE-conditioned eye height (worst of 3 eyes and 4 slices) | tt | 61.1 mV | transistors, lane run | at least 25 mV at ss |
| The same eye, width | tt | 0.54 UI | transistors, lane run | at least 0.30 UI at ss |
| Energy per bit (lane supply; deserialiser and logic not built yet) | tt | 0.54 pJ/bit | transistors, lane run | at most 1.4 pJ/bit |
| Model's smallest eye height | tt | 71.6 mV (17.3 % above the lane) | model | within 20 % |
| IIR time constant range (R and C codes) | tt | 18.6 to 262.5 ps | transistors, lane bench's .ac | 40 to 300 ps at ss |

The slow and fast corners run in CI (`signoff run`); their figures are printed there and stand
in `signoff/pending` until met. Rows not built yet (the logic, the mismatch, side-sampler,
deserialiser, IIR and wire-load benches, the training on the model) are listed in
`signoff/pending` with their reasons.

![channel loss](docs/channel_loss.png)

![tt eye](docs/eye_tt.png)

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
at one corner takes about 25 minutes on one core (one thread per ngspice run; the front-end .ac
runs go four at a time, `PILARK_JOBS`). Tools used as installed on this kind of machine: ngspice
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
