* deser4: CMOS 4:1 deserialiser of one cml2cmos latch output: 4 Gb/s in on a quarter-rate clock
* of the lane (4 GHz, full swing, a clkbuf output), the word frame fr of the shared word-clock
* divider in (circuits/wordclk.sp: fra or frb, 1 GHz), four bits q0..q3 (q0 the earliest) out,
* taken by the logic on the divider's clk1g. Ports: d clk fr q0 q1 q2 q3 vdd vss.
*
* Topology (every flip-flop is one static C2MOS master-slave cell, deser4_ff):
*
*   clk -[IC1]- ckb -[IC2]- ck                          local 4 GHz clock pair (in deser4_in)
*   d -[F0]- s0 -[F1]- s1 -[F2]- s2 -[F3]- s3           shift register on the rising edge of ck
*        (F0 = deser4_in's input stage + deser4_ms, its master keeper and slave)
*   fr -[FR]- f1                                        the frame retimed, falling edge of ck
*   FR.qb -[IP1]- pclkb -[IP2]- pclk                    1 GHz clocks, pclk = not f1
*   P0..P3 on the rising edge of pclk (when the retimed frame falls) take s3, s2, s1, s0 (from
*   the inverted taps sb3..sb0) and drive q0 = s3 (earliest), q1 = s2, q2 = s1, q3 = s0 (latest)
*   from their keeper inverters.
*
* Flip-flop deser4_ff (d ck ckb q qb):
*   master: clocked inverter d -> x1, on while ck is low (pmos gate ck, nmos gate ckb);
*           keeper inverter x1 -> y1 and clocked inverter y1 -> x1, on while ck is high
*   slave:  clocked inverter x1 -> q, on while ck is high; keeper inverter q -> qb and clocked
*           inverter qb -> q, on while ck is low.        q = d (storage node), qb = not d
*   Each clocked inverter (deser4_tinv) has its data devices at the rails and its clock devices
*   next to the output, so an input that moves while it is off shares no charge with the
*   output. The master drives the slave directly, so the skew of ck against ckb (one inverter,
*   IC2) is harmless: in the low-low overlap only pull-ups conduct and in the high-high overlap
*   only pull-downs, and neither carries a new value through both latches.
*   Static rather than dynamic (TSPC, bare C2MOS): the 1 GHz flip-flops hold each state for
*   500 ps, at 85 C, and cost is small (the keepers are 12 of a cell's 20 devices, all 1 fin).
*
* Which clock samples d, and on which edge. The latch output (cml2cmos, bench deser, schematic)
* is not symmetric: it rises about 25 ps after its sampler's clkp edge, while the latch is
* transparent, but falls only when the latch regenerates, 8 ps (tt) to 20 ps (ss) after its clkn
* edge, 125 ps later. Its valid window is therefore about 130 ps of the 250 ps at tt and ss, from
* clkn + 8..20 ps to the next clkp + 25 ps (at ff it falls while transparent, clkp + 75 ps, and the
* window is about 200 ps). The clkn edge itself (rising) samples in the middle of the falling
* transitions: 34 bit errors of 136 at tt in the first run of this bench (docs/failures.md).
* Two later lane phases were tried with the margin search: phase 6 of the latch's clock left 37 ps
* of setup and 109 ps of hold at ss; the rising edge of phase 7 (clkp edge + 218.75 ps, = clkn
* edge + 93.75 ps) puts the window's middle near the sampling instant at tt and ss (table
* below; at ff the window is wider and the setup side longer). So clk is the rising edge of the
* clkbuf outn that rises 7 phases after the latch's clkp: for a latch on clkbuf k (phase pair
* k, k+4), the outn of clkbuf k+3 (mod 8). In the lane, slice s's data and error latches
* (clkbuf 2s) take clkbuf 2s+3's outn (slice s+2's edge clock); its edge latch (clkbuf 2s-1)
* takes clkbuf 2s+2's outn (slice s+1's data clock).
* The frame is retimed on the falling edge of ck, so pclk rises about half a 4 GHz period after
* the shift register moves: P0..P3 sample s0..s3 in the middle of their 250 ps.
*
* Start-up: no reset, and no counter of its own. An earlier cut had a two-flop Johnson counter
* in each deser4: each of the twenty counted from its own power-up state, so each formed its
* words from its own group of four decisions, up to three apart between deser4, while the logic
* takes all twenty on one clock with one layout (Pilark logic, "Input words") and aligns no input
* (Design failures, "deser4: twenty word dividers, each from its own power-up state"). Now one counter, in the shared divider wordclk, makes the word frame, and
* each deser4 retimes it into its own phase (FR): all twenty take decisions 4 k .. 4 k + 3 of
* their slices together whatever state the counter powers up in, and the state only picks k for
* all of them. Which frame a deser4 takes and its timing: circuits/wordclk.sp ("Which deser4 takes
* which frame"): slices a and b on fra, c and d on frb, each retimed 6 to 9 phases after its
* frame's edge. The shift register, FR and P0..P3 are overwritten within eight 4 GHz cycles and
* one word of power-up. The deser bench starts the divider from each of its four states by .ic
* (the one place .ic is used) and compares every word of two deser4 on different phases (slice
* b's data latch on fra, slice c's edge latch on frb) with that layout.
*
* Load on d (what the lane carries): deser4_in's clocked inverter alone, its data devices NIP1
* (pmos_lvt, 2 fins) and NIN1 (nmos_lvt, 1 fin): 3 fins of gate, about 0.15 fF (Cgg 40 to 60 aF a
* fin over the swing, sizing tables at VDS 0.35 V), with the Miller coupling to x1 through them.
* The lane loads each of its twenty latch outputs with one deser4_in (ports d clk x1 ck ckb vdd
* vss: the clock buffer IC1/IC2 and the input stage, so that the lane's clkbufs also carry the
* deser4 clock load) and F0's master keeper on x1 (deser4_inv and deser4_tinv as in deser4_ms;
* pilark.benches.fixtures.deser_loads), without which x1 floats while the input stage is off and the lane's
* operating point failed; the deser bench simulates the whole block.
* Load on clk: IC1's gate, 3 pmos + 2 nmos fins (about 0.27 fF). Load on fr: FR's input clocked
* inverter, 1 pmos + 1 nmos fin.
*
* Sizes (sizing tables of build/sizing, docs/sizing.md "VDS(sat) guidance"; every device LVT,
* l = 21n):
* - Flip-flops: every device 1 fin. A clocked inverter is two fins in series: about half of
*   26.4 uA (nmos, ss, VGS = vdd, VDS 0.35 V) or of 19.7 uA (pmos). Its heaviest node (a storage
*   node with the next clocked inverter, its keeper inverter and a 5-fin clock inverter, about
*   0.6 fF with junctions and {cwire}) moves half of vdd in about 0.6 fF x 0.33 V / 10 uA = 20 ps
*   at ss: well inside the 250 ps period (the flip-flops after F0 see data that settled a
*   half-period or more before their edge), and 1 fin is the smallest device.
* - F0's input stage: pull-up 2 + 2 fins (NIP1, NIP2), pull-down 1 + 1. The setup of F0 is the
*   time x1 needs to rise after d falls (the late, regenerative edge of the latch output): with
*   1 + 1 fins x1 reached only 0.35 V in 34 ps at ss and the keeper pulled it back (margin search
*   at ss, clock 31 ps early: 26 errors of 48 bits); 2 + 2 fins passed at 37 ps early. The
*   pull-down follows d's rising edge, which comes more than 150 ps before the clock: 1 fin.
* - Clock inverters IC1, IC2, IP1, IP2: 3 pmos / 2 nmos fins (59 / 53 uA at ss: balanced
*   edges). ck and ckb each drive about 20 fins of clock-device gates (four in each of the five 4 GHz
*   flip-flops F0..F3 and FR, one more in F0's input stage) plus IC2 on ckb, about 1.4 fF: a
*   half-swing in about 1.4 fF x 0.33 V / 55 uA = 8 ps at ss. pclk and pclkb drive 16 fins
*   (P0..P3) and, pclkb, the next inverter.
* - Outputs q0..q3: the output flip-flops' keeper inverters (1 + 1 fin) drive the logic's input
*   flip-flop (the bench: 2 fins of gate and {cwire}). There is no clkout: the logic's clock is
*   the divider's clk1g, and twenty copies of a 1 GHz output inverter would only cost energy.
* - FR: 1 fin, as the 4 GHz flip-flops: it sees the frame 6 to 9 phases (188 to 281 ps) after the
*   frame's clock edge, less the frame's clock-to-q, and its output drives IP1 alone.
*
* Every device carries its junction areas by the rule of pilark/sizing.py. Every net carries one
* {cwire} to vss, placed in the subcircuit of its forward driver (x1 with the master's input
* stage, ck and ckb in deser4_in, the series nodes of each clocked inverter with it).
*
* Bench figures (deser bench, pilark/benches/deser.py, schematic netlists of cml2cmos, clkbuf,
* deser4 and wordclk in ngspice, working tree, 2026-12-19/20; plain runs `signoff sim
* signoff/pilark.toml deser --corner C`, one ngspice run a start state, one after the other):
* slice b's data latch (deser4 on clkbuf 5, frame fra) and slice c's edge latch (clkbuf 6, frb)
* on one symbol stream, the divider from each of its four start states by .ic, 9 words a state
* (00:32 to 00:50 UTC; CPU of the whole bench, its four ngspice runs one after the other).
*   corner  bit errors  misaligned words  energy a decision  divider a word  q after clk1g   CPU
*   tt      0 of 288    0 of 36           5.07 fJ            13.4 fJ         458 to 683 ps   444 s
*   ss      0 of 288    0 of 36           4.57 fJ            11.6 fJ         465 to 690 ps   328 s
*   ff      0 of 288    0 of 36           6.01 fJ            15.9 fJ         453 to 678 ps   515 s
*   (latency 3 decisions at every corner and start state; the divider held each start state and
*   counted (a Johnson cycle); energy: each deser4's own supply over 8 whole 1 GHz periods of each
*   run, 4 decisions a period, mean of the two deser4 and the four runs, so about 20 / 18 / 24 uW
*   a deser4 at 4 Gb/s, and the divider's own supply, its loads included; q after clk1g: when the
*   outputs of all twenty change after the rising edge of clk1g, from the two simulated, each other
*   phase by its offset (identical cells): a clk1g edge takes the word that settled that much less
*   than 1 ns before it and holds until the earliest change after it.)
*   With the divider's third flop (clk500, circuits/wordclk.sp; the same bench, working tree,
*   2026-12-22, 19:59 to 20:02 UTC, tt / ss / ff): bit errors and misaligned words as above, the
*   divider 16.5 / 14.3 / 19.6 fJ a word, q after clk1g 457.8 to 681.8 / 465.7 to 689.6 / 452.8 to
*   677.2 ps (clk1g leaves 3.3 to 5.3 ps later, D3's clock gates on the counter's clock); the
*   margins at ss with it (20:10 to 20:15 UTC): frame setup 78.1, frame hold 91.8, data setup
*   68.4, data hold 82.0 ps.
*   Margins at ss (`signoff sim benches/deser.toml deser_margins --corner ss`, `make deser`'s
*   configuration, the first start state, 6 words a run, bisection to 2 ps, each within 2 ps below
*   the edge found; run on the deck before its last changes: the trapezoidal rule, a 5 ps step and
*   no wire on the bench's phase nodes; Gear against the trapezoidal rule moved crossings by 1.7 ps
*   or less where compared, pilark/benches/deser.py):
*     frame setup 80.1 ps (the divider's clock later: slice c's edge deser4 on frb fails first),
*     frame hold 91.8 ps (earlier: slice b's data deser4 on fra), data setup 62.5 ps and data hold
*     78.1 ps (the deser4s' and the divider's clocks together earlier and later against their
*     latches); 32 runs, 783 s wall, 2077 s CPU on four processes. With the divider on clkbuf 2's
*     outn (the first cut) the frame margins were 17.6 ps setup and 154.3 ps hold
*     (circuits/wordclk.sp, "Why clkbuf 0"). The earlier single-deser4 bench gave data margins of
*     82.0 / 74.2 ps at tt, 66.4 / 80.1 ps at ss and 138.7 / 70.3 ps at ff (shift register and
*     input stage unchanged since).
*   Latch output d against the latch's clkn edge (the earlier single-deser4 bench): tt rises at
*   +149 ps (clkp + 24) and falls at +8 ps; ss rises at +148 to +174 ps and falls at +20 ps; ff
*   falls at +200 ps (clkp + 75, while transparent) and rises at +150 ps. The deser4's clk rises
*   at +92 ps at every corner.
*   Time step: 4 ps largest step, behavioural clock phases (no breakpoints), Gear; a 2 ps step was
*   not compared on this deck (the earlier deck, with PULSE phases, moved no crossing by more than
*   1.0 ps and the energy by 0.5 % against 2 ps at tt).

* clocked inverter: y = not a while en is high (enb low); off otherwise
.subckt deser4_tinv a y en enb vdd vss
NP1 tp a vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NP2 y enb tp vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NN2 y en tn vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NN1 tn a vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
CWP tp vss {cwire}
CWN tn vss {cwire}
.ends deser4_tinv

* 1-fin inverter
.subckt deser4_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NN y a vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
.ends deser4_inv

* clock inverter, 3 pmos / 2 nmos fins
.subckt deser4_ckinv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=149e-9 pdej=149e-9
NN y a vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
.ends deser4_ckinv

* the first stage that d sees: the local clock buffer and F0's master input stage
* (d drives the gates of NIP1 and NIN1 only: two pmos fins and one nmos fin)
.subckt deser4_in d clk x1 ck ckb vdd vss
XIC1 clk ckb vdd vss deser4_ckinv
XIC2 ckb ck vdd vss deser4_ckinv
* clocked inverter d -> x1, on while ck is low; its pull-up 2 + 2 fins (see the header: setup)
NIP1 tp d vdd vdd pmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NIP2 x1 ck tp vdd pmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NIN2 x1 ckb tn vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NIN1 tn d vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
CWP tp vss {cwire}
CWN tn vss {cwire}
CWX x1 vss {cwire}
CWC ck vss {cwire}
CWB ckb vss {cwire}
.ends deser4_in

* a flip-flop's master keeper and slave; x1 is the master's storage node
* (the master latches while ck is high; the slave is transparent while ck is high)
.subckt deser4_ms x1 ck ckb q qb vdd vss
XMI x1 y1 vdd vss deser4_inv
XMK y1 x1 ck ckb vdd vss deser4_tinv
XSI x1 q ck ckb vdd vss deser4_tinv
XSO q qb vdd vss deser4_inv
XSK qb q ckb ck vdd vss deser4_tinv
CWY y1 vss {cwire}
CWQ q vss {cwire}
CWQB qb vss {cwire}
.ends deser4_ms

* static C2MOS master-slave flip-flop on the rising edge of ck: q = d, qb = not d
.subckt deser4_ff d ck ckb q qb vdd vss
XI d x1 ckb ck vdd vss deser4_tinv
XMS x1 ck ckb q qb vdd vss deser4_ms
CWX x1 vss {cwire}
.ends deser4_ff

.subckt deser4 d clk fr q0 q1 q2 q3 vdd vss
* F0: input stage (with the local clock buffer) and its master keeper and slave
XIN d clk x1 ck ckb vdd vss deser4_in
XF0 x1 ck ckb s0 sb0 vdd vss deser4_ms
* shift register on the rising edge of ck
XF1 s0 ck ckb s1 sb1 vdd vss deser4_ff
XF2 s1 ck ckb s2 sb2 vdd vss deser4_ff
XF3 s2 ck ckb s3 sb3 vdd vss deser4_ff
* word clock: the shared frame fr (wordclk's fra or frb) retimed on the falling edge of ck
* (clock pins swapped)
XFR fr ckb ck f1 fb1 vdd vss deser4_ff
* 1 GHz clocks: pclk = not f1 (the output register takes s0..s3 when the retimed frame falls)
XIP1 fb1 pclkb vdd vss deser4_ckinv
XIP2 pclkb pclk vdd vss deser4_ckinv
* output register on the rising edge of pclk: from the inverted taps, so q = the tap's bit
XP0 sb3 pclk pclkb pn0 q0 vdd vss deser4_ff
XP1 sb2 pclk pclkb pn1 q1 vdd vss deser4_ff
XP2 sb1 pclk pclkb pn2 q2 vdd vss deser4_ff
XP3 sb0 pclk pclkb pn3 q3 vdd vss deser4_ff
CWPB pclkb vss {cwire}
CWPC pclk vss {cwire}
.ends deser4
