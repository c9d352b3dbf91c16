* iir_mux: full-rate current-mode 4:1 mux of the twelve data decisions into a tunable RC load,
* the IIR (long-tail) tap of the decision-feedback equaliser.
*
* Function. Slice s (a, b, c, d) holds its three thermometer decisions x1 x2 x3 (CML: high about
* vdd, low about vdd - 0.33 V) while its data clock ck<s>p is high, the two UI from its decision
* instant t_s. The mux passes slice s during the one-UI window [t_s + 1 UI, t_s + 2 UI], where
* both ck_s and ck_(s+1) are high (slice d: ckd and cka). One window is open at any time, so the
* tail current I flows all the time and the outputs carry the full-rate differential current
* (2 L - 3) / 3 * I, L = 0..3 the level of the slice in its window, into the RC load of each
* side (outp high when the decisions are high). The IIR output at the decision of symbol n thus
* carries symbols n-2, n-3, ... Outer-level amplitude A = I * R, common mode vdd - A / 2.
*
* Topology (load of one side; outn has the same):
*
*     vdd --+-----------+-----------+-----------+
*           |           |           |           |
*        RL0 1150    NR0 (r0)    NR1 (r1)    NR2 (r2)      pmos_lvt 16 / 32 / 64 fins
*           |        RL1 4700    RL2 2350    RL3 1175      (bit low: branch in, R lower)
*           +-----------+-----------+-----------+--------- outp
*           |           |           |           |
*        CL0 29f     CL1 28f     CL2 56f     CL3 112f
*           |        NC0 (c0)    NC1 (c1)    NC2 (c2)      nmos_lvt 32 / 64 / 128 fins
*          vss          vss         vss         vss        (bit high: capacitor in)
*
*   per slice: three pairs (x1, x2, x3), 12 fins per device, x<k>p on the device whose drain is
*   outn, x<k>n on the one whose drain is outp, common source s<slice>
*
*   sa --NWA (ckap)--+              sc --NWC (ckan)--+          second level, 24 fins each
*   sb --NWB (ckcp)--+-- kb         sd --NWD (ckcn)--+-- kd
*                    |                               |
*     NKBP (ckbp) || NKBN (ckdn)       NKDP (ckdp) || NKDN (ckbn)   first level, 2 x 24 fins
*                    +------------- tail ------------+
*                                     |
*     tail DAC: NM0..NM5, 1 2 4 8 16 32 fins at vbn, each over a switch NMS0..NMS5 of the same
*     fin count (gate m0..m5) to vss
*
* Window switches. The data clocks are a quarter period apart, so ckc = not cka and ckd = not
* ckb: ckan carries ckc, ckcn carries cka, ckdn carries ckb and ckbn carries ckd. Slice a's path
* is NWA (cka) then kb's switch (ckb), b's NWB (ckc) then kb (ckb), c's NWC (ckc) then kd (ckd),
* d's NWD (cka) then kd (ckd): every path is two switches in series whose gates are ck_s and
* ck_(s+1), in triode when on. Sharing the first level between two slices moves the current
* through one level at each window boundary, and lets each of the eight clock pins drive exactly
* one 24-fin gate, the mux load that clkbuf is sized for.
*
* Sizes. Operating points are this cell's, ngspice op with the clocks held in window a (ckap,
* ckbp high), slice a at level 3, m = 24, r = 0, vbn from a 2-fin nmos_lvt diode fed 20 uA;
* values at tt, with ss and ff in brackets. On-resistances of one fin with the gate at vdd
* (nmos_lvt) or vss (pmos_lvt) and 10 mV across: nmos 5.33 kohm (7.16, 4.26), pmos 7.22 kohm
* (10.59, 5.39).
* - Tail DAC, LSB one fin (the project's DAC bit: 2^k fins at vbn over an equal switch). Its
*   switch drops about 35 mV, so a fin gives less than the 10 uA design point: a 32-fin group
*   over its 32-fin switch carried 6.4 uA per fin with its drain at 0.2 V and 6.9 uA at 0.3 V
*   (dc sweep, tt). m = 24: tail current 155.5 uA (143.0 ss, 162.2 ff), tail node 0.263 V
*   (0.206, 0.321), 35 mV across the 16-fin switch.
* - Data pairs, 12 fins: the on device carries 51.8 uA (4.3 uA per fin) at VGS 0.331 V: gm
*   0.777 mS, gm/ID 15.0 (12.6 ss, 17.2 ff), Cgg 0.489 fF, fT 253 GHz (218 ss, 274 ff), Vth
*   0.291 V, VDS(sat) 0.112 V. The off device, 0.33 V lower at the gate, carries 1.1 nA:
*   the pair switches fully, so the three pairs add exactly (level ratios in iir_tau).
*   Fewer fins raise VGS and push the slice node and the tail down (8 fins with two 24-fin
*   switches in series per slice left the tail at 0.17 V at m = 32, tt); more load the samplers.
* - Window switches, 24 fins (the clkbuf load): at m = 24 the second level drops 77 mV (89 ss,
*   69 ff) and the two first-level halves 29 mV (33, 26). 32-fin switches raised the tail current
*   at m = 24 by 1 % (155.4 against 153.6 uA in a step run at tt), not worth a third more clock
*   load.
* - R DAC: a fixed 1150 ohm and three branches of pmos switch plus resistor, 1 : 2 : 4 in
*   conductance, so R(r) = 1 / (1/1150 + the branches whose bit is low). The switches (451,
*   226, 113 ohm at tt from the figures above) are 9 % of their branches. R(r), r = 0..7, as the
*   amplitude at c = 0 (table 1) over the window test's output current (152.8 uA tt, 139.3 ss,
*   160.0 ff): tt 451 494 546 610 692 798 943 1153 ohm; ss 547 598 661 737 834 961 1132 1375;
*   ff 359 394 435 487 552 637 754 923. Against tt, ss is 1.21 times at r = 0 and 1.19 times at
*   r = 7 (rscale 1.2) and ff 0.80 times at both (rscale 0.8): the switches' spread is small.
* - C DAC: a fixed 29 fF and 28 / 56 / 112 fF, each over an nmos switch sized with its capacitor
*   (R_on * C = 4.7 ps at tt, 6.9 ps at ss), small against the time constants it sets.
* - Parasitics: tau(0, 0) = 25.4 ps over R = 451 ohm (tt) is an effective 56 fF per side, of
*   which CL0 is 29 fF; the rest are the twelve pair drains, the four summer pairs' gates, the
*   off C-DAC branches (capacitor in series with its switch's junction), the R-DAC branch nodes
*   and the few ps the current takes to turn at the step.
*
* Ranges (how the tau range and the amplitude share the load). The specification's IIR row asks
* for a time constant tunable from 40 ps or less to 300 ps or more at the slow corner. Since
* A = I * R and the common mode is vdd - A / 2, a common mode of 0.55 V or more is an amplitude
* of at most 2 * (vdd - 0.55 V): 0.30 V at tt, 0.23 V at ss, 0.37 V at ff, whatever the codes.
* R moves the amplitude, C does not. So R spans only 2.56 : 1 and C carries the rest of the
* range (4.6 : 1 at r = 0, tt, parasitics included); then one amplitude code serves the whole
* tau range at every corner: at m = 24 every (r, c) has an outer-level amplitude from 57.4 mV
* (ff, r = 0) to 191.9 mV (ss, r = 7) and a common mode of 0.569 V (ss, r = 7) or more (tables
* below). Higher m raises the amplitude in proportion until the tail compresses (table 2); the
* common mode at r = 7 bounds m there: it stays at 0.55 V or more up to about m = 30 at ss and
* m = 46 at tt (interpolated between the rows of table 2); at r = 0 every m keeps it at 0.596 V
* or more. The tau range at ss: 32.0 ps at (0, 0) to 361.3 ps at (7, 7); tau rises with r at
* every c and with c at every r, and no two neighbours of the sorted list of all 64 are more
* than 13 % apart (tt and ss).
*
* Power (iir_tau, m = 24): 153 uA, 0.107 mW at tt (139 uA, 0.092 mW ss; 160 uA, 0.118 mW ff);
* at m = 63 and r = 0, 330 uA, 0.231 mW at tt (table 2). The LSB is one fin, so the current
* follows from the amplitude and its resolution (one LSB is 2.9 mV at r = 0, 7.3 mV at r = 7, tt),
* and the block stays well under its 1 mW target.
*
* Loads it presents: each data input one 12-fin nmos_lvt gate; each clock pin one 24-fin gate.
* Known behaviour: at every window boundary the slice node that joins the tail has floated up to
* near the output level while its window was shut, and its discharge takes part of the tail
* current: the output current dips at every UI boundary (to a minimum of 31 uA against its 153 uA
* mean, tt, window test), which leaves a ripple at the symbol rate on the output: 24.1 mV peak to
* peak at r = 0, c = 0 and 6.8 mV at r = 7, c = 7 (tt, m = 24; 20.4 and 5.6 mV at ss). The ripple
* follows the data like the rest of the current, so it is part of the tap's pulse shape. A
* slice's current pulse is centred 100.2 to 100.3 ps after its decision instant (tt; 100.9 to
* 101.2 at ss, 99.6 to 99.9 at ff), against 93.75 ps for the ideal window, and is 59.4 ps
* (slices a, c) or 65.1 ps (b, d) wide at tt.
*
* Junction areas from the fin count (ASAP7 sizing summary, "Junction-area rule"); every local
* net and both outputs carry {cwire} to vss.

