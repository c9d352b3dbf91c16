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
