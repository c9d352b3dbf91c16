# Pilark: electrical conventions between blocks

These are the levels and loads that every block is designed to, so that each block can be
designed and benched on its own and still fit the lane. Figures are at the typical corner
(tt, 0.7 V, 25 C) unless said otherwise; the blocks must keep working at ss (0.665 V, 85 C) and
ff (0.735 V, 0 C).

## Supplies, bias and devices
- One supply `vdd` (0.7 V nominal) and `vss`. Every block ends its port list with `vdd vss`.
- `vbn`: the NMOS tail bias, made by `bias` from the bench's reference current. Its design
  point: about 10 uA per fin in an nmos_lvt whose drain sits 0.1 V or more above `vss`
  (vbn is about 0.42 V at tt). Every tail current in the design is a number of such fins, so
  currents track across corners. A DAC bit is a binary-weighted group of tail fins (gate `vbn`)
  in series with a switch of the same fin count (gate = the CMOS bit), switch next to `vss`.
- `vcm`: the termination's common mode, also made by `bias` (`bias iref vbn vcm vdd vss`).
- Devices: LVT (`nmos_lvt`, `pmos_lvt`) everywhere in the speed path, l = 21n. Each device
  carries its junction areas `asej adej psej pdej` from its fin count by the rule of
  `pilark/sizing.py` (`python -m pilark.sizing --junction N` prints the string). Each local net
  carries `{cwire}` to `vss`; every on-chip resistor is written `{R*rscale}` and every on-chip
  capacitor `{C*cscale}`.

## Signals
- Data path (CTLE out, summer out): CML, common mode 0.55 V to 0.62 V, linear swing up to about
  +-0.15 V per side. The sampler's input pair needs a common mode of at least 0.52 V at tt.
- Sampler and latch CML outputs (`cml_sampler` outp/outn, the mux inputs, the FIR inputs of the
  next slice): high about vdd, low about vdd - 0.33 V when latched (0.3 V or more differential).
- Clocks: full swing. The bench phases are 0 to vdd, 4 GHz, with the 10-90 % edge (12 ps) of a
  15 ps trapezoid (behavioural sources, `pilark.benches.fixtures.clock_source`, which set no breakpoints), through
  50 ohm; `clkbuf` turns one phase pair into complementary full-swing clocks (outp = inp's
  polarity) that drive the clock switches of the samplers, latches and mux. A CML block's clock
  switch is an nmos_lvt in triode when on (gate at vdd) and off with its gate at vss.
- DAC bits and `cal`: static CMOS levels (0 or vdd), bit 0 the LSB. In the lane the bits are tied
  to `vdd` or `vss`.

## Clock phases and slices
Phase k of 8 is the 4 GHz clock delayed by k x 31.25 ps. The data clock of slice s is
(phase 2s, phase 2s+4); its edge clock is (phase 2s-1, phase 2s+3) (mod 8). A sampler tracks while
its `clkp` is low and latches (holds its decision) while `clkp` is high, so slice s decides at
the rising edge of phase 2s and holds for two UI. Slice s decides symbols 4m + s.

## Loads (what the next stage presents)
- `summer` output: five `cml_sampler` inputs (each the summing stage's nmos_lvt input pair,
  24 fins per side) plus wire.
- `cml_sampler` output: its `cml2cmos` input, the three FIR pairs of the next slice's five
  samplers where it is a data sampler (4 fins per device each), and one `iir_mux` input pair.
- `clkbuf` output (data clock): five samplers' clock switches (40 fins on clkp and 40 on clkn
  per sampler, the track-and-latch stage; the summing stage, the FIR and the threshold DAC are
  not clocked), five `cml2cmos` clocks, on outn the five `deser4` clock inputs (their local clock
  inverters, in `deser4_in`), and one of the mux's window switches (48 fins on the
  second level's pins ckap, ckcp, ckan, ckcn; 36 on the first level's ckbp, ckdn, ckdp, ckbn).
  clkbuf was sized for the first cut's load (64 and 32 fins per sampler, 24 per mux pin);
  benches/clkbuf_tran.sp now carries the present load (figures in circuits/clkbuf.sp).
- `cml2cmos` output: its `deser4` input (`deser4_in`: the first clocked inverter and the local
  clock inverters) plus wire. The lane carries `deser4_in` on every latch output, on its own
  supply; the rest of `deser4` is proven by the `deser` bench.
- `wordclk` (the word-clock divider that the twenty `deser4` share; ports `clk fra frb clk1g
  clk500 vdd vss`): its clock is clkbuf 0's outn, where it adds its local clock pair
  (`wordclk_ckinv` IC1 and IC2, 3 + 2 fins of gate on the clkbuf; everything else of the cell,
  the 500 MHz flop included, hangs on that local pair); the lane carries that pair on clkbuf 0's
  outn, on the deser supply (pilark.benches.lanerun.wordclk_load). `fra` goes to the ten `deser4`
  of slices a and b, `frb` to the ten of slices c and d (each `deser4`'s `fr` input, its 1-fin
  retiming flip-flop), `clk1g` is the logic's `clk_1g_i` and `clk500` the logic's `clk_i`:
  full-swing CMOS (0 / vdd), each from a 3 pmos / 2 nmos-fin driver into one clock input of the
  logic and its wire; every other rise of `clk1g` is a rise of `clk500`, within 0.03 ps at the
  divider's outputs at every corner (circuits/wordclk.sp, "The logic's 500 MHz"; row
  deser_clk500_skew at most 10 ps). `deser4`'s ports are `d clk fr q0 q1 q2 q3 vdd vss`: its
  own divider and clkout are gone (circuits/deser4.sp, "Start-up").
