* cml_sampler: CML sampler (track-and-latch) with the embedded first-post-cursor FIR tap and the
* threshold/offset DAC (after Roshan-Zamir et al., 2019, Section III, Fig. 6).
*
*            vdd ---RLP---+ outp              outn +---RLN--- vdd
*                         |                        |
*   FIR  (f1p,f2p,f3p) -- NF*P            NF*N -- (f1n,f2n,f3n)     three equal pairs, tail = tap DAC
*   thr   ths --------- NTP                 NTN --- thsb            sign pair, tail = threshold DAC
*   track   inn -- N2 (drain outp)    N1 (drain outn) -- inp        track pair, common source s1
*   latch   outn - N4 (drain outp)    N3 (drain outn) - outp        cross-coupled, common source s2
*   clock   s1 -- N5 (gate clkn) --+-- N6 (gate clkp) -- s2
*                                  t --- N7 (gate vbn, tail) --- vss
*   The FIR and threshold tails pass through their own clock switches (NFC, NTC, gate clkn), so
*   they act only while the sampler tracks and never fight the latch.
*
* Behaviour: while clkp is low the sampler tracks: out = A * (in - w1*(2L-3) - vth), where L is
* the previous slice's level (thermometer f1..f3, each pair fully switched by the 0.33 V CML swing
* of the previous sampler), w1 is set by tap0..tap5 and vth by ths (sign) and th0..th5. At the
* rising edge of clkp it regenerates, and holds the decision (about 0.3 V differential) while clkp is
* high (two UI). outp high means in > threshold. Clocks are full swing (docs/interfaces.md).
*
* Sizes (operating points from this cell in ngspice at tt, 0.7 V, track mode, input CM 0.56 V,
* vbn from a 2-fin diode fed 20 uA; see also docs/sizing.md):
* - Supply headroom sets the topology: at 0.7 V a tail current source under a small-swing clock
*   pair under the input pair does not fit (the tail fell to 56 mV and the latch lost its gain), so
*   the clock switches take full-swing clocks and sit in triode when on (t = 0.11 V, s1 = 0.19 V).
* - Tail N7, 48 fins at vbn: 363 uA (7.6 uA per fin at VDS 0.11 V, below its 0.15 V vdssat).
*   RL = 800 ohm: latched swing 0.363 mA * 0.8 k = 0.29 V, above the 0.3 V-class swing a CML latch
*   needs on ASAP7 (0.26 V at ss); output common mode in track 0.555 V.
* - Track pair N1/N2, 24 fins: 181 uA each, gm 2.0 mS (gm/ID 11), Cgg 1.06 fF (fT about 300 GHz);
*   small-signal track gain gm*RL = 1.6. Fewer fins starved the tail (12 fins: 100 uA in all).
* - Latch pair N3/N4, 24 fins: same current, gm*RL = 1.6 > 1, so it regenerates; a 10 mV input
*   reached 0.15 V differential in 25 ps at tt (12 ps for 40 mV).
* - Clock switches N5/N6, 32 fins: 75 mV triode drop (s1 - t) at 181 uA, sized to keep t
*   above 0.1 V.
* - FIR pairs, 4 fins each (fully switched by 0.33 V), common tail through NFC (16 fins) into the
*   tap DAC: 2^k fins at vbn per bit, each over a switch of equal size. Measured in track mode at
*   tt (DC): 1.1 mV of input-referred weight per code per unit of 2L-3 (tap 4: 4.5 mV, tap 16:
*   17.4 mV), linear in L.
* - Threshold pair NTP/NTN, 8 fins, steered fully by the CMOS sign bit (local inverter NI1/NPI1);
*   its DAC like the tap DAC: 3.4 mV per LSB near zero, 26.5 mV at code 8, 87 mV at code 32
*   (compressing as the extra current lowers the common mode).
* - Every local net carries {cwire}; junction areas by the rule of pilark/sizing.py.
* Supply current at tt: 0.38 mA (track, codes 0).
.subckt cml_sampler inp inn clkp clkn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ ths th0 th1 th2 th3 th4 th5 outp outn vbn vdd vss
* resistive loads
RLP vdd outp {800*rscale}
RLN vdd outn {800*rscale}
* track pair (inp high pulls outn down, so outp follows inp)
N1 outn inp s1 vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
N2 outp inn s1 vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
* regeneration pair
N3 outn outp s2 vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
N4 outp outn s2 vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
* clock steering: track while clkn is high, latch while clkp is high
N5 s1 clkn t vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N6 s2 clkp t vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
* tail
N7 t vbn vss vss nmos_lvt nfin=48 l=21n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
* embedded first-post-cursor FIR tap: three equal pairs, common source sf
NF1P outp f1p sf vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF1N outn f1n sf vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF2P outp f2p sf vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF2N outn f2n sf vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF3P outp f3p sf vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF3N outn f3n sf vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFC sf clkn df vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
* tap DAC: 2^k fins of current source at vbn in series with a switch of the same size
NFS0 df vbn fx0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFW0 fx0 tap0 vss vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFS1 df vbn fx1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFW1 fx1 tap1 vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFS2 df vbn fx2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFW2 fx2 tap2 vss vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFS3 df vbn fx3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFW3 fx3 tap3 vss vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFS4 df vbn fx4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFW4 fx4 tap4 vss vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFS5 df vbn fx5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NFW5 fx5 tap5 vss vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
* threshold and offset DAC: the sign bit steers the magnitude current to one side
NI1 thsb ths vss vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NPI1 thsb ths vdd vdd pmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTP outp ths st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTN outn thsb st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTC st clkn dt vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTS0 dt vbn tx0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTW0 tx0 th0 vss vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTS1 dt vbn tx1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTW1 tx1 th1 vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTS2 dt vbn tx2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTW2 tx2 th2 vss vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTS3 dt vbn tx3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTW3 tx3 th3 vss vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTS4 dt vbn tx4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTW4 tx4 th4 vss vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTS5 dt vbn tx5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NTW5 tx5 th5 vss vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
* wire loads
CW1 outp vss {cwire}
CW2 outn vss {cwire}
CW3 s1 vss {cwire}
CW4 s2 vss {cwire}
CW5 t vss {cwire}
CW6 sf vss {cwire}
CW7 df vss {cwire}
CW8 st vss {cwire}
CW9 dt vss {cwire}
CW10 thsb vss {cwire}
.ends cml_sampler
