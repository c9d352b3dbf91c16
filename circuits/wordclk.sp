* wordclk: the word-clock divider shared by the twenty deser4 of the lane. One 4 GHz clock in (a
* clkbuf outn, full swing), two 1 GHz frames out to the deser4 (fra, frb), the logic's 1 GHz
* clock clk1g (pilark_logic's clk_1g_i) and its 500 MHz clock clk500 (pilark_logic's clk_i), which
* rises with every other rise of clk1g. Ports: clk fra frb clk1g clk500 vdd vss.
*
* Why a shared divider. Each deser4 forms a word from four consecutive decisions of its latch, and
* pilark_logic takes all twenty words on one clock with a fixed layout (Pilark logic, "Input
* words": symbol i of a word is slice i mod 4's decision i div 4). With a divider in every deser4,
* each started in its own power-up state and the twenty words were taken from groups of four
* decisions up to three apart (Design failures, "deser4: twenty word dividers, each from its own
* power-up state"). Here one Johnson counter makes the word frame
* and every deser4 only retimes it into its own clock phase (circuits/deser4.sp, "Start-up"), so
* all twenty take the same group whatever state the counter powers up in. The alternative, one
* shared 1 GHz clock taking the twenty shift registers directly, has a window of half a UI
* (31.25 ps, minus clock-to-q) against the eight phases (all captures of a word lie between the
* earliest deser4's last capture and the next capture of the latest one); a start pulse retimed
* into twenty counters has the same eight-phase problem and, once missed or upset, never mends,
* whereas the frame is sampled again every word.
*
* Topology (every flip-flop is the static C2MOS master-slave cell of deser4, here wordclk_ff):
*
*   clk -[IC1]- ckb -[IC2]- ck            local 4 GHz clock pair, as deser4_in's (same delay)
*   D1 -> D2 -> (inverted) -> D1          2-flop Johnson counter, rising edge of ck
*   D1.qb -[IA]- fra                      frame A = D1 (1 GHz, changes after ck rises)
*   D1 -[FB, falling edge of ck]- FB.qb -[IB]- frb    frame B = frame A half a 4 GHz period later
*   D2.qb -[IG]- clk1g                    the logic's clock = D2, frame A a 4 GHz period later
*   D3' = D3 xor (D1 and not D2)          the 500 MHz flop, rising edge of ck: toggles on the edge
*                                         on which D2 rises (the edge after D1 D2 = 1 0)
*   D3.qb -[IH]- clk500                   the logic's 500 MHz = D3, rising with every other clk1g
*
* Which deser4 takes which frame. clk is clkbuf 0's outn, which rises at phase 4 (edge d's
* deser4 clock, circuits/deser4.sp "Which clock samples d"): the counter moves at phase 4, frame A
* changes at phase 4 plus its clock-to-q, frame B at phase 8 (phase 0 of the next period) plus
* its clock-to-q. A deser4 that captures its latch on the rising edge of phase P retimes the frame
* on the falling edge of its clock, phase P + 4. Numbered from the edge-a deser4 (P = 6) in the
* order of the symbols, the twenty capture at P = 6 (edge a, 1), 7 (data and error a, 4), 8
* (edge b, 1), 9 (data and error b, 4), 10 (edge c), 11 (data c), 12 (edge d), 13 (data d): a
* spread of seven phases (218.75 ps), the retiming edges at P + 4 = 10 .. 17. Slices a and b
* (P = 6..9, ten deser4) take fra, retimed 6 to 9 phases after the counter's edge; slices c and d
* (P = 10..13, ten deser4) take frb, retimed 6 to 9 phases after frb's edge. Every deser4 so sees
* each edge of the frame within its own period, and its output register, which loads when the
* retimed frame falls, takes the four decisions that end with the one it captured at phase P of
* that period: decisions 4 k .. 4 k + 3 of every slice, the layout of the logic's "Input words".
* The tightest are the first and the last of each group: setup at 6 phases (edge a on fra, edge c
* on frb: 187.5 ps less the frame's clock-to-q and the retiming flip-flop's setup), hold at 9
* phases (data b on fra, data d on frb: the retiming edge before it comes one phase after the
* frame's clock edge, which the frame's clock-to-q must outlast). The deser bench simulates data
* b (fra, hold side) and edge c (frb, setup side), and its margin runs move the divider's clock
* until either fails.
* Why clkbuf 0. The first cut ran the counter on clkbuf 2's outn (phase 6, groups 4 to 7 phases
* after their frame's edge), from an estimate of 1.5 phases of frame clock-to-q. The frame's
* clock-to-q measured (bench clock phase to the frame crossing vdd/2: 71.5 ps at tt, 94 at ss,
* 58 at ff for fra; through clkbuf, IC1, IC2, D1, its keeper inverter and IA, 2.5 fF) and the
* retiming flip-flop's own setup left 18 ps of frame setup and 155 ps of frame hold at ss (margin
* runs of the deser bench, `make deser`'s configuration at ss, 2026-12-19): the divider's clock
* could come 155 ps earlier but only 18 ps later. Two phases earlier, on clkbuf 0's outn, the
* same groups sit 6 to 9 phases after their frame's edge (table of circuits/deser4.sp).
*
* The logic's clock clk1g is D2 (through IG from D2.qb): it rises 8 phases after frame A rises, 8
* phases before frame A falls. The twenty deser4 change their outputs after the frame's falling
* edge, retimed at P + 4 + 16 = 26 .. 33, plus their pclk and output delay; clk1g rises between
* the last change of one word and the first of the next (figures in circuits/deser4.sp), and the
* logic takes every input word on that edge. In the first cut clk1g was frame B inverted: the
* twenty changed 6 to 231 ps after it (deser bench, tt), the next word's first change close behind
* the edge that takes the word.
*
* The logic's 500 MHz, clk500 (D3). pilark_logic runs everything but its input capture on clk_i
* and times the crossings between clk_1g_i and clk_i as single-cycle paths of one clk_1g_i period
* with their hold checks at the coincident edge (Pilark logic, "Timing"; flow/pilark_logic.sdc),
* which rests on both clocks rising on the same 4 GHz edge. D3 is therefore a flop of the counter
* itself, on ck, with D2's clock-to-q, and not a divider clocked by clk1g: a ripple stage would
* rise a flop's clock-to-q and a driver after clk1g (an estimate from the same path here, ck to
* clk1g: 39.2 to 39.8 / 54.1 to 54.7 / 30.1 to 30.6 ps at tt / ss / ff, start 00 of the runs
* below), three to five times the 10 ps of hold uncertainty the constraints take for the two
* clocks' skew.
* Its input is d3n = D3 xor ts, ts = D1 and not D2: ts is high in the state 1 0, so D3 toggles on
* the ck edge that takes the counter to 1 1, the edge on which D2 (clk1g) rises, and holds on the
* other three; it rises on every other rise of clk1g and falls on the ones between (high 1004.4
* to 1004.7 ps of 2 ns at the three corners, start 00 of the runs below).
* The gating in static CMOS: a NOR2 of D1.qb and D2.q gives ts (no second inverter in the select),
* an inverter its complement tsb, and two clocked inverters joined on d3n make the mux: not d3
* while ts is high (XTT, from D3.q), not d3b while tsb is high (XTH, from D3.qb).
* Why matched. clk1g and clk500 leave two identical flops on one ck node through two identical
* drivers (IG, IH: 3 pmos / 2 nmos fins, one {cwire}, the same bench load), and each flop's
* outputs carry the same gate loads: D2.q drives its own output inverter and the NOR (1 + 1 fin),
* D3.q its output inverter and XTT (1 + 1); D2.qb drives IG and D1's input clocked inverter
* (1 + 1), D3.qb IH and XTH (1 + 1); at the coincident edge the gate fed by each q (the NOR, XTT)
* switches its output the other way in both. The first cut gated with a NAND2 of D1.q and D2.qb
* and a mux of two transmission gates: the toggle gate joined d3n (D3's master input and two
* gates' diffusions) to D3.qb while it switched, and clk500 rose 8.08 ps after clk1g at tt (deser
* bench, working tree, 2026-12-22 19:55 UTC, every start state; 2.5 ps of it at D3.q against
* D2.q, start 00).
* The gating's timing within the 250 ps period. d3n must settle before the next ck rise less the
* master's setup; it changes after D1 or D2 (clock-to-q), the NOR, the inverter and a clocked
* inverter: its latest change came 72.8 / 100.3 / 56.0 ps after ck rose at tt / ss / ff (the runs
* below), about 150 ps before the next edge at ss. The master stays open until ck rises and
* d3n changes only after that edge's clock-to-q, the same hold as the counter's own D1 to D2.
*
* Start-up: no reset. The counter's four states (D1 D2 = 00, 10, 11, 01) lie on its one cycle, so
* it counts from whatever state it powers up in; the state only picks which group of four
* decisions all twenty deser4 take together. With D3 the eight states of (D1, D2, D3) lie on one
* cycle too: D3's power-up state picks which clk1g rises clk500 rises on, and with it which two
* words pilark_deser2 pairs. That does not matter: at a clk_i edge pilark_deser2's two-word shift
* register holds two consecutive words in time order whichever clk_1g_i edge it is (its header),
* and nothing after it depends on the pairing (Pilark logic, "Modules", the 1:2 deserialiser: the
* PRBS checker and the loops keep three symbols of history across words); the phase, once up,
* stays, since the divider has no reset. The deser bench starts
* the counter from each of its four states by .ic, D3 at D1 xor D2 (0 from 00 and 11, 1 from 10
* and 01: each level of D3 with clk1g low and high).
*
* Loads. fra and frb each drive ten deser4 frame inputs (the retiming flip-flop's input clocked
* inverter, 1 pmos + 1 nmos fin) across the lane (the bench: one deser4 and nine 1 + 1-fin gates,
* ten {cwire}: about 2.5 fF). clk1g and clk500 each drive a clock input of the logic (the bench:
* 2 + 2 fins of gate and ten {cwire} each). clk: IC1's gate, 3 pmos + 2 nmos fins, as a deser4's
* (D3 and its gating hang on ck and ckb inside the cell, not on clk: the lane bench's load of the
* divider on clkbuf 0, IC1 and IC2, stays the cell's). In the lane clk shares
* clkbuf 0's outn with slice a's data and error latches' clkn and edge d's deser4.
*
* Sizes (sizing tables of build/sizing, as circuits/deser4.sp; every device LVT, l = 21n):
* - Flip-flops: every device 1 fin, as deser4's 4 GHz flip-flops (same reasons: about 10 uA into
*   0.6 fF, 20 ps a half-swing at ss, within the 250 ps period).
* - D3's gating (NOR2, inverter, the mux's two clocked inverters): every device 1 fin, as the
*   flip-flops: each drives one or two 1 + 1-fin gates and a {cwire}, and the gating's timing
*   above leaves about 150 ps of the period at ss.
* - Clock inverters IC1, IC2 and the drivers IA, IB, IG, IH: 3 pmos / 2 nmos fins, deser4's clock
*   inverter (59 / 53 uA at ss). fra and frb: about 2.5 fF moved half the supply in about
*   2.5 fF x 0.33 V / 55 uA = 15 ps at ss, which with the flip-flop's clock-to-q and the 1-fin
*   keeper inverter that drives IA (or IB) makes the frame's clock-to-q (measured above: 1.9 to
*   3 phases from the bench clock phase, clkbuf and IC1/IC2 included). IA and IB were not made
*   larger to shorten it (not tried): the divider's place, clkbuf 0, balances setup and hold.
*
* Every device carries its junction areas by the rule of pilark/sizing.py; every net carries one
* {cwire} to vss in the subcircuit of its forward driver (the bench adds the frames', clk1g's and
* clk500's distribution wire).
*
* Bench figures: see circuits/deser4.sp (the deser bench simulates this block with two deser4).
* clk500 (deser bench, `signoff sim signoff/pilark.toml deser --corner C`, schematic netlists,
* working tree, 2026-12-22, 19:59 to 20:02 UTC; at the outputs' vdd/2 crossings, every clk500
* rise after the bench's 2 ns settle, 19 a corner over the four start states):
*   corner  skew t(clk500) - t(clk1g)  clk500 period      missing or extra  divider a word
*   tt      +0.002 to +0.005 ps        1999.9 to 2000.2 ps  0                16.5 fJ (13.4 before D3)
*   ss      -0.030 to -0.029 ps        1999.9 to 2000.0 ps  0                14.3 fJ (11.6)
*   ff      +0.017 to +0.020 ps        1999.8 to 2000.4 ps  0                19.6 fJ (15.9)
*   (before D3: the clean-clone CI run of 62ad49d). The skew is of identical devices on equal
*   loads with no mismatch (ASAP7 has no mismatch models) and no route: the two clocks' wires to
*   the logic and the drivers' mismatch are what the constraints' 10 ps of hold uncertainty is for.
*   With D3's clock gates on ck and ckb and the NOR on D2.q, clk1g rises 3.3 to 5.3 ps later
*   against the deser4's outputs than before D3: the twenty change 457.8 to 681.8 ps after clk1g
*   at tt (462.1 to 685.7 before), 452.8 (ff) to 689.6 ps (ss) over the three corners.

* clocked inverter: y = not a while en is high (enb low); off otherwise
.subckt wordclk_tinv a y en enb vdd vss
NP1 tp a vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NP2 y enb tp vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NN2 y en tn vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NN1 tn a vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
CWP tp vss {cwire}
CWN tn vss {cwire}
.ends wordclk_tinv

* 1-fin inverter
.subckt wordclk_inv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NN y a vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
.ends wordclk_inv

* clock inverter and driver, 3 pmos / 2 nmos fins
.subckt wordclk_ckinv a y vdd vss
NP y a vdd vdd pmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=149e-9 pdej=149e-9
NN y a vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
.ends wordclk_ckinv

* static C2MOS master-slave flip-flop on the rising edge of ck: q = d, qb = not d
* (deser4_ff: master clocked inverter, keeper; slave clocked inverter, keeper)
.subckt wordclk_ff d ck ckb q qb vdd vss
XI d x1 ckb ck vdd vss wordclk_tinv
XMI x1 y1 vdd vss wordclk_inv
XMK y1 x1 ck ckb vdd vss wordclk_tinv
XSI x1 q ck ckb vdd vss wordclk_tinv
XSO q qb vdd vss wordclk_inv
XSK qb q ckb ck vdd vss wordclk_tinv
CWX x1 vss {cwire}
CWY y1 vss {cwire}
CWQ q vss {cwire}
CWQB qb vss {cwire}
.ends wordclk_ff

* 2-input NOR, 1 fin each: y = not (a or b)
.subckt wordclk_nor2 a b y vdd vss
NPA tp a vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPB y b tp vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NNA y a vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NNB y b vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
CWP tp vss {cwire}
.ends wordclk_nor2

.subckt wordclk clk fra frb clk1g clk500 vdd vss
* local 4 GHz clock pair
XIC1 clk ckb vdd vss wordclk_ckinv
XIC2 ckb ck vdd vss wordclk_ckinv
CWC ck vss {cwire}
CWB ckb vss {cwire}
* 2-flop Johnson counter on the rising edge of ck
XD1 db2 ck ckb d1 db1 vdd vss wordclk_ff
XD2 d1 ck ckb d2 db2 vdd vss wordclk_ff
* frame A = D1
XIA db1 fra vdd vss wordclk_ckinv
* frame B: D1 retimed on the falling edge of ck (clock pins swapped), frb = D1 half a period later
XFB d1 ckb ck e1 eb1 vdd vss wordclk_ff
XIB eb1 frb vdd vss wordclk_ckinv
* the logic's clock: D2 (from its qb through IG), rising 8 phases after frame A rises
XIG db2 clk1g vdd vss wordclk_ckinv
* the logic's 500 MHz: D3 on ck toggles on the edge on which D2 rises (state D1 D2 = 1 0 before
* it): d3n = D3 xor ts, ts = D1 and not D2 = not (D1.qb or D2.q); a mux of two clocked inverters
* on d3n, not d3 while ts is high (XTT, from D3.q), not d3b while ts is low (XTH, from D3.qb)
XTN db1 d2 ts vdd vss wordclk_nor2
XTI ts tsb vdd vss wordclk_inv
XTT d3 d3n ts tsb vdd vss wordclk_tinv
XTH db3 d3n tsb ts vdd vss wordclk_tinv
XD3 d3n ck ckb d3 db3 vdd vss wordclk_ff
* clk500 = D3 (from its qb through IH, matched to IG)
XIH db3 clk500 vdd vss wordclk_ckinv
CWT ts vss {cwire}
CWS tsb vss {cwire}
CWD d3n vss {cwire}
CWFA fra vss {cwire}
CWFB frb vss {cwire}
CWG clk1g vss {cwire}
CWH clk500 vss {cwire}
.ends wordclk