- `dco` (the oscillator of the coming clock recovery; ports `ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 c0 c1
  c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 vdd vss`): the eight ring nodes are the eight quarter-rate
  phases, full-swing CMOS (0 / vdd), phase `k` 45 degrees after phase `k - 1`; each drives the
  `inp` or `inn` of one `clkbuf` (phase pair `k` is phases `k` and `k + 4`) plus `{cwire}` of
  route. `c0..c5` (coarse) and `f0..f7` (fine) are static CMOS code bits; a set bit lowers the
  frequency (circuits/dco.sp). They are `pilark_logic`'s `dco_coarse_o[k]` (`c_k`) and
  `dco_fine_o[k]` (`f_k`), registered outputs on `clk_i` (docs/logic.md, "Clock recovery
  (pilark_cdr)"); no bench connects them to the `dco` yet. Benched by `dco` (pilark/benches/dco.py) with the eight clkbufs and
  their lane load; the lane still runs on the bench's phases.

## Reference clock and frequency acquisition (pilark_logic)
- Port `refclk_i` (input of `pilark_logic`, 1 bit): a reference clock asynchronous to the logic,
  nominal 156.25 MHz, full-swing CMOS level. The logic samples it on rising edges of `clk_1g_i`
  (the oscillator divided by 4) through two flops (`pilark_fll`); nothing else reads it. A bench
  may change it at any time; the bench of the logic changes it on the falling
  edges of `clk_1g_i` as floor(2 f_ref t) mod 2, t the receiver's elapsed time (the sum of the
  oscillator's periods at its codes).
- With no register written after the reset, the clock recovery acquires the frequency from the
  reference (a coarse search, then a fine search on the count error), hands over to the bang-bang
  loop, and `cdr_lock_o` rises only once the phase loop is quiet and a frequency window after the
  handover read within the tolerance. Acquisition time (reset to handover): 11.40 us of the
  oscillator's time on tables like the stated ring's at tt, ss and ff, the windows being set by
  the reference (19.5 us where a coarse boundary step is needed); `cdr_lock_o` 13.99 us from the
  reset (module bench; docs/logic.md, "Frequency acquisition (pilark_fll)"). The sequencer's
  wait for the lock starts at the trim's end and times out 16,384 cycles (32.77 us) later at the reset ref_cnt, scaled with the acquisition's windows (docs/logic.md).
- Registers (pilark/logic/regmap.py is the table; reset values are the working ones on the lane's
  own oscillator; on the bench's phases CDR_CTRL.en is written, below):
  - CDR_FREQ (0x0E, rw): `ref_cnt` [7:0] reset 32, the expected count of `clk_1g_i` cycles in
    `ref_div` reference periods (32 for 156.25 MHz and a 4 GHz oscillator); `ref_div` [11:8]
    reset 5; `acq_off` [12] reset 0 (1: no acquisition, the loop starts from CDR_CODE as before
    and the lock ignores the frequency monitor); `mon_tol` [15:13] reset 1, the monitor's
    tolerance (held in ppm at every count: docs/logic.md, "Frequency acquisition (pilark_fll)").
    A write with `ref_cnt` below 16 or above 6.4 `ref_div` (a target over 4 GHz with the 156.25
    MHz reference; `ref_div` 0 to 2 at any count) is refused whole: CDR_FREQ keeps its value and
    CDR_FOUND.refused is set (rtl/pilark_cdr_regs.sv, "Bound").
  - CDR_FOUND (0x1E, ro): `coarse` [5:0], `fine` [13:6]: the codes the acquisition found (reset
    63 and 255, the slowest code); `refused` [14]: the last CDR_FREQ write was refused; `floor`
    [15]: a forced coarse code below 32 is held at 32.
  - CDR_FERR (0x1F, ro): `err` [11:0] the last window's count error (count - expected, two's
    complement, clamped to -2048..2047), `state` [14:12] (0 off, 1 coarse search, 2 fine search,
    3 found, waiting for the loop, 4 tracking with the monitor), `freq_ok` [15] (the last monitor
    window within `mon_tol`).
  - CDR_CTRL's reset is kp 5, ki 8 and CDR_CODE's coarse 63, fine_start 255: nothing needs
    writing on the lane's own oscillator. On the bench's phases (a fixed clock, the lane as
    shipped) write CDR_CTRL.en 0 after the reset: with en 1 the sequencer stops in its wait
    (FAIL.to_cdr) and no code settles. CDR_CODE is used only with CDR_FREQ.acq_off 1 or
    CDR_CTRL.en 0 (a forced code); a forced coarse code below 32 is held at 32, the stated ff
    table's fastest coarse code under the logic's timed clock (rtl/pilark_cdr.sv, "Bound"), so a forced code reaches 4 GHz at ff
    only (3.20 / 2.39 GHz at most at tt / ss).
