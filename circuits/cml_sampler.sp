* cml_sampler: CML sampler with the embedded first-post-cursor FIR tap and the threshold/offset
* DAC (after Roshan-Zamir et al., 2019, Section III): a continuous summing stage, never clocked,
* followed by a CML track-and-latch.
*
* stage 1, summing node ap/an (ap follows inp):
*     vdd ---R1P--- ap                             an ---R1N--- vdd
*     input  inn -- NA2 (drain ap)          NA1 (drain an) -- inp       source sa, tail NA7 (vbn)
*     FIR k  fkp -- NFkP (drain ap)         NFkN (drain an) -- fkn      k = 1, 2, 3, own source sfk,
*                                                           limiter NFLk (vbn) to dfk, tap DAC copy k
*     thr    ths -- NTP (drain ap)          NTN (drain an) -- thsb      source st, threshold DAC
* stage 2, track-and-latch (outp follows ap):
*     vdd ---RLP--- outp                           outn ---RLN--- vdd
*     track  an -- N2 (drain outp)          N1 (drain outn) -- ap       common source s1
*     latch  outn - N4 (drain outp)         N3 (drain outn) - outp      common source s2
*     clock  s1 -- N5 (gate clkn) --+-- N6 (gate clkp) -- s2
*                                   t --- N7 (gate vbn, tail) --- vss
* DACs (a bit: a group of tail fins at vbn over a switch of the same fins, gate = the bit):
*     tap bit b:  NFSb_1, NFSb_2, NFSb_3 (2^b fins each, drains df1, df2, df3) on one node fmb,
*                 over NFTb (3 x 2^b fins at vbn) and the switch NFWb (3 x 2^b fins, gate tapb)
*     thr bit b:  NTSb (2^b fins at vbn) over NTTb (2^b fins at vbn) and the switch NTWb
*                 (2^b fins, gate thb); the sign ths and its inverse thsb (NI1/NPI1) pick the side
*
* Behaviour: in track (clkp low) out = A * (in - w1*(2L-3) - vth), L the previous slice's level
* (thermometer f1..f3), w1 set by tap0..tap5, vth by ths (sign) and th0..th5; at the rising
* edge of clkp it regenerates and holds the decision while clkp is high (two UI). outp high means
* in > threshold; a positive threshold code (ths high) raises the threshold; L = 3 lowers outp.
* The FIR and threshold currents flow into stage 1 in both clock phases, so the threshold and the
* tap weight that a DC sweep in track mode measures are the ones the latch decides on.
*
* Why this topology (docs/failures.md, sampler entries; bench sampler_tran, schematic):
* - The first cut summed the FIR and threshold pairs on the latch's own outputs, their tails
*   switched by clkn. At ss the tails turned off at the latch edge at another rate than the track
*   pair, so the latch decided on another threshold than the DC one: with the lane's codes the
*   bottom sampler read +10 mV past its threshold low and the top one -10 mV high (sampler_tran
*   at ss, 2026-12-19). Here nothing that sets the threshold is clocked.
* - Its three FIR pairs shared one tail, a maximum circuit: a pair takes its third of the current
*   only when its gate is within a few mV of the other pairs' high gates, so the next slice's FIR
*   step waited for the previous decision's full swing (90 % of the step at 300 mV differential,
*   FIR loop margin -7.5 ps at ss). Here each pair has its own tail (90 % at 180 mV at ss).
* - A second stage costs one pole in the FIR loop (stage 1's R1 into stage 2's track pair,
*   about 3 ps, estimated from the fin counts) but the track gain rises from 1.3 to about 2.8
*   at ss.
*
* Sizes (operating points of this cell in ngspice, track mode, codes 0, input common mode
* vdd - 0.155 V, vbn from the bias block fed 20 uA; tt, with ss and ff in brackets):
* - Stage 1 input pair NA1/NA2, 24 fins: the summer drives five samplers, and 24 fins is what it
*   was sized for (docs/interfaces.md). 143 uA each (124, 154), gm 1.83 mS (1.39, 2.24), gm/ID
*   12.8 (11.2, 14.6), Cgg 1.01 fF.
* - Tail NA7, 28 fins at vbn: 285 uA (248, 308), 10.2 uA per fin at VDS 0.19 V. The tail also
*   bounds the threshold DAC: the pair must balance the threshold current at every code within
*   the +-0.2 V that the lane's DC measurement sweeps. With 24 fins the threshold at code 63 sat
*   at 196 mV at ff (input common mode 0.54 V), 4 mV from no crossing; 28 fins give 146 mV.
* - R1 = 800 ohm: stage-1 gain gm*R1 = 1.46 (1.33, 1.44); its output common mode 0.586 V (0.546,
*   0.636) keeps stage 2's track pair in saturation; R1 * C(ap) is about 3 ps.
* - FIR pairs NFkP/NFkN, 4 fins each (the gate load the previous slice's five samplers present,
*   20 fins a side, as before); own tails so that each pair switches on its own gate difference.
*   Limiter NFLk, 6 fins at vbn between the pair and its DAC: it caps a pair's current at about
*   60 uA (6 fins at about 10 uA, tt), so three pairs at tap 63 stay within what the input pair
*   can balance: without it (stacked sources, pairs of 2 + 2 fins with half of each side's
*   current to vdd) tap 63 had no crossing within +-0.2 V at ff. Below tap 16 it is in triode
*   and the weight is near linear.
* - Tap DAC with stacked sources: 1.9 mV per code per unit of 2L-3 at tt near zero (tap 4:
*   7.7 mV; 16: 19.6; 63: 30.9, compressing; the DC replica of the lane's sampler measurement).
*   Single-fin sources give about 1.6 times the current per code, so the lane's 12 mV would be
*   about 4 codes.
* - Threshold pair NTP/NTN, 8 fins; DAC with stacked sources: 2.45 mV per code at tt (code 16:
*   39.2 mV, 32: 78.4 mV, 63: 139.3 mV). Single-fin sources gave 4.3 mV per code and no crossing
*   at code 63 at tt (the pair cannot balance 63 single fins); a limiter in the threshold tail
*   (20 or 48 fins) compressed the range to 74 or 111 mV at tt (63 or 97 mV at ff), short of
*   the error sampler's outer level.
* - Stage 2 track pair N1/N2, 32 fins: 194 uA each (156, 218), gm 2.40 mS (1.76, 3.00), gm/ID
*   12.4; gain gm*RL = 2.4 (2.1, 2.4); total track gain about 3.5 (2.8, 3.5).
* - Latch pair N3/N4, 32 fins: 175 uA each when balanced, gm 2.34 mS: gm*RL = 2.3 > 1.
* - Clock switches N5/N6, 40 fins: s1 - t = 69 mV (73, 65) in triode at 387 uA.
* - Tail N7, 40 fins at vbn: 387 uA (312, 436), 9.7 uA per fin at VDS 0.16 V (0.12 at ss).
*   RL = 1000 ohm: latched swing 0.39 V (0.37, 0.35), above the 0.3 V a CML latch needs; track
*   common mode 0.506 V (0.478, 0.561). 40 fins with 1000 ohm instead of 48 fins with 850 ohm
*   save about 70 uA and keep the 20 samplers near their 12 mW budget; the FIR loop margin at
*   ss was 33.6 ps with them (sampler_tran, lane codes, one 10 mV run).
* - Supply current, codes 0, tt: 0.676 mA (ss 0.574, ff 0.740); with tap 6 and threshold 33
*   (the lane's order of codes) about 0.83 mA at tt.
* - Every device carries its junction areas by the rule of pilark/sizing.py; every local net
*   carries {cwire}; R1 and RL are written {R*rscale}.
*
* Bench figures (sampler_tran, schematic, 2026-12-19; lane codes = tap 6, thresholds -33/0/+33):
*   corner  codes  clk_to_fir  next slice 90 %  FIR loop margin  min after opposite  min with next swing
*   tt      0      10.7 ps     18.7 ps          43.8 ps          1.6 mV              0.9 mV
*   tt      lane   12.7 ps     19.8 ps          42.7 ps          3.8 mV (bottom)     3.8 mV (bottom)
*   ss      0      18.6 ps     26.9 ps          35.6 ps          1.9 mV              0.9 mV
*   ss      lane   20.2 ps *   26.8 ps          35.7 ps          10.9 mV (bottom)    10.9 mV (bottom)
*   ff      0       8.4 ps     15.7 ps          46.8 ps          1.6 mV              1.3 mV
*   ff      lane    9.1 ps     16.0 ps          46.5 ps          1.9 mV              1.9 mV
*   (clk_to_fir: worst of the three samplers and both signs, to the FIR pairs' 90 % level of 140 /
*   180 / 119 mV at tt / ss / ff; next slice 90 %: ckb's edge to 90 % of the observer's FIR step.)
*   * at ss with lane codes the bottom sampler decided +10 mV low, so its own clk_to_fir has no
*   value (the deck as run printed the next crossing, 135.5 ps; the deck now prints 1000); the
*   20.2 ps is the worst of the others. The bottom sampler's 10.9 mV at ss is open
*   (docs/failures.md). First cut at ss, same bench with tap 10 and thresholds -27/0/+27: +-10 mV
*   decided wrong by all three samplers, FIR loop margin -7.5 ps.
* Lane (lane bench, schematic, 2026-12-19): ss 0 symbol errors of 130, eye 61.8 mV, 0.567 UI,
* energy 0.524 pJ/bit (codes tap 3, thresholds -27/0/+27).
.subckt cml_sampler inp inn clkp clkn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ ths th0 th1 th2 th3 th4 th5 outp outn vbn vdd vss
* stage 1: continuous summing stage (input pair, FIR pairs, threshold pair into R1)
R1P vdd ap {800*rscale}
R1N vdd an {800*rscale}
NA1 an inp sa vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NA2 ap inn sa vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NA7 sa vbn vss vss nmos_lvt nfin=28 l=21n asej=2.57e-14 adej=2.57e-14 psej=8.24e-07 pdej=8.24e-07
* FIR: three pairs, each on its own source sf1..sf3, a limiter at vbn to df1..df3
NF1P ap f1p sf1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF1N an f1n sf1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFL1 sf1 vbn df1 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NF2P ap f2p sf2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF2N an f2n sf2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFL2 sf2 vbn df2 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NF3P ap f3p sf3 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF3N an f3n sf3 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFL3 sf3 vbn df3 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* tap DAC: per bit b, three sources of 2^b fins at vbn (one per FIR tail) on fmb, stacked on
* 3 x 2^b fins at vbn, over the bit's switch of 3 x 2^b fins
NFS0_1 df1 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFS0_2 df2 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFS0_3 df3 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFT0 fm0 vbn fx0 vss nmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
NFW0 fx0 tap0 vss vss nmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
NFS1_1 df1 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFS1_2 df2 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFS1_3 df3 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFT1 fm1 vbn fx1 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NFW1 fx1 tap1 vss vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NFS2_1 df1 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFS2_2 df2 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFS2_3 df3 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFT2 fm2 vbn fx2 vss nmos_lvt nfin=12 l=21n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
NFW2 fx2 tap2 vss vss nmos_lvt nfin=12 l=21n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
NFS3_1 df1 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFS3_2 df2 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFS3_3 df3 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFT3 fm3 vbn fx3 vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NFW3 fx3 tap3 vss vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NFS4_1 df1 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFS4_2 df2 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFS4_3 df3 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFT4 fm4 vbn fx4 vss nmos_lvt nfin=48 l=21n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
NFW4 fx4 tap4 vss vss nmos_lvt nfin=48 l=21n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
NFS5_1 df1 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NFS5_2 df2 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NFS5_3 df3 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NFT5 fm5 vbn fx5 vss nmos_lvt nfin=96 l=21n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06
NFW5 fx5 tap5 vss vss nmos_lvt nfin=96 l=21n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06
* threshold DAC: the sign bit steers the magnitude current to one side; per bit two stacked
* groups of 2^b fins at vbn over a switch of 2^b fins
NI1 thsb ths vss vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NPI1 thsb ths vdd vdd pmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTP ap ths st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTN an thsb st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTS0 st vbn tm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTT0 tm0 vbn tx0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTW0 tx0 th0 vss vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTS1 st vbn tm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTT1 tm1 vbn tx1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTW1 tx1 th1 vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTS2 st vbn tm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTT2 tm2 vbn tx2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTW2 tx2 th2 vss vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTS3 st vbn tm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTT3 tm3 vbn tx3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTW3 tx3 th3 vss vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTS4 st vbn tm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTT4 tm4 vbn tx4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTW4 tx4 th4 vss vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTS5 st vbn tm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NTT5 tm5 vbn tx5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NTW5 tx5 th5 vss vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
* stage 2: track-and-latch
RLP vdd outp {1000*rscale}
RLN vdd outn {1000*rscale}
N1 outn ap s1 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N2 outp an s1 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N3 outn outp s2 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N4 outp outn s2 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N5 s1 clkn t vss nmos_lvt nfin=40 l=21n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
N6 s2 clkp t vss nmos_lvt nfin=40 l=21n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
N7 t vbn vss vss nmos_lvt nfin=40 l=21n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
* wire loads
CW1 ap vss {cwire}
CW2 an vss {cwire}
CW3 sa vss {cwire}
CW4 sf1 vss {cwire}
CW5 sf2 vss {cwire}
CW6 sf3 vss {cwire}
CW7 st vss {cwire}
CW8 thsb vss {cwire}
CW9 outp vss {cwire}
CW10 outn vss {cwire}
CW11 s1 vss {cwire}
CW12 s2 vss {cwire}
CW13 t vss {cwire}
CW14 df1 vss {cwire}
CW15 df2 vss {cwire}
CW16 df3 vss {cwire}
CW17 fx0 vss {cwire}
CW18 fx1 vss {cwire}
CW19 fx2 vss {cwire}
CW20 fx3 vss {cwire}
CW21 fx4 vss {cwire}
CW22 fx5 vss {cwire}
CW23 tx0 vss {cwire}
CW24 tx1 vss {cwire}
CW25 tx2 vss {cwire}
CW26 tx3 vss {cwire}
CW27 tx4 vss {cwire}
CW28 tx5 vss {cwire}
CW29 tm0 vss {cwire}
CW30 tm1 vss {cwire}
CW31 tm2 vss {cwire}
CW32 tm3 vss {cwire}
CW33 tm4 vss {cwire}
CW34 tm5 vss {cwire}
CW35 fm0 vss {cwire}
CW36 fm1 vss {cwire}
CW37 fm2 vss {cwire}
CW38 fm3 vss {cwire}
CW39 fm4 vss {cwire}
CW40 fm5 vss {cwire}
.ends cml_sampler
