* dco_reg: the oscillator's supply regulator, a low-dropout regulator with a PMOS pass device from
* the lane's 0.7 V rail, for the ring (circuits/dco.sp) on its output.
*
* Function: holds vreg at about 0.566 V (tt) whatever the lane's rail does, so that the ring's
* frequency does not follow the rail (the ring on a fixed supply moves about +2650 ppm per mV at
* 0.57 V, tt: 3.732 -> 4.029 GHz from 0.57 to 0.60 V, scratch runs of the dco bench's deck at
* coarse 20, fine 128, 2026-12-20, schematic). Its reference is made from a reference current
* input, iref (20 uA from outside, as the lane's bias takes; in the dco bench from a source of its
* own with 100 kohm across it): no bench voltage enters. Ports in order: vreg (output: the ring's
* supply), iref (reference current input), vdd (the lane's rail), vss.
*
* Topology:
*
*   vdd (lane rail) ---+-----------+-----------------------+
*                      |           |                       |
*                  NL1 |_|-+-|_| NL2 (pmos mirror)     NPASS |  pmos, 768 fins
*                      |   |     |                 vg -----|  (source on the rail)
*                 d1 --+---+     +------ vg  --------------+
*                      |         |                         |
*          vreg --| NA1           NA2 |-- iref (reference) +---- vreg ---+--- ring (dco)
*                      |         |                         |            |
*                      +-- tail -+                        CDEC 200 pF   ...
*                            |                             |
*                  nmid --| NT (tail, mirror of NR2)      vss
*                            |
*                           vss
*   iref --+-- NR1 (diode) -- nmid -- NR2 (diode) -- vss      CREF 1 pF on iref
*
*   The reference is iref's own level: the reference current through two stacked
*   diode-connected nmos_lvt of 12 fins (about 1.8 uA a fin, gm/ID 22: weak inversion, where
*   VGS at a fixed current moves little over the corners: 0.565 / 0.566 / 0.552 V at tt / ss / ff).
*   The error amplifier is a five-transistor OTA with unity feedback (vreg on NA1's gate, the
*   reference on NA2's): vreg up -> d1 and vg up -> the pass device's current down.
*
* Why this form (the rail's paths to the ring):
* - The pass device is a PMOS whose source is the rail. A PMOS pass whose gate is held to ground
*   would pass the rail's ripple as gm x v (its VSG moves with the rail). Here the gate is the
*   output of an OTA whose load is a pmos mirror on the rail: with a steady tail current the
*   OTA's output sits at the diode's level, a fixed VSG below the rail, so the gate follows the
*   rail and the pass device's VSG does not move with it; what is left is the pass device's
*   output conductance (its drain, vreg, to the rail) and the OTA's own mismatch of the two sides.
*   The gate's capacitance is mostly Cgs to the rail (the source) and Cgd to vreg, which CDEC
*   holds still: at high frequency too the gate moves with the rail, not with ground. The OTA's
*   tail is a mirror of the reference (ground-referred), so the rail does not enter there.
* - CDEC takes the ring's current pulses (eight edges a 250 ps period) and, above the loop's
*   bandwidth, the rail's ripple through the pass device's output resistance: the regulator's
*   rejection above about 10 MHz is CDEC against 1/gds of the pass device, and below it the loop
*   gain on top (AC runs below).
*
* Sizes (operating points, `op` of this block with the ring stood in by 636 ohm (0.89 mA, the
* ring's mean current at 4 GHz in the dco bench) in a scratch deck, 2026-12-20, schematic;
* tt / ss / ff; gm/ID and gm/gds from the OSDI device's own gm, gds and ids):
* - NR1/NR2 12 fins each (nmos_lvt): 21.3 / 21.0 / 21.8 uA, gm/ID 22.2 / 18.4 / 25.1; iref at
*   0.565 / 0.566 / 0.552 V. 8 fins gave 0.602 V at tt (dropout too small at ss: 0.665 V rail);
*   16 fins 0.541 V (the ring slower and more sensitive to its supply). The ASAP7 sizing summary
*   (nmos_lvt at VDS = 0.35 V) gives gm/ID 20 at 2.40 / 1.39 / 3.36 uA a fin and VGS 0.295 /
*   0.270 / 0.302 V: near 2 uA a fin the corners' VGS lie close together, which keeps vreg within
*   14 mV over the corners.
* - NT 32 fins at nmid: 55.7 / 54.9 / 56.8 uA (the regulator's own current from the rail).
* - NA1/NA2 32 fins nmos_rvt: about 28 uA each, gm/ID 26.6 / 21.7 / 30.0 (weak inversion),
*   gm 0.745 / 0.598 / 0.858 mS. rvt, not lvt: its higher threshold puts the tail node at 0.24 V
*   instead of 0.29 V and gives the pair 0.16 V of VDS; with an lvt pair (tail 0.29 V, the pair's
*   VDS near 0.09 V) the dc rejection was 21 dB against 30 dB with rvt (AC runs below, 8-fin
*   reference, 512-fin pass).
* - NL1/NL2 16 fins pmos_lvt: gm/ID 18.0 / 14.1 / 20.8; the OTA's gain gm(NA1) / (gds(NA1) +
*   gds(NL2)) is 18.3 / 11.5 / 21.4. pmos_slvt loads (lower VSG, more VDS for the pair) lost the
*   OTA's symmetry (d1 0.44 V, vg 0.38 V: the gate no longer sits at the diode's level), and the
*   rejection fell to 26 dB.
* - NPASS 768 fins pmos_lvt: 0.89 mA at VSD 0.134 / 0.098 / 0.182 V (the dropout), VSG 0.281 /
*   0.275 / 0.279 V, gm 17.3 / 12.0 / 20.6 mS, gm/gds 12.7 / 3.3 / 24 (at ss it works near its
*   linear region: the ss rail is 0.665 V), Cgg 30 fF. 256 fins needed VSG 0.37 V, pulled vg down
*   to 0.33 V and put NA2 in its linear region (rejection 8 dB); 512 fins 30 dB; 768 with the
*   pair of 32 fins gave the figures below; 1024 with 24-fin loads gave less at tt (56 against
*   71 dB at dc) and no more at 40 MHz.
* - CDEC 200 pF (times cscale), the output's decoupling: its area as a MOS capacitor at about
*   47 fF/um^2 (68.4 aF of gate a fin at VGS = vdd, nmos_lvt at tt, ASAP7 sizing summary, over
*   a 27 nm x 54 nm fin-and-gate pitch) is about 4300 um^2 (some 65 x 65 um), the block's
*   largest part by far. Its pole with the ring's small-signal resistance (about 213 ohm, dI/dV of
*   the ring: 908.8 -> 1049.5 uA from 0.57 to 0.60 V) is the loop's dominant pole (3.7 MHz);
*   a smaller CDEC would move the loop's crossing up towards the pole of the pass gate (the
*   OTA's output resistance, 1 / (gds(NA2) + gds(NL2)) = 25 kohm at tt, on 30 fF of gate:
*   about 200 MHz before the Miller part of Cgd). 100 pF was not run in the ring's bench.
* - CREF 1 pF (times cscale) on iref: the reference's node against the pair's Cgd coupling of
*   the ring's pulses and the reference current's own noise; 20 um^2.
* AC runs of the regulator with the ring stood in by 213 ohm to a fixed level (0.89 / 0.70 /
* 1.2 mA at tt / ss / ff), scratch decks, 2026-12-20, schematic: vreg over the rail's ripple at dc /
* 40 MHz / 200 MHz -71 / -47 / -32 dB (tt), -52 / -42 / -34 dB (ss), -56 / -48 / -32 dB (ff), no
* peaking in the response. On the running ring (dco bench, `signoff sim signoff/pilark.toml dco`,
* working tree on d6f6ed3, 2026-12-21, schematic; tt / ss / ff): vreg 0.5656 / 0.5674 / 0.5522 V,
* with the rail 10 mV down / up 0.56553-0.56558 / 0.56724-0.56746 / 0.55216-0.55219 V: 2.6 / 10.9
* / 1.4 uV per mV of the rail; the ring's frequency 9.0 / 28.6 / 6.1 ppm/mV at dc, 14.4 / 37.2 /
* 12.1 at 40 MHz and 69.6 / 52.6 / 66.9 at 200 MHz; the regulator's own current from the rail 55.6
* / 53.8 / 56.0 uA (the reference's 21 uA comes in at iref).
*
* Junction areas from the fin count (ASAP7 sizing summary, "Junction-area rule"); every local net
* carries {cwire} to vss. Compensation: none beyond CDEC (the output pole is dominant).

.subckt dco_reg vreg iref vdd vss

* reference: the reference current through two stacked diode-connected nmos (12 fins each)
NR1 iref iref nmid vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NR2 nmid nmid vss vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
CREF iref vss {1e-12*cscale}

* error amplifier: rvt nmos pair, lvt pmos mirror load, tail mirrored from the lower diode
NT tail nmid vss vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NA1 d1 vreg tail vss nmos_rvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NA2 vg iref tail vss nmos_rvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NL1 d1 d1 vdd vdd pmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NL2 vg d1 vdd vdd pmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9

* pass device and decoupling
NPASS vreg vg vdd vdd pmos_lvt nfin=768 l=21n asej=705.024e-15 adej=705.024e-15 psej=20.804e-6 pdej=20.804e-6
CDEC vreg vss {200e-12*cscale}

* wire loads
Cwiref iref vss {cwire}
Cwnmid nmid vss {cwire}
Cwtail tail vss {cwire}
Cwd1 d1 vss {cwire}
Cwvg vg vss {cwire}
Cwvreg vreg vss {cwire}

.ends dco_reg