.subckt iir_mux a1p a1n a2p a2n a3p a3n b1p b1n b2p b2n b3p b3n c1p c1n c2p c2n c3p c3n
+ d1p d1n d2p d2n d3p d3n ckap ckan ckbp ckbn ckcp ckcn ckdp ckdn outp outn m0 m1 m2 m3 m4 m5
+ r0 r1 r2 c0 c1 c2 vbn vdd vss

* ---- data pairs: three equal pairs per slice, common source s<slice> ---------------------------
* x<k>p high pulls outn down, so outp is high when the decisions are high.
NPA1P outn a1p sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA1N outp a1n sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA2P outn a2p sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA2N outp a2n sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA3P outn a3p sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA3N outp a3n sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB1P outn b1p sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB1N outp b1n sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB2P outn b2p sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB2N outp b2n sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB3P outn b3p sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB3N outp b3n sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC1P outn c1p sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC1N outp c1n sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC2P outn c2p sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC2N outp c2n sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC3P outn c3p sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC3N outp c3n sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD1P outn d1p sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD1N outp d1n sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD2P outn d2p sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD2N outp d2n sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD3P outn d3p sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD3N outp d3n sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9

* ---- window switches: a two-level tree, two switches in series on every slice's path ----------
* second level (slice node to kb / kd): gate cka (slices a, d) or ckc (slices b, c), each carried
* on its own clock pin
NWA sa ckap kb vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
NWB sb ckcp kb vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
NWC sc ckan kd vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
NWD sd ckcn kd vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
* first level (kb / kd to the tail): ckb for slices a and b, ckd for slices c and d, each as two
* 24-fin halves driven by the two clock lines that carry the same phase
NKBP kb ckbp tail vss nmos_lvt nfin=36 l=21n asej=33.048e-15 adej=33.048e-15 psej=1.04e-6 pdej=1.04e-6
NKBN kb ckdn tail vss nmos_lvt nfin=36 l=21n asej=33.048e-15 adej=33.048e-15 psej=1.04e-6 pdej=1.04e-6
NKDP kd ckdp tail vss nmos_lvt nfin=36 l=21n asej=33.048e-15 adej=33.048e-15 psej=1.04e-6 pdej=1.04e-6
NKDN kd ckbn tail vss nmos_lvt nfin=36 l=21n asej=33.048e-15 adej=33.048e-15 psej=1.04e-6 pdej=1.04e-6

