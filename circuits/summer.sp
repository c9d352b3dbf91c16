* summer: CML summer of one Pilark slice: the CTLE output minus the IIR tap, into the five samplers.
*
* Two NMOS pairs share one pair of resistive loads. The CTLE pair (inp/inn) is source-degenerated
* (split tails, RS between the sources) for linearity; the IIR pair (iirp/iirn) is a plain pair on
* one tail. iirp drives outp's load and inp drives outn's, so
*     out = A * (inp - inn) - B * (iirp - iirn),   A about 1, B about 0.17 (small signal).
*
*          vdd                 vdd
*           |                   |
*          RLP                 RLN            168 ohm
*   outp --+---------+   +-----+-- outn
*          |         |   |     |
*   inn -- N2  iirp--N3  N4--iirn  N1 -- inp   N1/N2 320 fins, N3/N4 12 fins
*          |         |   |     |
*         sn         +-si+     sp
*          +--- RS 175 ohm ----+
*         NTN        NTI      NTP              tails at vbn: 64, 24, 64 fins
*          |          |        |
*         vss        vss      vss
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
* - IIR pair N3/N4, 12 fins, tail NTI 24 fins at vbn: 107 uA per side (8.9 uA per fin), gm 1.06 mS,
*   gm/ID 9.9, fT 309 GHz; tail VDS 0.188 V at an IIR common mode of 0.575 V. Gain per unit of IIR
*   differential input: -0.173 (ac, 10 MHz) at tt, -0.158 at ss, -0.171 at ff. Not degenerated,
*   it compresses for large taps: the DC transfer over +-50 mV per side is -0.168 and over
*   +-150 mV per side -0.121 at tt, so its full contribution is about +-36 mV differential. Its
*   -3 dB bandwidth is 40 GHz at tt.
* - Supply current 1.46 mA, 1.02 mW at tt (0.93 mW ss, 1.10 mW ff).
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
