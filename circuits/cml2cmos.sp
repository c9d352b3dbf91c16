* cml2cmos: CML-to-CMOS latch after each sampler. Its output is a full-swing CMOS level held for
* a whole quarter-rate period.
*
*   vdd --RLP-- lp          ln --RLN-- vdd        slave latch, no tail:
*     inn - N2 (drain lp)   N1 (drain ln) - inp    input pair on s1, N5 (gate clkp) to vss
*     ln  - N4 (drain lp)   N3 (drain ln) - lp     cross-coupled pair on s2, N6 (gate clkn) to vss
*   lp -> inverter (NP1/N7) -> o1 -> inverter (NP2/N8) -> out ;  ln -> matching inverter (NP3/N9)
*
* Timing: the sampler before it holds its decision while clkp is high; this latch is transparent
* then and holds while clkn is high (the sampler tracks), so out carries one decision from about
* 40 ps after the sampler's edge for a whole period (4 UI). out is high when the sampler's outp
* is high. Measured since (deser bench, circuits/deser4.sp): out rises about 25 ps after clkp but
* falls only when this latch regenerates, 8 ps (tt) to 20 ps (ss) after clkn, so its valid window
* is about 130 ps of the 250 ps at tt and ss, in the hold half; and under mismatch (mismatch bench,
* seed 1, tt) one latch's lp sat at 0.336 V in the transparent half, near the inverters' 0.35 V
* trip point (docs/failures.md). deser4 and the lane's reads sample it in the hold half.
*
* Sizes (this cell in ngspice with its sampler, tt/ss/ff):
* - The port list has no bias, so the latch has no tail: when on, its clock switch N5/N6 (12 fins,
*   gate at vdd) is in triode and the current is set by RL and the pair: about 0.18 mA.
* - RL = 3 kohm: the latched low level is 0.23 V at tt (0.25 V at ss), well under the 0.35 V trip
*   point of the inverters; 2 kohm left it at 0.32 V, too close to the trip point.
* - Input pair N1/N2, 4 fins: with 8 fins the kickback of this latch turning transparent (its
*   drains holding the previous decision) pulled the sampler the wrong way at the slow corner and
*   a -10 mV input was decided high; 4 fins removed it at tt, ss and ff.
* - Latch pair N3/N4, 8 fins: regenerates with RL = 3 kohm (gm*RL well above 1).
* - Inverters 2 + 2 fins: they drive the deserialiser's input (a few fins of gate).
.subckt cml2cmos inp inn clkp clkn out vdd vss
* slave latch, no tail: transparent while clkp is high, holds while clkn is high
RLP vdd lp {3000*rscale}
RLN vdd ln {3000*rscale}
N1 ln inp s1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N2 lp inn s1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
N3 ln lp s2 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
N4 lp ln s2 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
N5 s1 clkp vss vss nmos_lvt nfin=12 l=21n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
N6 s2 clkn vss vss nmos_lvt nfin=12 l=21n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
* two inverters from lp to out (same polarity); a matching inverter loads ln
NP1 o1 lp vdd vdd pmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N7 o1 lp vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NP2 out o1 vdd vdd pmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N8 out o1 vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NP3 o2 ln vdd vdd pmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
N9 o2 ln vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
CW1 lp vss {cwire}
CW2 ln vss {cwire}
CW3 s1 vss {cwire}
CW4 s2 vss {cwire}
CW5 o1 vss {cwire}
CW6 o2 vss {cwire}
CW7 out vss {cwire}
.ends cml2cmos