* ---- tail current DAC: 2^k fins at vbn over a switch of the same fin count (gate = bit) -------
NM0 tail vbn xm0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NMS0 xm0 m0 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NM1 tail vbn xm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NMS1 xm1 m1 vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NM2 tail vbn xm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NMS2 xm2 m2 vss vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NM3 tail vbn xm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NMS3 xm3 m3 vss vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NM4 tail vbn xm4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NMS4 xm4 m4 vss vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NM5 tail vbn xm5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NMS5 xm5 m5 vss vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9

* ---- R DAC, each side: a fixed 1150 ohm and three branches switched in by pmos_lvt -----------
* (bit low: pmos on, branch in, R lower; the branches weigh 1 : 2 : 4 in conductance)
RL0P vdd outp {575*rscale}
NR0P rb0p r0 vdd vdd pmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
RL1P rb0p outp {2350*rscale}
NR1P rb1p r1 vdd vdd pmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
RL2P rb1p outp {1175*rscale}
NR2P rb2p r2 vdd vdd pmos_lvt nfin=128 l=21n asej=117.504e-15 adej=117.504e-15 psej=3.524e-6 pdej=3.524e-6
RL3P rb2p outp {587.5*rscale}
RL0N vdd outn {575*rscale}
NR0N rb0n r0 vdd vdd pmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
RL1N rb0n outn {2350*rscale}
NR1N rb1n r1 vdd vdd pmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
RL2N rb1n outn {1175*rscale}
NR2N rb2n r2 vdd vdd pmos_lvt nfin=128 l=21n asej=117.504e-15 adej=117.504e-15 psej=3.524e-6 pdej=3.524e-6
RL3N rb2n outn {587.5*rscale}

