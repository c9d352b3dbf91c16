* summer: CML summer of one Pilark slice: the CTLE output minus the IIR tap, into the five samplers.
*
* Two NMOS pairs share one pair of resistive loads. The CTLE pair (inp/inn) is source-degenerated
* (split tails, RS between the sources) for linearity; the IIR pair (iirp/iirn) is a plain pair on
* one tail, and a pmos bleed (NBP/NBQ, mirrored from NBD) supplies part of its standing current so
* that the loads' drop stays near the first cut's. iirp drives outp's load and inp drives outn's, so
*     out = A * (inp - inn) - B * (iirp - iirn),   A about 1, B about 0.34 (small signal).
*
*          vdd                 vdd
*           |                   |
*          RLP || NBP          RLN || NBQ     168 ohm; NBP/NBQ pmos_lvt 12 fins, gate vbp
*   outp --+---------+   +-----+-- outn
*          |         |   |     |
*   inn -- N2  iirp--N3  N4--iirn  N1 -- inp   N1/N2 320 fins, N3/N4 24 fins
*          |         |   |     |
*         sn         +-si+     sp
*          +--- RS 175 ohm ----+
*         NTN        NTI      NTP              tails at vbn: 64, 52, 64 fins
*          |          |        |
*         vss        vss      vss
*
*   bleed bias: NBB (nmos_lvt 3 fins at vbn) into the diode NBD (pmos_lvt 3 fins): vbp
*
* Sizes. Operating points are from this cell in ngspice, as one of the four summers of
* benches/ctle_ac.sp (the circuit of benches/summer_ac.sp) at tt (0.7 V, 25 C): fed by the CTLE
* at codes 0 (its output common mode 0.605 V), IIR inputs at 0.575 V, vcm from a 0.55 V source,
* vbn from a 2-fin diode fed 20 uA, five samplers' gate load on the outputs; other corners where
* said.
* - Loads RLP/RLN 168 ohm: 0.729 mA through each (0.622 mA CTLE pair + 0.107 mA IIR pair), a
*   0.123 V drop: output common mode 0.577 V at tt, 0.524 V at ss, 0.634 V at ff. That suits the
*   samplers: circuits/cml_sampler.sp in track mode had a flat DC gain for input common modes
*   from 0.50 V to 0.62 V (1.47 to 1.53 at tt, 1.31 to 1.36 at ss, 1.49 to 1.55 at ff).
* - CTLE pair tails NTP/NTN, 64 fins at vbn: 0.622 mA each (9.7 uA per fin) at VDS 0.317 V.
* - CTLE pair N1/N2, 320 fins: 1.95 uA per fin, gm 13.4 mS, gm/ID 21.5, Cgg 11.3 fF, fT 188 GHz.
*   The low current density buys gm/ID, since the gain is about gm/ID x drop x (share of the load
*   current) / (1 + gm RS / 2) with the drop held near 0.12 V by the samplers' common mode.
* - RS 175 ohm (gm RS / 2 = 1.2): gain 1.00 (0.03 dB) at tt, -0.11 dB at ss, -0.27 dB at ff, and
*   the -3 dB bandwidth with the five samplers' load is 64.5 GHz (59 GHz ss, 76 GHz ff). Gain and
*   linearity trade against each other: in a sweep with an earlier IIR pair (16-fin tail, 175 ohm
*   loads), RS = 150, 200, 250 ohm gave gains of 1.08, 0.95, 0.84 and pad-to-summer compression of
*   4.4, 3.2, 2.5 % for +-150 mV per side at the pad. As built, pad to summer (CTLE at rd = 0):
*   3.6 % at tt, 5.0 % at ss and ff (benches/ctle_tran.sp; the CTLE alone 0.7, 2.0, 1.7 %).
* - IIR pair N3/N4, 24 fins, tail NTI 52 fins at vbn. The tap's largest contribution is about the
*   tail current times the load (a plain pair switches fully): the first cut's 12 fins on a
*   24-fin tail (255 uA) gave at most 36 to 41 mV at the summer output at m = 63, and the IIR
*   mux's output now swings half as much for the same current (its R halved, C doubled), so the
*   pair doubles its fins for twice the gain and takes 2.2 times the tail current: 549 uA
*   (488 ss, 587 ff; 10.6 uA per tail fin, 11.4 uA per pair fin at balance), tail node 0.233 V
*   (0.180, 0.289) with both inputs at 0.65 V (0.615, 0.685), about the IIR mux's output common
*   mode at m = 63, r = 0 (0.653 V tt). Gain per unit of IIR differential input: -0.339 (ac, 10 MHz) at tt, -0.304 at ss,
*   -0.343 at ff (first cut -0.177, -0.160, -0.178 on the same deck): gm about 2.0 mS a side
*   from the gain over the 168 ohm load, gm/ID about 7.4 (the first cut's 8.2 on the same
*   reading), so the pair is further from full switching at a given input. Top of the tap at the
*   summer output (the lane bench's IIR block bench, m = 63, r = 7, c = 0): 70.9 mV at tt,
*   62.2 mV at ss, 63.6 mV at ff (first cut 39.9, 38.9, 35.0). Headroom at that code: the on gate at vdd, the off
*   gate at the mux's low side (0.461 V tt, 0.441 V ss), tail node 0.190 V (0.145 ss). With the
*   first-cut mux load, 6- and 8-fin pairs on a 48-fin tail, or degenerated pairs (12 and 16
*   fins on split tails of 24 and 26 fins with 800 and 1000 ohm), left the tail node at 0.05 to
*   0.07 V at that code and gave 34 to 56 mV at tt.
* - Bleed: NBB (3 fins at vbn, 32 uA; 29 ss, 34 ff) into the pmos diode NBD (3 fins, vbp 0.258 V
*   tt), mirrored 4 : 1 in fins into NBP/NBQ: 90 uA into each output (81 ss, 93 ff; 2.8 : 1 in
*   current, the outputs' 0.15 V across the bleeders against the diode's 0.44 V), 60 % of the
*   147 uA per side that the larger IIR tail adds. Output common mode (CTLE input 0.592 V, IIR
*   inputs as above): 0.551 V at tt, 0.499 V at ss, 0.608 V at ff, 10 mV below the first cut's
*   0.561, 0.509, 0.617 V on the same deck (without the bleed, 25 mV below at tt in the IIR
*   block bench). The bleed's output conductance lowers the summer's gain by about 4 % (the IIR
*   tap's top went from 67.4 to 64.6 mV at tt in the block bench when it was added); a larger
*   bleed would restore more of the common mode and cost more gain.
* - Supply current (same deck, bias block included): 2.11 mA at tt against 1.78 mA for the first
*   cut, so about 1.79 mA, 1.25 mW a summer (first cut 1.46 mA, 1.02 mW).
* - The CTLE-pair and load figures above are the first cut's (IIR pair 12 fins, 24-fin tail);
*   they were not re-run with this IIR pair and bleed.
* - Every local net carries {cwire}; junction areas by the rule of pilark/sizing.py.
.subckt summer inp inn iirp iirn outp outn vbn vdd vss
* shared resistive loads
RLP vdd outp {168*rscale}
RLN vdd outn {168*rscale}
* CTLE pair (inp pulls outn down), split tails and degeneration
N1 outn inp sp vss nmos_lvt nfin=320 l=21n asej=2.938e-13 adej=2.938e-13 psej=8.708e-06 pdej=8.708e-06
N2 outp inn sn vss nmos_lvt nfin=320 l=21n asej=2.938e-13 adej=2.938e-13 psej=8.708e-06 pdej=8.708e-06
NTP sp vbn vss vss nmos_lvt nfin=64 l=21n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
NTN sn vbn vss vss nmos_lvt nfin=64 l=21n asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
RS sp sn {175*rscale}
* IIR pair (iirp pulls outp down) on one tail
N3 outp iirp si vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
N4 outn iirn si vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NTI si vbn vss vss nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
* bleed
NBB vbp vbn vss vss nmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=149e-9 pdej=149e-9
NBD vbp vbp vdd vdd pmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=149e-9 pdej=149e-9
NBP outp vbp vdd vdd pmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NBQ outn vbp vdd vdd pmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
CW7 vbp vss {cwire}
* wire loads
CW1 outp vss {cwire}
CW2 outn vss {cwire}
CW3 sp vss {cwire}
CW4 sn vss {cwire}
CW5 si vss {cwire}
.ends summer
