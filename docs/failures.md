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
net `vsup` (pilark/spice.py, `tie`); a one-level bench was never affected.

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

## Slow corner: one wrong decision from a slow sampler (open)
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