* ---- C DAC, each side: a fixed 29 fF and 28 / 56 / 112 fF switched to vss by nmos_lvt --------
* (bit high: switch on, capacitor in)
CL0P outp vss {63e-15*cscale}
CL1P outp cb0p {56e-15*cscale}
NC0P cb0p c0 vss vss nmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
CL2P outp cb1p {112e-15*cscale}
NC1P cb1p c1 vss vss nmos_lvt nfin=128 l=21n asej=117.504e-15 adej=117.504e-15 psej=3.524e-6 pdej=3.524e-6
CL3P outp cb2p {224e-15*cscale}
NC2P cb2p c2 vss vss nmos_lvt nfin=256 l=21n asej=235.008e-15 adej=235.008e-15 psej=6.98e-6 pdej=6.98e-6
CL0N outn vss {63e-15*cscale}
CL1N outn cb0n {56e-15*cscale}
NC0N cb0n c0 vss vss nmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
CL2N outn cb1n {112e-15*cscale}
NC1N cb1n c1 vss vss nmos_lvt nfin=128 l=21n asej=117.504e-15 adej=117.504e-15 psej=3.524e-6 pdej=3.524e-6
CL3N outn cb2n {224e-15*cscale}
NC2N cb2n c2 vss vss nmos_lvt nfin=256 l=21n asej=235.008e-15 adej=235.008e-15 psej=6.98e-6 pdej=6.98e-6

* ---- wire loads: every local net, and the two outputs -----------------------------------------
CWSA sa vss {cwire}
CWSB sb vss {cwire}
CWSC sc vss {cwire}
CWSD sd vss {cwire}
CWKB kb vss {cwire}
CWKD kd vss {cwire}
CWTAIL tail vss {cwire}
CWXM0 xm0 vss {cwire}
CWXM1 xm1 vss {cwire}
CWXM2 xm2 vss {cwire}
CWXM3 xm3 vss {cwire}
CWXM4 xm4 vss {cwire}
CWXM5 xm5 vss {cwire}
CWRB0P rb0p vss {cwire}
CWRB1P rb1p vss {cwire}
CWRB2P rb2p vss {cwire}
CWRB0N rb0n vss {cwire}
CWRB1N rb1n vss {cwire}
CWRB2N rb2n vss {cwire}
CWCB0P cb0p vss {cwire}
CWCB1P cb1p vss {cwire}
CWCB2P cb2p vss {cwire}
CWCB0N cb0n vss {cwire}
CWCB1N cb1n vss {cwire}
CWCB2N cb2n vss {cwire}
CWOUTP outp vss {cwire}
CWOUTN outn vss {cwire}

.ends iir_mux

