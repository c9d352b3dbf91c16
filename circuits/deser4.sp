* deser4: CMOS 4:1 deserialiser of one cml2cmos latch output: 4 Gb/s in on a quarter-rate clock
* of the lane (4 GHz, full swing, a clkbuf output), four bits q0..q3 (q0 the earliest) and their
* 1 GHz clock clkout out. Ports: d clk q0 q1 q2 q3 clkout vdd vss.
*
* Topology (every flip-flop is one static C2MOS master-slave cell, deser4_ff):
*
*   clk -[IC1]- ckb -[IC2]- ck                          local 4 GHz clock pair (in deser4_in)
*   d -[F0]- s0 -[F1]- s1 -[F2]- s2 -[F3]- s3           shift register on the rising edge of ck
*        (F0 = deser4_in's input stage + deser4_ms, its master keeper and slave)
*   D1 -> D2 -> (inverted) -> D1                        2-flop Johnson counter, falling edge of ck
*   D1.qb -[IP1]- pclkb -[IP2]- pclk -[IO]- clkout      1 GHz clocks
*   P0..P3 on the rising edge of pclk take s3, s2, s1, s0 (from the inverted taps sb3..sb0) and
*   drive q0 = s3 (earliest), q1 = s2, q2 = s1, q3 = s0 (latest) from their keeper inverters.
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
* The divider runs on the falling edge of ck, so pclk rises about half a 4 GHz period after the
* shift register moves: P0..P3 sample s0..s3 in the middle of their 250 ps. clkout is the inverse
* of pclk: q0..q3 change after pclk rises and clkout rises 500 ps later, in the middle of the
* word, where the logic captures it (docs/logic.md: on clkout's rising edge).
*
* Start-up: no reset. All four states of the Johnson counter (D1 D2 = 00, 10, 11, 01) lie on its
* one cycle, so it counts from whatever state it powers up in; the shift register and P0..P3 are
* overwritten within eight 4 GHz cycles. The power-up state only picks which four consecutive bits
* form a word, and the logic aligns words itself (docs/logic.md, input words). The deser bench
* powers the cell up from 0 V with the clocks running and sets no .ic; its --margins and
* --start-states runs also start the divider from each of the four states by .ic (the one place
* .ic is used: to show that every start state counts) and check that it counts at 1 GHz from each.
*
* Load on d (what the lane carries): deser4_in's clocked inverter alone, its data devices NIP1
* (pmos_lvt, 2 fins) and NIN1 (nmos_lvt, 1 fin): 3 fins of gate, about 0.15 fF (Cgg 40 to 60 aF a
* fin over the swing, sizing tables at VDS 0.35 V), with the Miller coupling to x1 through them.
* The lane loads each of its twenty latch outputs with one deser4_in (ports d clk x1 ck ckb vdd
* vss: the clock buffer IC1/IC2 and the input stage, so that the lane's clkbufs also carry the
* deser4 clock load) and F0's master keeper on x1 (deser4_inv and deser4_tinv as in deser4_ms;
* pilark.bench.deser_loads), without which x1 floats while the input stage is off and the lane's
* operating point failed; the deser bench simulates the whole block.
* Load on clk: IC1's gate, 3 pmos + 2 nmos fins (about 0.27 fF).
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
* - Clock inverters IC1, IC2, IP1, IP2, IO: 3 pmos / 2 nmos fins (59 / 53 uA at ss: balanced
*   edges). ck and ckb each drive about 24 fins of clock-device gates (four in each of the six 4 GHz
*   flip-flops, one more in F0's input stage) plus IC2 on ckb, about 1.6 fF: a half-swing in
*   about 1.6 fF x 0.33 V / 55 uA = 10 ps at ss. pclk and pclkb drive 16 fins (P0..P3) and the
*   next inverter.
* - Outputs q0..q3: the output flip-flops' keeper inverters (1 + 1 fin) drive the logic's input
*   flip-flop (the bench: 2 fins of gate and {cwire}); clkout: IO.
*
* Every device carries its junction areas by the rule of pilark/sizing.py. Every net carries one
* {cwire} to vss, placed in the subcircuit of its forward driver (x1 with the master's input
* stage, ck and ckb in deser4_in, the series nodes of each clocked inverter with it).
*
* Bench figures (deser bench, pilark/deser_bench.py, schematic netlists in ngspice, 2026-12-19,
* `signoff sim` of a configuration with the bench; the plain run is the sign-off bench `deser`,
* margins and start states from its --margins and --start-states runs, now `make deser`,
* benches/deser.toml):
*   corner  bit errors  bits     energy        setup margin  hold margin  plain run wall time
*   tt      0           132      5.51 fJ/bit   82.0 ps       74.2 ps      89 s
*   ss      0           132      4.98 fJ/bit   66.4 ps       80.1 ps      76 s
*   ff      0           132      6.51 fJ/bit   138.7 ps      70.3 ps      66 s
*   ss, every {cwire} doubled (--at cwire=3e-16): 0 errors of 132, 6.60 fJ/bit (margins not run).
*   (latency 3 bits at every corner; energy: deser4's own supply over 32 whole 1 GHz periods with
*   its load, 4 bits a period, so about 22 / 20 / 26 uW at 4 Gb/s; margins: the largest shift of
*   the deser4's clock, earlier for setup and later for hold, with no error in 48 bits at the
*   plain run's latency and word alignment, by bisection: each within 2 ps below the edge found.)
*   Latch output d against the latch's clkn edge: tt rises at +149 ps (clkp + 24) and falls at
*   +8 ps; ss rises at +148 to +174 ps and falls at +20 ps; ff falls at +200 ps (clkp + 75,
*   while transparent) and rises at +150 ps. The deser4's clk rises at +92 ps at every corner.
*   The divider powered up in state 01 (D1 D2) at tt, ss and ff, and counted from each of the
*   four states set by .ic at tt, ss and ff (start-state decks of the bench).
*   Time step: the deck's 5 ps largest step moved no crossing of d, the clocks, q0 or clkout by
*   more than 1.0 ps and the energy by 0.5 % against a 2 ps step (tt), and halved the run time.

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

.subckt deser4 d clk q0 q1 q2 q3 clkout vdd vss
* F0: input stage (with the local clock buffer) and its master keeper and slave
XIN d clk x1 ck ckb vdd vss deser4_in
XF0 x1 ck ckb s0 sb0 vdd vss deser4_ms
* shift register on the rising edge of ck
XF1 s0 ck ckb s1 sb1 vdd vss deser4_ff
XF2 s1 ck ckb s2 sb2 vdd vss deser4_ff
XF3 s2 ck ckb s3 sb3 vdd vss deser4_ff
* 2-flop Johnson counter on the falling edge of ck (clock pins swapped)
XD1 db2 ckb ck d1 db1 vdd vss deser4_ff
XD2 d1 ckb ck d2 db2 vdd vss deser4_ff
* 1 GHz clocks
XIP1 db1 pclkb vdd vss deser4_ckinv
XIP2 pclkb pclk vdd vss deser4_ckinv
XIO pclk clkout vdd vss deser4_ckinv
* output register on the rising edge of pclk: from the inverted taps, so q = the tap's bit
XP0 sb3 pclk pclkb pn0 q0 vdd vss deser4_ff
XP1 sb2 pclk pclkb pn1 q1 vdd vss deser4_ff
XP2 sb1 pclk pclkb pn2 q2 vdd vss deser4_ff
XP3 sb0 pclk pclkb pn3 q3 vdd vss deser4_ff
CWPB pclkb vss {cwire}
CWPC pclk vss {cwire}
CWO clkout vss {cwire}
.ends deser4
