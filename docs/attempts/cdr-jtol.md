# Clock recovery: jitter tolerance at 40 MHz

The project row `cdr_jtol_40mhz` (signoff/pilark.toml): the sinusoidal jitter the lane tolerates at
40 MHz at an error rate of 1e-6, at least 0.15 UI peak to peak. An estimate, from the logic's clock
recovery closed around the model with the sampling phase as a state (the logic bench's case
`jtol_40mhz`, pilark/logic_bench.py's docstring gives the method): the loop's error transfer
|1 - H| at 40 MHz fitted from the phase of the run's last 20 us, and the model's statistical eye
at 1e-6 at the codes held then (noise 1.7 mV rms, the specification's 8 mV residual offset as a
threshold shift, random jitter the stated 0.5 ps and the loop's own residual phase in quadrature,
the worst slice): A = 2 min(left, right) / |1 - H|.

## Analysis

At 40 MHz (25 ns, 12.5 loop cycles of 2 ns) a bang-bang loop with a delay of several cycles does
not track: |1 - H| is about 1.1 to 1.2, so the tolerance is the eye's own horizontal opening at
1e-6 at the loop's phase. That opening is what the loop's residual phase leaves of it. The
oscillator's period jitter (pilark.stated.DCO_PERIOD_JITTER, 194 fs rms, an estimate) walks the
phase by sqrt(8) x 194 fs = 0.55 ps (0.0088 UI) rms every 2 ns cycle. A bang-bang loop only keeps
up with a walk that its proportional step s per cycle matches, and with a loop delay of D cycles
its limit cycle is about 2 (D + 1) s peak to peak. With s = 2 fine LSB (0.0063 UI a cycle at tt)
and D about 6, that is 0.088 UI peak to peak, 0.025 UI rms: measured 0.026 UI rms. Taken as
Gaussian jitter in the eye at 1e-6 (4.75 sigma) it costs about 0.12 UI a side. To reach 0.15 UIpp
with |1 - H| = 1.18 the eye must keep 0.089 UI a side, which needs the residual phase under about
0.015 UI rms: about half of today's. The two levers are the loop delay (the limit cycle scales
with D + 1) and the oscillator's jitter (a quieter walk allows a smaller step).

## Attempt 1: the loop's gains

Closed-loop runs of the logic bench's cases, stated model, seed 1, one run each (2026-12-20,
`python -m pilark.logic_bench --only ...` and `signoff sim signoff/pilark.toml logic --corner tt`,
10:56 to 11:07 UTC), the oscillator on the stated table with its stated jitter:

| CDR_CTRL kp (Kp) | outcome |
|---|---|
| 2 (1/4 LSB, the reset) | locked, lost the lock at about 25 us on lock_p200_50, the integral drifted (1663 slips by 80 us) |
| 3, 4 | held the phase (0.045, 0.030 UI rms) but cdr_lock_o read 1 for 1 to 77 % of the time |
| 5 (2 LSB) | locked; 0.025 UI rms wander; 40 MHz estimate 0.045 UIpp at 0.15 UIpp of SJ |
| 6 (4 LSB) | locked; 0.032 UI rms wander; 40 MHz estimate 0.054 UIpp at 0.15 UIpp of SJ |

ki 7 read as ki 8. Best: kp 5, ki 8, the 40 MHz estimate at 0.06 UIpp of SJ: |1 - H| 1.18,
0.0675 UIpp. Without the oscillator's jitter (dco_jitter_s 0, 0.15 UIpp of SJ) the estimate read
0.13 UIpp at kp 5 and 0.21 at kp 2: the oscillator's walk is what the loop cannot remove.

The whole curve at kp 5 (the same run): 1 MHz 0.80 UIpp (|1 - H| 0.102, at 0.6 UIpp of SJ),
4 MHz 0.21 (0.398, at 0.1), 10 MHz 0.117 (1.10, at 0.06), 40 MHz 0.0675 (1.18, at 0.06).