* ---- Measured time constant and amplitude per code ---------------------------------------------
* Output of benches/iir_codes.sp (ngspice; this cell with the iir_tau loads and drive) at tt
* (0.7 V, 25 C), ss (0.665 V, 85 C, R x 1.2, C x 1.1) and ff (0.735 V, 0 C, R x 0.8, C x 0.9).
* tau: (t63 - t10) / (1 + ln 0.9) of the step from level 0 to level 3, taken against the
* level-3 reference copy; A: outer-level differential amplitude (half the step). The common
* mode is vdd - A / 2 to within 0.5 mV at every code set (column cm of table 2). tau also moves
* with m (table 2: at r = 0, c = 0, tt, 35.7 ps at m = 4 and 21.9 ps at m = 63), as the window
* commutation takes a larger share of a small current; table 1 is at m = 24.
*
* Table 1, m = 24, every (r, c): tau (ps) and outer-level amplitude A (mV, differential)
*   r c |  tau_tt   A_tt  |  tau_ss   A_ss  |  tau_ff   A_ff
*   0 0 |    25.4   68.9  |    32.0   76.2  |    19.6   57.5
*   0 1 |    38.9   68.9  |    49.3   76.1  |    30.9   57.5
*   0 2 |    51.4   68.8  |    68.2   76.1  |    39.5   57.5
*   0 3 |    65.1   68.8  |    87.6   76.1  |    48.1   57.5
*   0 4 |    78.1   68.8  |   104.0   76.1  |    57.1   57.4
*   0 5 |    93.3   68.8  |   120.1   76.0  |    67.2   57.4
*   0 6 |   104.6   68.8  |   136.3   76.0  |    76.2   57.4
*   0 7 |   116.5   68.8  |   155.7   76.0  |    86.7   57.4
*   1 0 |    27.7   75.5  |    34.4   83.3  |    21.5   63.0
*   1 1 |    41.9   75.4  |    53.5   83.3  |    33.4   63.0
*   1 2 |    55.9   75.4  |    74.0   83.3  |    42.6   63.0
*   1 3 |    71.1   75.4  |    95.3   83.2  |    52.0   62.9
*   1 4 |    86.7   75.4  |   112.5   83.2  |    62.6   62.9
*   1 5 |   100.3   75.3  |   130.2   83.2  |    73.1   62.9
*   1 6 |   113.4   75.3  |   150.4   83.2  |    84.1   62.9
*   1 7 |   126.4   75.3  |   167.0   83.2  |    94.9   62.9
*   2 0 |    30.4   83.4  |    37.2   92.0  |    23.7   69.7
*   2 1 |    45.6   83.4  |    58.8   92.0  |    35.8   69.6
*   2 2 |    61.7   83.3  |    82.0   91.9  |    46.3   69.6
*   2 3 |    77.7   83.3  |   103.0   91.9  |    57.0   69.6
*   2 4 |    95.3   83.3  |   122.7   91.9  |    69.3   69.6
*   2 5 |   109.4   83.3  |   143.4   91.9  |    80.6   69.6
*   2 6 |   123.9   83.3  |   163.5   91.9  |    93.4   69.6
*   2 7 |   138.4   83.2  |   182.2   91.8  |   103.2   69.5
*   3 0 |    33.3   93.2  |    40.9  102.7  |    26.4   77.9
*   3 1 |    50.3   93.2  |    65.8  102.7  |    39.1   77.9
*   3 2 |    69.0   93.1  |    92.2  102.6  |    50.9   77.8
*   3 3 |    88.0   93.1  |   113.4  102.6  |    63.9   77.8
*   3 4 |   104.7   93.1  |   135.6  102.6  |    76.7   77.8
*   3 5 |   120.8   93.1  |   159.4  102.6  |    90.9   77.8
*   3 6 |   137.1   93.1  |   180.1  102.5  |   102.4   77.8
*   3 7 |   156.1   93.0  |   201.2  102.5  |   113.8   77.8
*   4 0 |    36.6  105.7  |    45.3  116.2  |    29.5   88.4
*   4 1 |    56.3  105.6  |    73.5  116.2  |    43.2   88.3
*   4 2 |    77.1  105.6  |   101.5  116.1  |    57.0   88.3
*   4 3 |    98.3  105.6  |   126.2  116.1  |    72.1   88.2
*   4 4 |   116.7  105.5  |   154.4  116.1  |    87.6   88.2
*   4 5 |   135.1  105.5  |   177.0  116.1  |   101.2   88.2
*   4 6 |   156.2  105.5  |   201.1  116.1  |   114.2   88.2
*   4 7 |   173.3  105.5  |   225.0  116.1  |   127.3   88.2
*   5 0 |    41.4  121.9  |    51.5  133.8  |    33.4  102.0
*   5 1 |    65.2  121.9  |    85.4  133.7  |    48.9  102.0
*   5 2 |    90.3  121.8  |   114.7  133.7  |    66.1  101.9
*   5 3 |   111.4  121.8  |   145.2  133.7  |    83.3  101.9
*   5 4 |   132.9  121.8  |   173.5  133.6  |    99.9  101.9
*   5 5 |   156.6  121.8  |   201.1  133.6  |   114.9  101.8
*   5 6 |   176.8  121.7  |   228.7  133.7  |   130.1  101.8
*   5 7 |   197.5  121.7  |   257.4  133.7  |   146.6  101.8
*   6 0 |    47.8  144.1  |    60.2  157.6  |    38.1  120.7
*   6 1 |    76.1  144.1  |    98.8  157.5  |    56.9  120.6
*   6 2 |   104.1  144.0  |   133.6  157.5  |    77.2  120.6
*   6 3 |   129.6  144.0  |   168.1  157.5  |    97.8  120.5
*   6 4 |   157.1  144.0  |   201.1  157.5  |   115.7  120.5
*   6 5 |   181.1  143.9  |   233.1  157.5  |   133.6  120.5
*   6 6 |   205.8  143.9  |   267.3  157.6  |   154.2  120.5
*   6 7 |   230.3  143.9  |   300.2  157.6  |   171.2  120.4
*   7 0 |    57.7  176.2  |    73.6  191.5  |    45.2  147.7
*   7 1 |    93.7  176.1  |   116.9  191.4  |    70.0  147.7
*   7 2 |   124.0  176.0  |   161.4  191.4  |    95.2  147.6
*   7 3 |   157.7  176.0  |   200.8  191.4  |   116.7  147.6
*   7 4 |   187.8  176.0  |   239.8  191.5  |   139.1  147.5
*   7 5 |   217.3  176.0  |   281.5  191.6  |   162.9  147.5
*   7 6 |   247.4  176.0  |   322.5  191.7  |   184.3  147.5
*   7 7 |   279.0  176.0  |   361.3  191.9  |   205.9  147.5
*
* Table 2, m against the extreme codes: tau (ps), A (mV), common mode (V), supply current (uA)
*   tt:   m | r=0 c=0: tau     A     cm    idd | r=7 c=7: tau     A     cm    idd
*         4 |        35.7   12.3  0.694   27.0 |       294.1   30.5  0.684   27.0
*         8 |        34.0   24.1  0.688   53.2 |       289.0   60.8  0.669   53.3
*        16 |        28.7   47.0  0.677  104.3 |       282.3  119.7  0.640  104.3
*        24 |        25.4   68.9  0.666  153.0 |       279.0  176.0  0.612  152.9
*        32 |        23.9   89.5  0.655  198.7 |       276.8  228.3  0.586  198.1
*        48 |        22.5  124.8  0.638  276.7 |       270.1  310.9  0.545  270.4
*        63 |        21.9  149.1  0.626  330.1 |       260.4  354.7  0.522  309.8
*   ss:   m | r=0 c=0: tau     A     cm    idd | r=7 c=7: tau     A     cm    idd
*         4 |        47.5   14.3  0.658   25.9 |       372.2   35.0  0.647   25.9
*         8 |        39.1   27.9  0.651   50.8 |       372.5   69.6  0.630   50.9
*        16 |        34.2   53.5  0.638   97.6 |       366.0  134.9  0.598   97.8
*        24 |        32.0   76.2  0.627  138.8 |       361.3  191.9  0.569  138.7
*        32 |        30.8   94.9  0.618  172.9 |       357.0  237.2  0.547  171.5
*        48 |        29.6  121.5  0.604  220.8 |       347.8  293.7  0.518  214.0
*        63 |        29.0  137.1  0.596  248.9 |       339.9  321.7  0.504  235.8
*   ff:   m | r=0 c=0: tau     A     cm    idd | r=7 c=7: tau     A     cm    idd
*         4 |        32.7   10.1  0.730   27.9 |       227.2   25.4  0.722   27.9
*         8 |        31.3   19.9  0.725   55.1 |       216.5   50.6  0.710   55.1
*        16 |        22.5   39.0  0.716  108.4 |       209.0   99.7  0.685  108.4
*        24 |        19.6   57.5  0.706  160.4 |       205.9  147.5  0.661  160.5
*        32 |        18.3   75.7  0.697  211.0 |       203.6  194.0  0.638  210.9
*        48 |        17.1  109.9  0.680  306.3 |       199.9  280.4  0.595  304.7
*        63 |        16.6  138.6  0.666  386.0 |       196.3  345.6  0.562  376.0
