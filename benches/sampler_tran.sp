* sampler_tran: cml_sampler in its slice, with the first-tap loop into the next slice (transient)
*
* What it instantiates (every cell from the library; codes are static CMOS levels):
*   slice under test, clock ckb: three data samplers XD1 (bottom), XD2 (middle), XD3 (top), the
*     samplers under test, and the error sampler XDE, each with its cml2cmos (XL1..XL3, XLE; each
*     latch output loaded by 0.5 fF, as in the lane); FIR inputs from the previous slice held at
*     level 1 through 50 ohm
*   next slice, clock ckc one UI later: three data samplers and the error sampler (XN1..XN3, XNE)
*     with their cml2cmos, FIR inputs f1, f2, f3 = the decisions of XD1, XD2, XD3; and the
*     observer XO, a fifth sampler of the next slice held in track (clkp at vss, clkn at vdd)
*     whose output shows the FIR step settle; its own output load is 36 fins of nmos_lvt gate a
*     side (a data sampler's: five FIR gates, its latch and a mux pair)
*   iir_mux: the slice under test on its slice-a pairs, the next slice on its b pairs, c and d at
*     level 0; window clocks as in rx_lane; codes m = 53, r = 4, c = 5 (the lane's at tt)
*   four clkbufs, one per phase pair: (pb, pbn), (pc, pcn), (pbn, pb), (pcn, pc); phases 0 / vdd,
*     4 GHz, 15 ps edges, each through 50 ohm. So each data clock drives four samplers, four
*     latches and the mux's window switches, as a data clock of rx_lane does
*   XREF: a copy of the sampler in static track whose f1 pair is driven about vdd - 0.165 V
*     (the CML midpoint) by two bench sources: the FIR pair's switching level
*   bias from a 20 uA reference through 100 kohm
* Data: each sampler under test has its own input, a pair of 50 ohm sources with 15 ps edges
* about vcmi = vdd - 0.155 V (the summer output common mode of the lane: 0.509 V at ss);
* the error sampler shares XD2's. The inputs are differential values:
*   slot j (one per clock period, the sampler's edge te_j): the test value from te_j - 2.5 UI,
*   the next symbol from te_j + 0.5 UI (15 ps ramps):
*     j0 +fs (warm-up), j1 -fs, j2 vth + ap (after an opposite full-scale decision),
*     j3 +fs, j4 vth - an (after an opposite full-scale decision),
*     j5 vth + np with the next symbol at -fs, j6 vth - nn with the next symbol at +fs
*   fs = 0.18 V (a PAM4 outer level with its ISI); vth is the sampler's DC threshold (track mode,
*   from a DC sweep of VDk at the configuration's codes), so each test value is an input past
*   its threshold.
* Configurations: c0, every code of the samplers under test 0; lane, tap code 6 and thresholds
* -33, 0, +33 (w1 about 12 mV per unit of 2L-3 and thresholds about +-81 mV at tt, the lane's
* targets); the next slice always at tap 6, thresholds -33, 0, +33.
* Searches: per sampler and test, the smallest input decided right (the cml2cmos output at
* te + 2.5 UI, as the lane reads it) by bisection: 10 mV first, then halving between the last
* wrong and the last right value (0 and 40 mV to start); 1000 means none was right.
* Figures (each per configuration and sampler, then the worst of all without suffix):
*   clkbuf_delay_ps            phase pb at vdd/2 to ckbp at vdd/2
*   vth_<cfg>_<dut>_mv         DC threshold (track mode) at the configuration's codes
*   fir_switch_level_<cfg>_mv  differential f1 input at which the reference copy's FIR step is
*                              90 % of its step from 0 to 0.33 V
*   clk_to_fir_ps              ckb's edge (vdd/2) to the sampler's differential output crossing
*                              that level, 10 mV input after an opposite full-scale decision
*                              (rise: +10 mV after -fs, fall: -10 mV after +fs); worst; 1000
*                              where the output does not cross it within the hold (125 ps)
*   next_slice_90pct_<cfg>_<rise|fall>_ps  ckb's edge to 90 % of the observer's FIR step (its
*                              output at the edge to its output 110 ps later), the three
*                              samplers under test deciding together
*   fir_loop_margin_ps         one UI less that time: what is left before the next slice's edge
*   min_after_opposite_mv      smallest input decided right after an opposite full-scale decision
*   min_with_next_swing_mv     smallest input decided right with the next symbol at the opposite
*                              full scale
*   bench_supply_<cfg>_ma      the bench's whole supply current (every cell above)
* The measures tsw_* and tob_* (crossings) may find nothing where a sampler is wrong or slow; the
* deck then prints 1000 for the figure. A transient cut short prints an Error line.
* The deck needs the header (models, .temp, vdd, rscale, cscale, cwire) and the cells
* cml_sampler, cml2cmos, clkbuf, iir_mux and bias before it.

.param ui=62.5p tper=250p tedge=15p tb0=300p tdel=16p
.param fs=0.18 vcmi={vdd-0.155}
* thresholds of the three samplers under test (set from the DC sweep) and the test inputs
.param vth1=0 vth2=0 vth3=0
.param ap1=0.01 an1=0.01 np1=0.01 nn1=0.01
.param ap2=0.01 an2=0.01 np2=0.01 nn2=0.01
.param ap3=0.01 an3=0.01 np3=0.01 nn3=0.01
* code bits (1 = vdd): tap code of the samplers under test, sign and magnitude of each threshold
.param bt0=0 bt1=0 bt2=0 bt3=0 bt4=0 bt5=0
.param bs1=0 bh1_0=0 bh1_1=0 bh1_2=0 bh1_3=0 bh1_4=0 bh1_5=0
.param bs2=0 bh2_0=0 bh2_1=0 bh2_2=0 bh2_3=0 bh2_4=0 bh2_5=0
.param bs3=0 bh3_0=0 bh3_1=0 bh3_2=0 bh3_3=0 bh3_4=0 bh3_5=0

VDD vdd 0 {vdd}
* reference current through 100 kohm of source resistance, and the bias block
IREF vdd iref 20u
RREF vdd iref 100k
XBIAS iref vbn vcmx vdd 0 bias

* quarter-rate phases, 0 / vdd, 15 ps edges, each through 50 ohm: pb (slice under test), pc one
* UI later (next slice), their complements pbn, pcn; one clkbuf per phase pair as in rx_lane
VPB spb 0 pulse(0 {vdd} {tb0-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
VPBN spbn 0 pulse({vdd} 0 {tb0-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
RPB spb pb 50
RPBN spbn pbn 50
VPC spc 0 pulse(0 {vdd} {tb0+ui-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
VPCN spcn 0 pulse({vdd} 0 {tb0+ui-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
RPC spc pc 50
RPCN spcn pcn 50
XCKB pb pbn ckbp ckbn vbn vdd 0 clkbuf
XCKC pc pcn ckcp ckcn vbn vdd 0 clkbuf
XCK2 pbn pb ck2p ck2n vbn vdd 0 clkbuf
XCK3 pcn pc ck3p ck3n vbn vdd 0 clkbuf

* static levels: CML high and low (vdd, vdd - 0.33 V), code bits, through 50 ohm
VCMLH scmlh 0 {vdd}
RCMLH scmlh cmlh 50
VCMLL scmll 0 {vdd-0.33}
RCMLL scmll cmll 50
VBT0 bt0 0 {vdd*bt0}
VBT1 bt1 0 {vdd*bt1}
VBT2 bt2 0 {vdd*bt2}
VBT3 bt3 0 {vdd*bt3}
VBT4 bt4 0 {vdd*bt4}
VBT5 bt5 0 {vdd*bt5}
VBS1 bs1 0 {vdd*bs1}
VBH1_0 bh1_0 0 {vdd*bh1_0}
VBH1_1 bh1_1 0 {vdd*bh1_1}
VBH1_2 bh1_2 0 {vdd*bh1_2}
VBH1_3 bh1_3 0 {vdd*bh1_3}
VBH1_4 bh1_4 0 {vdd*bh1_4}
VBH1_5 bh1_5 0 {vdd*bh1_5}
VBS2 bs2 0 {vdd*bs2}
VBH2_0 bh2_0 0 {vdd*bh2_0}
VBH2_1 bh2_1 0 {vdd*bh2_1}
VBH2_2 bh2_2 0 {vdd*bh2_2}
VBH2_3 bh2_3 0 {vdd*bh2_3}
VBH2_4 bh2_4 0 {vdd*bh2_4}
VBH2_5 bh2_5 0 {vdd*bh2_5}
VBS3 bs3 0 {vdd*bs3}
VBH3_0 bh3_0 0 {vdd*bh3_0}
VBH3_1 bh3_1 0 {vdd*bh3_1}
VBH3_2 bh3_2 0 {vdd*bh3_2}
VBH3_3 bh3_3 0 {vdd*bh3_3}
VBH3_4 bh3_4 0 {vdd*bh3_4}
VBH3_5 bh3_5 0 {vdd*bh3_5}
* next slice's tap code 10 (the lane's), its thresholds -27, 0, +27 (sign bits nts1..nts3)
VNT0 nt0 0 0
VNT1 nt1 0 {vdd}
VNT2 nt2 0 {vdd}
VNT3 nt3 0 0
VNT4 nt4 0 0
VNT5 nt5 0 0
VNTP ntp 0 {vdd}
VNTZ ntz 0 0

* data inputs of the three samplers under test: each a pair of 50 ohm sources with 15 ps edges
* about vcmi; VDk (0 V in the transient) is the DC sweep's differential input
VI1P si1p 0 pwl(
+ {0} {vcmi+(0)/2} {tb0+tdel+0*tper-2.5*ui} {vcmi+(0)/2} {tb0+tdel+0*tper-2.5*ui+tedge} {vcmi+(fs)/2} {tb0+tdel+1*tper-2.5*ui} {vcmi+(fs)/2}
+ {tb0+tdel+1*tper-2.5*ui+tedge} {vcmi+(-fs)/2} {tb0+tdel+2*tper-2.5*ui} {vcmi+(-fs)/2} {tb0+tdel+2*tper-2.5*ui+tedge} {vcmi+(vth1+ap1)/2} {tb0+tdel+3*tper-2.5*ui} {vcmi+(vth1+ap1)/2}
+ {tb0+tdel+3*tper-2.5*ui+tedge} {vcmi+(fs)/2} {tb0+tdel+4*tper-2.5*ui} {vcmi+(fs)/2} {tb0+tdel+4*tper-2.5*ui+tedge} {vcmi+(vth1-an1)/2} {tb0+tdel+5*tper-2.5*ui} {vcmi+(vth1-an1)/2}
+ {tb0+tdel+5*tper-2.5*ui+tedge} {vcmi+(vth1+np1)/2} {tb0+tdel+5*tper+0.5*ui} {vcmi+(vth1+np1)/2} {tb0+tdel+5*tper+0.5*ui+tedge} {vcmi+(-fs)/2} {tb0+tdel+6*tper-2.5*ui} {vcmi+(-fs)/2}
+ {tb0+tdel+6*tper-2.5*ui+tedge} {vcmi+(vth1-nn1)/2} {tb0+tdel+6*tper+0.5*ui} {vcmi+(vth1-nn1)/2} {tb0+tdel+6*tper+0.5*ui+tedge} {vcmi+(fs)/2}
+ )
VI1N si1n 0 pwl(
+ {0} {vcmi-(0)/2} {tb0+tdel+0*tper-2.5*ui} {vcmi-(0)/2} {tb0+tdel+0*tper-2.5*ui+tedge} {vcmi-(fs)/2} {tb0+tdel+1*tper-2.5*ui} {vcmi-(fs)/2}
+ {tb0+tdel+1*tper-2.5*ui+tedge} {vcmi-(-fs)/2} {tb0+tdel+2*tper-2.5*ui} {vcmi-(-fs)/2} {tb0+tdel+2*tper-2.5*ui+tedge} {vcmi-(vth1+ap1)/2} {tb0+tdel+3*tper-2.5*ui} {vcmi-(vth1+ap1)/2}
+ {tb0+tdel+3*tper-2.5*ui+tedge} {vcmi-(fs)/2} {tb0+tdel+4*tper-2.5*ui} {vcmi-(fs)/2} {tb0+tdel+4*tper-2.5*ui+tedge} {vcmi-(vth1-an1)/2} {tb0+tdel+5*tper-2.5*ui} {vcmi-(vth1-an1)/2}
+ {tb0+tdel+5*tper-2.5*ui+tedge} {vcmi-(vth1+np1)/2} {tb0+tdel+5*tper+0.5*ui} {vcmi-(vth1+np1)/2} {tb0+tdel+5*tper+0.5*ui+tedge} {vcmi-(-fs)/2} {tb0+tdel+6*tper-2.5*ui} {vcmi-(-fs)/2}
+ {tb0+tdel+6*tper-2.5*ui+tedge} {vcmi-(vth1-nn1)/2} {tb0+tdel+6*tper+0.5*ui} {vcmi-(vth1-nn1)/2} {tb0+tdel+6*tper+0.5*ui+tedge} {vcmi-(fs)/2}
+ )
VD1 sd1p si1p dc 0
RI1P sd1p i1p 50
RI1N si1n i1n 50
VI2P si2p 0 pwl(
+ {0} {vcmi+(0)/2} {tb0+tdel+0*tper-2.5*ui} {vcmi+(0)/2} {tb0+tdel+0*tper-2.5*ui+tedge} {vcmi+(fs)/2} {tb0+tdel+1*tper-2.5*ui} {vcmi+(fs)/2}
+ {tb0+tdel+1*tper-2.5*ui+tedge} {vcmi+(-fs)/2} {tb0+tdel+2*tper-2.5*ui} {vcmi+(-fs)/2} {tb0+tdel+2*tper-2.5*ui+tedge} {vcmi+(vth2+ap2)/2} {tb0+tdel+3*tper-2.5*ui} {vcmi+(vth2+ap2)/2}
+ {tb0+tdel+3*tper-2.5*ui+tedge} {vcmi+(fs)/2} {tb0+tdel+4*tper-2.5*ui} {vcmi+(fs)/2} {tb0+tdel+4*tper-2.5*ui+tedge} {vcmi+(vth2-an2)/2} {tb0+tdel+5*tper-2.5*ui} {vcmi+(vth2-an2)/2}
+ {tb0+tdel+5*tper-2.5*ui+tedge} {vcmi+(vth2+np2)/2} {tb0+tdel+5*tper+0.5*ui} {vcmi+(vth2+np2)/2} {tb0+tdel+5*tper+0.5*ui+tedge} {vcmi+(-fs)/2} {tb0+tdel+6*tper-2.5*ui} {vcmi+(-fs)/2}
+ {tb0+tdel+6*tper-2.5*ui+tedge} {vcmi+(vth2-nn2)/2} {tb0+tdel+6*tper+0.5*ui} {vcmi+(vth2-nn2)/2} {tb0+tdel+6*tper+0.5*ui+tedge} {vcmi+(fs)/2}
+ )
VI2N si2n 0 pwl(
+ {0} {vcmi-(0)/2} {tb0+tdel+0*tper-2.5*ui} {vcmi-(0)/2} {tb0+tdel+0*tper-2.5*ui+tedge} {vcmi-(fs)/2} {tb0+tdel+1*tper-2.5*ui} {vcmi-(fs)/2}
+ {tb0+tdel+1*tper-2.5*ui+tedge} {vcmi-(-fs)/2} {tb0+tdel+2*tper-2.5*ui} {vcmi-(-fs)/2} {tb0+tdel+2*tper-2.5*ui+tedge} {vcmi-(vth2+ap2)/2} {tb0+tdel+3*tper-2.5*ui} {vcmi-(vth2+ap2)/2}
+ {tb0+tdel+3*tper-2.5*ui+tedge} {vcmi-(fs)/2} {tb0+tdel+4*tper-2.5*ui} {vcmi-(fs)/2} {tb0+tdel+4*tper-2.5*ui+tedge} {vcmi-(vth2-an2)/2} {tb0+tdel+5*tper-2.5*ui} {vcmi-(vth2-an2)/2}
+ {tb0+tdel+5*tper-2.5*ui+tedge} {vcmi-(vth2+np2)/2} {tb0+tdel+5*tper+0.5*ui} {vcmi-(vth2+np2)/2} {tb0+tdel+5*tper+0.5*ui+tedge} {vcmi-(-fs)/2} {tb0+tdel+6*tper-2.5*ui} {vcmi-(-fs)/2}
+ {tb0+tdel+6*tper-2.5*ui+tedge} {vcmi-(vth2-nn2)/2} {tb0+tdel+6*tper+0.5*ui} {vcmi-(vth2-nn2)/2} {tb0+tdel+6*tper+0.5*ui+tedge} {vcmi-(fs)/2}
+ )
VD2 sd2p si2p dc 0
RI2P sd2p i2p 50
RI2N si2n i2n 50
VI3P si3p 0 pwl(
+ {0} {vcmi+(0)/2} {tb0+tdel+0*tper-2.5*ui} {vcmi+(0)/2} {tb0+tdel+0*tper-2.5*ui+tedge} {vcmi+(fs)/2} {tb0+tdel+1*tper-2.5*ui} {vcmi+(fs)/2}
+ {tb0+tdel+1*tper-2.5*ui+tedge} {vcmi+(-fs)/2} {tb0+tdel+2*tper-2.5*ui} {vcmi+(-fs)/2} {tb0+tdel+2*tper-2.5*ui+tedge} {vcmi+(vth3+ap3)/2} {tb0+tdel+3*tper-2.5*ui} {vcmi+(vth3+ap3)/2}
+ {tb0+tdel+3*tper-2.5*ui+tedge} {vcmi+(fs)/2} {tb0+tdel+4*tper-2.5*ui} {vcmi+(fs)/2} {tb0+tdel+4*tper-2.5*ui+tedge} {vcmi+(vth3-an3)/2} {tb0+tdel+5*tper-2.5*ui} {vcmi+(vth3-an3)/2}
+ {tb0+tdel+5*tper-2.5*ui+tedge} {vcmi+(vth3+np3)/2} {tb0+tdel+5*tper+0.5*ui} {vcmi+(vth3+np3)/2} {tb0+tdel+5*tper+0.5*ui+tedge} {vcmi+(-fs)/2} {tb0+tdel+6*tper-2.5*ui} {vcmi+(-fs)/2}
+ {tb0+tdel+6*tper-2.5*ui+tedge} {vcmi+(vth3-nn3)/2} {tb0+tdel+6*tper+0.5*ui} {vcmi+(vth3-nn3)/2} {tb0+tdel+6*tper+0.5*ui+tedge} {vcmi+(fs)/2}
+ )
VI3N si3n 0 pwl(
+ {0} {vcmi-(0)/2} {tb0+tdel+0*tper-2.5*ui} {vcmi-(0)/2} {tb0+tdel+0*tper-2.5*ui+tedge} {vcmi-(fs)/2} {tb0+tdel+1*tper-2.5*ui} {vcmi-(fs)/2}
+ {tb0+tdel+1*tper-2.5*ui+tedge} {vcmi-(-fs)/2} {tb0+tdel+2*tper-2.5*ui} {vcmi-(-fs)/2} {tb0+tdel+2*tper-2.5*ui+tedge} {vcmi-(vth3+ap3)/2} {tb0+tdel+3*tper-2.5*ui} {vcmi-(vth3+ap3)/2}
+ {tb0+tdel+3*tper-2.5*ui+tedge} {vcmi-(fs)/2} {tb0+tdel+4*tper-2.5*ui} {vcmi-(fs)/2} {tb0+tdel+4*tper-2.5*ui+tedge} {vcmi-(vth3-an3)/2} {tb0+tdel+5*tper-2.5*ui} {vcmi-(vth3-an3)/2}
+ {tb0+tdel+5*tper-2.5*ui+tedge} {vcmi-(vth3+np3)/2} {tb0+tdel+5*tper+0.5*ui} {vcmi-(vth3+np3)/2} {tb0+tdel+5*tper+0.5*ui+tedge} {vcmi-(-fs)/2} {tb0+tdel+6*tper-2.5*ui} {vcmi-(-fs)/2}
+ {tb0+tdel+6*tper-2.5*ui+tedge} {vcmi-(vth3-nn3)/2} {tb0+tdel+6*tper+0.5*ui} {vcmi-(vth3-nn3)/2} {tb0+tdel+6*tper+0.5*ui+tedge} {vcmi-(fs)/2}
+ )
VD3 sd3p si3p dc 0
RI3P sd3p i3p 50
RI3N si3n i3n 50

* slice under test: three data samplers (the samplers under test) and the error sampler, clock
* ckb; FIR inputs from the previous slice held at level 1 (f1 high, f2 and f3 low)
RF1P cmlh pf1p 50
RF1N cmll pf1n 50
RF2P cmll pf2p 50
RF2N cmlh pf2n 50
RF3P cmll pf3p 50
RF3N cmlh pf3n 50
XD1 i1p i1n ckbp ckbn pf1p pf1n pf2p pf2n pf3p pf3n bt0 bt1 bt2 bt3 bt4 bt5
+ bs1 bh1_0 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 d1p d1n vbn vdd 0 cml_sampler
XD2 i2p i2n ckbp ckbn pf1p pf1n pf2p pf2n pf3p pf3n bt0 bt1 bt2 bt3 bt4 bt5
+ bs2 bh2_0 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 d2p d2n vbn vdd 0 cml_sampler
XD3 i3p i3n ckbp ckbn pf1p pf1n pf2p pf2n pf3p pf3n bt0 bt1 bt2 bt3 bt4 bt5
+ bs3 bh3_0 bh3_1 bh3_2 bh3_3 bh3_4 bh3_5 d3p d3n vbn vdd 0 cml_sampler
XDE i2p i2n ckbp ckbn pf1p pf1n pf2p pf2n pf3p pf3n bt0 bt1 bt2 bt3 bt4 bt5 ntz 0 0 0 0 0 0 dep den vbn vdd 0 cml_sampler
XL1 d1p d1n ckbp ckbn q1 vdd 0 cml2cmos
CQ1 q1 0 0.5f
XL2 d2p d2n ckbp ckbn q2 vdd 0 cml2cmos
CQ2 q2 0 0.5f
XL3 d3p d3n ckbp ckbn q3 vdd 0 cml2cmos
CQ3 q3 0 0.5f
XLE dep den ckbp ckbn qe vdd 0 cml2cmos
CQE qe 0 0.5f

* next slice (clock ckc): three data samplers and the error sampler, FIR inputs from the slice
* under test, its input held at vcmi through 50 ohm; and the observer XO, a fifth sampler of the
* next slice held in track (clkp at vss, clkn at vdd) whose output shows the FIR step settle
VNCM sncm 0 {vcmi}
RNCP sncm ninp 50
RNCN sncm ninn 50
XN1 ninp ninn ckcp ckcn d1p d1n d2p d2n d3p d3n nt0 nt1 nt2 nt3 nt4 nt5
+ ntz ntp ntz ntz ntz ntz ntp n1p n1n vbn vdd 0 cml_sampler
XLN1 n1p n1n ckcp ckcn qn1 vdd 0 cml2cmos
CQN1 qn1 0 0.5f
XN2 ninp ninn ckcp ckcn d1p d1n d2p d2n d3p d3n nt0 nt1 nt2 nt3 nt4 nt5
+ ntz ntz ntz ntz ntz ntz ntz n2p n2n vbn vdd 0 cml_sampler
XLN2 n2p n2n ckcp ckcn qn2 vdd 0 cml2cmos
CQN2 qn2 0 0.5f
XN3 ninp ninn ckcp ckcn d1p d1n d2p d2n d3p d3n nt0 nt1 nt2 nt3 nt4 nt5
+ ntp ntp ntz ntz ntz ntz ntp n3p n3n vbn vdd 0 cml_sampler
XLN3 n3p n3n ckcp ckcn qn3 vdd 0 cml2cmos
CQN3 qn3 0 0.5f
XNe ninp ninn ckcp ckcn d1p d1n d2p d2n d3p d3n nt0 nt1 nt2 nt3 nt4 nt5
+ ntz ntz ntz ntz ntz ntz ntz nep nen vbn vdd 0 cml_sampler
XLNe nep nen ckcp ckcn qne vdd 0 cml2cmos
CQNe qne 0 0.5f
XO ninp ninn 0 vdd d1p d1n d2p d2n d3p d3n nt0 nt1 nt2 nt3 nt4 nt5 ntz 0 0 0 0 0 0 obp obn vbn vdd 0 cml_sampler
* the observer's own load, as a data sampler's: 36 fins of nmos_lvt gate a side
NLOP 0 obp 0 0 nmos_lvt nfin=36 l=21n asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06
NLON 0 obn 0 0 nmos_lvt nfin=36 l=21n asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06

* IIR mux: the slice under test on its slice-a pairs (window clocks cka = ckb, ckb = ckc), the
* next slice on its b pairs, c and d at level 0; lane codes m = 53, r = 4, c = 5
XMUX d1p d1n d2p d2n d3p d3n n1p n1n n2p n2n n3p n3n
+ cmll cmlh cmll cmlh cmll cmlh cmll cmlh cmll cmlh cmll cmlh
+ ckbp ckbn ckcp ckcn ck2p ck2n ck3p ck3n iirp iirn
+ ntp ntz ntp ntz ntp ntp ntz ntz ntp ntp ntz ntp vbn vdd 0 iir_mux

* reference copy for the FIR pairs' switching level: static track, tap code 10, f1 driven by
* VRFP / VRFN about the CML midpoint (altered in the control block), f2 high, f3 low
VRFP rfp 0 {vdd-0.165}
VRFN rfn 0 {vdd-0.165}
XREF ninp ninn 0 vdd rfp rfn cmlh cmll cmll cmlh nt0 nt1 nt2 nt3 nt4 nt5 ntz 0 0 0 0 0 0 rop ron vbn vdd 0 cml_sampler

.control
op
let vs = v(vdd)
let vh = vs/2
set s_vs = "$&vs"
set s_vh = "$&vh"
set s_tstop = 2.02e-9
* the clock buffer's delay at this corner: phase pb at vdd/2 to ckbp at vdd/2
tran 1p 600p
let tlast = time[length(time)-1]
if tlast < 5.99e-10
  echo "Error: transient stopped at $&tlast s, before 600 ps"
end
meas tran m_tp when v(pb)=$s_vh rise=1
meas tran m_tc when v(ckbp)=$s_vh rise=1
let tdel_v = m_tc - m_tp
set s_tdel = "$&tdel_v"
let clkbuf_delay_ps = tdel_v*1e12
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
alterparam tdel = $s_tdel
set s_worst_ctf = 0
set s_worst_mar = 1000
set s_worst_ao = 0
set s_worst_ns = 0
* ---------------- configuration c0: tap code 0, thresholds +0 +0 +0
alterparam bt0 = 0
alterparam bt1 = 0
alterparam bt2 = 0
alterparam bt3 = 0
alterparam bt4 = 0
alterparam bt5 = 0
alterparam bs1 = 0
alterparam bh1_0 = 0
alterparam bh1_1 = 0
alterparam bh1_2 = 0
alterparam bh1_3 = 0
alterparam bh1_4 = 0
alterparam bh1_5 = 0
alterparam vth1 = 0
alterparam bs2 = 0
alterparam bh2_0 = 0
alterparam bh2_1 = 0
alterparam bh2_2 = 0
alterparam bh2_3 = 0
alterparam bh2_4 = 0
alterparam bh2_5 = 0
alterparam vth2 = 0
alterparam bs3 = 0
alterparam bh3_0 = 0
alterparam bh3_1 = 0
alterparam bh3_2 = 0
alterparam bh3_3 = 0
alterparam bh3_4 = 0
alterparam bh3_5 = 0
alterparam vth3 = 0
reset
* DC thresholds in track mode (the clocks rest with clkp low)
dc VD1 -0.2 0.2 1m
let od = v(d1p) - v(d1n)
let vth_1 = 1
meas dc vth_1 when od=0 cross=1
if vth_1 > 0.9
  echo "Error: sampler bot has no threshold in -0.2..0.2 V (c0)"
end
set s_vth1 = "$&vth_1"
let vth_mv = vth_1*1e3
echo "vth_c0_bot_mv = $&vth_mv"
alterparam vth1 = $s_vth1
dc VD2 -0.2 0.2 1m
let od = v(d2p) - v(d2n)
let vth_2 = 1
meas dc vth_2 when od=0 cross=1
if vth_2 > 0.9
  echo "Error: sampler mid has no threshold in -0.2..0.2 V (c0)"
end
set s_vth2 = "$&vth_2"
let vth_mv = vth_2*1e3
echo "vth_c0_mid_mv = $&vth_mv"
alterparam vth2 = $s_vth2
dc VD3 -0.2 0.2 1m
let od = v(d3p) - v(d3n)
let vth_3 = 1
meas dc vth_3 when od=0 cross=1
if vth_3 > 0.9
  echo "Error: sampler top has no threshold in -0.2..0.2 V (c0)"
end
set s_vth3 = "$&vth_3"
let vth_mv = vth_3*1e3
echo "vth_c0_top_mv = $&vth_mv"
alterparam vth3 = $s_vth3
* switching level of the FIR pair: the reference copy, f1 at vd differential about vdd - 0.165 V
let vmid = $s_vs - 0.165
let vpp = vmid + 0
let vnn = vmid - 0
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf0 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.02
let vnn = vmid - 0.02
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf1 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.04
let vnn = vmid - 0.04
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf2 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.06
let vnn = vmid - 0.06
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf3 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.08
let vnn = vmid - 0.08
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf4 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.1
let vnn = vmid - 0.1
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf5 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.12
let vnn = vmid - 0.12
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf6 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.14
let vnn = vmid - 0.14
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf7 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.165
let vnn = vmid - 0.165
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf8 = "$&rfi"
let vmid = $s_vs - 0.165
let rfull = $s_rf8 - $s_rf0
let vsw_v = 0.33
let fa = ($s_rf7 - $s_rf0)/rfull
let fb = ($s_rf8 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.28 + (0.9 - fa)/(fb - fa)*0.05
end
let fa = ($s_rf6 - $s_rf0)/rfull
let fb = ($s_rf7 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.24 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf5 - $s_rf0)/rfull
let fb = ($s_rf6 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.2 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf4 - $s_rf0)/rfull
let fb = ($s_rf5 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.16 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf3 - $s_rf0)/rfull
let fb = ($s_rf4 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.12 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf2 - $s_rf0)/rfull
let fb = ($s_rf3 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.08 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf1 - $s_rf0)/rfull
let fb = ($s_rf2 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.04 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf0 - $s_rf0)/rfull
let fb = ($s_rf1 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0 + (0.9 - fa)/(fb - fa)*0.04
end
let vsw_mv = vsw_v*1e3
let rfull_mv = rfull*1e3
echo "fir_switch_level_c0_mv = $&vsw_mv"
echo "fir_full_step_ref_c0_mv = $&rfull_mv"
set s_vsw = "$&vsw_v"
let vswn = -vsw_v
set s_vswn = "$&vswn"
set lo_ap1 = 0
set hi_ap1 = 0.04
set v_ap1 = 0.01
set b_ap1 = 1
set lo_an1 = 0
set hi_an1 = 0.04
set v_an1 = 0.01
set b_an1 = 1
set lo_np1 = 0
set hi_np1 = 0.04
set v_np1 = 0.01
set b_np1 = 1
set lo_nn1 = 0
set hi_nn1 = 0.04
set v_nn1 = 0.01
set b_nn1 = 1
set lo_ap2 = 0
set hi_ap2 = 0.04
set v_ap2 = 0.01
set b_ap2 = 1
set lo_an2 = 0
set hi_an2 = 0.04
set v_an2 = 0.01
set b_an2 = 1
set lo_np2 = 0
set hi_np2 = 0.04
set v_np2 = 0.01
set b_np2 = 1
set lo_nn2 = 0
set hi_nn2 = 0.04
set v_nn2 = 0.01
set b_nn2 = 1
set lo_ap3 = 0
set hi_ap3 = 0.04
set v_ap3 = 0.01
set b_ap3 = 1
set lo_an3 = 0
set hi_an3 = 0.04
set v_an3 = 0.01
set b_an3 = 1
set lo_np3 = 0
set hi_np3 = 0.04
set v_np3 = 0.01
set b_np3 = 1
set lo_nn3 = 0
set hi_nn3 = 0.04
set v_nn3 = 0.01
set b_nn3 = 1
set s_it = 0
repeat 6
  alterparam ap1 = $v_ap1
  alterparam an1 = $v_an1
  alterparam np1 = $v_np1
  alterparam nn1 = $v_nn1
  alterparam ap2 = $v_ap2
  alterparam an2 = $v_an2
  alterparam np2 = $v_np2
  alterparam nn2 = $v_nn2
  alterparam ap3 = $v_ap3
  alterparam an3 = $v_an3
  alterparam np3 = $v_np3
  alterparam nn3 = $v_nn3
  reset
  tran 0.5p $s_tstop 0 1p
  let tlast = time[length(time)-1]
  if tlast < $s_tstop - 1e-12
    echo "Error: transient stopped at $&tlast s, before $s_tstop s"
  end
  meas tran te0 when v(ckbp)=$s_vh rise=1
  meas tran te1 when v(ckbp)=$s_vh rise=2
  meas tran te2 when v(ckbp)=$s_vh rise=3
  meas tran te3 when v(ckbp)=$s_vh rise=4
  meas tran te4 when v(ckbp)=$s_vh rise=5
  meas tran te5 when v(ckbp)=$s_vh rise=6
  meas tran te6 when v(ckbp)=$s_vh rise=7
  let tq = te2 + 2.5*62.5e-12
  meas tran q_ap1 find v(q1) at=$&tq
  if q_ap1 > $s_vh
    set hi_ap1 = $v_ap1
    set b_ap1 = $v_ap1
  else
    set lo_ap1 = $v_ap1
  end
  let tq = te4 + 2.5*62.5e-12
  meas tran q_an1 find v(q1) at=$&tq
  if q_an1 < $s_vh
    set hi_an1 = $v_an1
    set b_an1 = $v_an1
  else
    set lo_an1 = $v_an1
  end
  let tq = te5 + 2.5*62.5e-12
  meas tran q_np1 find v(q1) at=$&tq
  if q_np1 > $s_vh
    set hi_np1 = $v_np1
    set b_np1 = $v_np1
  else
    set lo_np1 = $v_np1
  end
  let tq = te6 + 2.5*62.5e-12
  meas tran q_nn1 find v(q1) at=$&tq
  if q_nn1 < $s_vh
    set hi_nn1 = $v_nn1
    set b_nn1 = $v_nn1
  else
    set lo_nn1 = $v_nn1
  end
  let tq = te2 + 2.5*62.5e-12
  meas tran q_ap2 find v(q2) at=$&tq
  if q_ap2 > $s_vh
    set hi_ap2 = $v_ap2
    set b_ap2 = $v_ap2
  else
    set lo_ap2 = $v_ap2
  end
  let tq = te4 + 2.5*62.5e-12
  meas tran q_an2 find v(q2) at=$&tq
  if q_an2 < $s_vh
    set hi_an2 = $v_an2
    set b_an2 = $v_an2
  else
    set lo_an2 = $v_an2
  end
  let tq = te5 + 2.5*62.5e-12
  meas tran q_np2 find v(q2) at=$&tq
  if q_np2 > $s_vh
    set hi_np2 = $v_np2
    set b_np2 = $v_np2
  else
    set lo_np2 = $v_np2
  end
  let tq = te6 + 2.5*62.5e-12
  meas tran q_nn2 find v(q2) at=$&tq
  if q_nn2 < $s_vh
    set hi_nn2 = $v_nn2
    set b_nn2 = $v_nn2
  else
    set lo_nn2 = $v_nn2
  end
  let tq = te2 + 2.5*62.5e-12
  meas tran q_ap3 find v(q3) at=$&tq
  if q_ap3 > $s_vh
    set hi_ap3 = $v_ap3
    set b_ap3 = $v_ap3
  else
    set lo_ap3 = $v_ap3
  end
  let tq = te4 + 2.5*62.5e-12
  meas tran q_an3 find v(q3) at=$&tq
  if q_an3 < $s_vh
    set hi_an3 = $v_an3
    set b_an3 = $v_an3
  else
    set lo_an3 = $v_an3
  end
  let tq = te5 + 2.5*62.5e-12
  meas tran q_np3 find v(q3) at=$&tq
  if q_np3 > $s_vh
    set hi_np3 = $v_np3
    set b_np3 = $v_np3
  else
    set lo_np3 = $v_np3
  end
  let tq = te6 + 2.5*62.5e-12
  meas tran q_nn3 find v(q3) at=$&tq
  if q_nn3 < $s_vh
    set hi_nn3 = $v_nn3
    set b_nn3 = $v_nn3
  else
    set lo_nn3 = $v_nn3
  end
  if $s_it = 0
    let od1 = v(d1p) - v(d1n)
    let tsw_p1 = -1
    let tsw_n1 = -1
    meas tran tsw_p1 when od1=$s_vsw rise=1 td=$&te2
    meas tran tsw_n1 when od1=$s_vswn fall=1 td=$&te4
    let ctf_p = (tsw_p1 - te2)*1e12
    let ctf_n = (tsw_n1 - te4)*1e12
    if tsw_p1 < 0 | ctf_p > 125
      let ctf_p = 1000
    end
    if tsw_n1 < 0 | ctf_n > 125
      let ctf_n = 1000
    end
    echo "clk_to_fir_c0_bot_rise_ps = $&ctf_p"
    echo "clk_to_fir_c0_bot_fall_ps = $&ctf_n"
    if ctf_p > $s_worst_ctf
      set s_worst_ctf = "$&ctf_p"
    end
    if ctf_n > $s_worst_ctf
      set s_worst_ctf = "$&ctf_n"
    end
    let od2 = v(d2p) - v(d2n)
    let tsw_p2 = -1
    let tsw_n2 = -1
    meas tran tsw_p2 when od2=$s_vsw rise=1 td=$&te2
    meas tran tsw_n2 when od2=$s_vswn fall=1 td=$&te4
    let ctf_p = (tsw_p2 - te2)*1e12
    let ctf_n = (tsw_n2 - te4)*1e12
    if tsw_p2 < 0 | ctf_p > 125
      let ctf_p = 1000
    end
    if tsw_n2 < 0 | ctf_n > 125
      let ctf_n = 1000
    end
    echo "clk_to_fir_c0_mid_rise_ps = $&ctf_p"
    echo "clk_to_fir_c0_mid_fall_ps = $&ctf_n"
    if ctf_p > $s_worst_ctf
      set s_worst_ctf = "$&ctf_p"
    end
    if ctf_n > $s_worst_ctf
      set s_worst_ctf = "$&ctf_n"
    end
    let od3 = v(d3p) - v(d3n)
    let tsw_p3 = -1
    let tsw_n3 = -1
    meas tran tsw_p3 when od3=$s_vsw rise=1 td=$&te2
    meas tran tsw_n3 when od3=$s_vswn fall=1 td=$&te4
    let ctf_p = (tsw_p3 - te2)*1e12
    let ctf_n = (tsw_n3 - te4)*1e12
    if tsw_p3 < 0 | ctf_p > 125
      let ctf_p = 1000
    end
    if tsw_n3 < 0 | ctf_n > 125
      let ctf_n = 1000
    end
    echo "clk_to_fir_c0_top_rise_ps = $&ctf_p"
    echo "clk_to_fir_c0_top_fall_ps = $&ctf_n"
    if ctf_p > $s_worst_ctf
      set s_worst_ctf = "$&ctf_p"
    end
    if ctf_n > $s_worst_ctf
      set s_worst_ctf = "$&ctf_n"
    end
    let odo = v(obp) - v(obn)
    let ta = te2
    let tb = te2 + 110e-12
    meas tran os_p find odo at=$&ta
    meas tran oe_p find odo at=$&tb
    let otg = os_p + 0.9*(oe_p - os_p)
    let tob_p = -1
    meas tran tob_p when odo=$&otg cross=1 td=$&ta
    let set_p = (tob_p - ta)*1e12
    if tob_p < 0
      let set_p = 1000
    end
    let mar_p = 62.5 - set_p
    let step_mv = (oe_p - os_p)*1e3
    echo "next_slice_90pct_c0_rise_ps = $&set_p"
    echo "next_slice_fir_step_c0_rise_mv = $&step_mv"
    echo "fir_loop_margin_c0_rise_ps = $&mar_p"
    if mar_p < $s_worst_mar
      set s_worst_mar = "$&mar_p"
    end
    let ta = te4
    let tb = te4 + 110e-12
    meas tran os_n find odo at=$&ta
    meas tran oe_n find odo at=$&tb
    let otg = os_n + 0.9*(oe_n - os_n)
    let tob_n = -1
    meas tran tob_n when odo=$&otg cross=1 td=$&ta
    let set_n = (tob_n - ta)*1e12
    if tob_n < 0
      let set_n = 1000
    end
    let mar_n = 62.5 - set_n
    let step_mv = (oe_n - os_n)*1e3
    echo "next_slice_90pct_c0_fall_ps = $&set_n"
    echo "next_slice_fir_step_c0_fall_mv = $&step_mv"
    echo "fir_loop_margin_c0_fall_ps = $&mar_n"
    if mar_n < $s_worst_mar
      set s_worst_mar = "$&mar_n"
    end
    meas tran m_idd avg i(vdd) from=$&te1 to=$&te5
    let idd_ma = -m_idd*1e3
    echo "bench_supply_c0_ma = $&idd_ma"
  end
  let itn = $s_it + 1
  set s_it = "$&itn"
  let nv = ($lo_ap1 + $hi_ap1)/2
  set v_ap1 = "$&nv"
  let nv = ($lo_an1 + $hi_an1)/2
  set v_an1 = "$&nv"
  let nv = ($lo_np1 + $hi_np1)/2
  set v_np1 = "$&nv"
  let nv = ($lo_nn1 + $hi_nn1)/2
  set v_nn1 = "$&nv"
  let nv = ($lo_ap2 + $hi_ap2)/2
  set v_ap2 = "$&nv"
  let nv = ($lo_an2 + $hi_an2)/2
  set v_an2 = "$&nv"
  let nv = ($lo_np2 + $hi_np2)/2
  set v_np2 = "$&nv"
  let nv = ($lo_nn2 + $hi_nn2)/2
  set v_nn2 = "$&nv"
  let nv = ($lo_ap3 + $hi_ap3)/2
  set v_ap3 = "$&nv"
  let nv = ($lo_an3 + $hi_an3)/2
  set v_an3 = "$&nv"
  let nv = ($lo_np3 + $hi_np3)/2
  set v_np3 = "$&nv"
  let nv = ($lo_nn3 + $hi_nn3)/2
  set v_nn3 = "$&nv"
end
let wao = 0
let wns = 0
let mp = $b_ap1*1e3
let mn = $b_an1*1e3
echo "min_after_opposite_c0_bot_rise_mv = $&mp"
echo "min_after_opposite_c0_bot_fall_mv = $&mn"
if mp > wao
  let wao = mp
end
if mn > wao
  let wao = mn
end
let mp = $b_np1*1e3
let mn = $b_nn1*1e3
echo "min_with_next_swing_c0_bot_rise_mv = $&mp"
echo "min_with_next_swing_c0_bot_fall_mv = $&mn"
if mp > wns
  let wns = mp
end
if mn > wns
  let wns = mn
end
let mp = $b_ap2*1e3
let mn = $b_an2*1e3
echo "min_after_opposite_c0_mid_rise_mv = $&mp"
echo "min_after_opposite_c0_mid_fall_mv = $&mn"
if mp > wao
  let wao = mp
end
if mn > wao
  let wao = mn
end
let mp = $b_np2*1e3
let mn = $b_nn2*1e3
echo "min_with_next_swing_c0_mid_rise_mv = $&mp"
echo "min_with_next_swing_c0_mid_fall_mv = $&mn"
if mp > wns
  let wns = mp
end
if mn > wns
  let wns = mn
end
let mp = $b_ap3*1e3
let mn = $b_an3*1e3
echo "min_after_opposite_c0_top_rise_mv = $&mp"
echo "min_after_opposite_c0_top_fall_mv = $&mn"
if mp > wao
  let wao = mp
end
if mn > wao
  let wao = mn
end
let mp = $b_np3*1e3
let mn = $b_nn3*1e3
echo "min_with_next_swing_c0_top_rise_mv = $&mp"
echo "min_with_next_swing_c0_top_fall_mv = $&mn"
if mp > wns
  let wns = mp
end
if mn > wns
  let wns = mn
end
echo "min_after_opposite_c0_mv = $&wao"
echo "min_with_next_swing_c0_mv = $&wns"
if wao > $s_worst_ao
  set s_worst_ao = "$&wao"
end
if wns > $s_worst_ns
  set s_worst_ns = "$&wns"
end
* ---------------- configuration lane: tap code 6, thresholds -33 +0 +33
alterparam bt0 = 0
alterparam bt1 = 1
alterparam bt2 = 1
alterparam bt3 = 0
alterparam bt4 = 0
alterparam bt5 = 0
alterparam bs1 = 0
alterparam bh1_0 = 1
alterparam bh1_1 = 0
alterparam bh1_2 = 0
alterparam bh1_3 = 0
alterparam bh1_4 = 0
alterparam bh1_5 = 1
alterparam vth1 = 0
alterparam bs2 = 0
alterparam bh2_0 = 0
alterparam bh2_1 = 0
alterparam bh2_2 = 0
alterparam bh2_3 = 0
alterparam bh2_4 = 0
alterparam bh2_5 = 0
alterparam vth2 = 0
alterparam bs3 = 1
alterparam bh3_0 = 1
alterparam bh3_1 = 0
alterparam bh3_2 = 0
alterparam bh3_3 = 0
alterparam bh3_4 = 0
alterparam bh3_5 = 1
alterparam vth3 = 0
reset
* DC thresholds in track mode (the clocks rest with clkp low)
dc VD1 -0.2 0.2 1m
let od = v(d1p) - v(d1n)
let vth_1 = 1
meas dc vth_1 when od=0 cross=1
if vth_1 > 0.9
  echo "Error: sampler bot has no threshold in -0.2..0.2 V (lane)"
end
set s_vth1 = "$&vth_1"
let vth_mv = vth_1*1e3
echo "vth_lane_bot_mv = $&vth_mv"
alterparam vth1 = $s_vth1
dc VD2 -0.2 0.2 1m
let od = v(d2p) - v(d2n)
let vth_2 = 1
meas dc vth_2 when od=0 cross=1
if vth_2 > 0.9
  echo "Error: sampler mid has no threshold in -0.2..0.2 V (lane)"
end
set s_vth2 = "$&vth_2"
let vth_mv = vth_2*1e3
echo "vth_lane_mid_mv = $&vth_mv"
alterparam vth2 = $s_vth2
dc VD3 -0.2 0.2 1m
let od = v(d3p) - v(d3n)
let vth_3 = 1
meas dc vth_3 when od=0 cross=1
if vth_3 > 0.9
  echo "Error: sampler top has no threshold in -0.2..0.2 V (lane)"
end
set s_vth3 = "$&vth_3"
let vth_mv = vth_3*1e3
echo "vth_lane_top_mv = $&vth_mv"
alterparam vth3 = $s_vth3
* switching level of the FIR pair: the reference copy, f1 at vd differential about vdd - 0.165 V
let vmid = $s_vs - 0.165
let vpp = vmid + 0
let vnn = vmid - 0
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf0 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.02
let vnn = vmid - 0.02
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf1 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.04
let vnn = vmid - 0.04
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf2 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.06
let vnn = vmid - 0.06
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf3 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.08
let vnn = vmid - 0.08
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf4 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.1
let vnn = vmid - 0.1
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf5 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.12
let vnn = vmid - 0.12
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf6 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.14
let vnn = vmid - 0.14
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf7 = "$&rfi"
let vmid = $s_vs - 0.165
let vpp = vmid + 0.165
let vnn = vmid - 0.165
alter VRFP dc = $&vpp
alter VRFN dc = $&vnn
op
let rfi = v(rop) - v(ron)
set s_rf8 = "$&rfi"
let vmid = $s_vs - 0.165
let rfull = $s_rf8 - $s_rf0
let vsw_v = 0.33
let fa = ($s_rf7 - $s_rf0)/rfull
let fb = ($s_rf8 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.28 + (0.9 - fa)/(fb - fa)*0.05
end
let fa = ($s_rf6 - $s_rf0)/rfull
let fb = ($s_rf7 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.24 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf5 - $s_rf0)/rfull
let fb = ($s_rf6 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.2 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf4 - $s_rf0)/rfull
let fb = ($s_rf5 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.16 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf3 - $s_rf0)/rfull
let fb = ($s_rf4 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.12 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf2 - $s_rf0)/rfull
let fb = ($s_rf3 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.08 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf1 - $s_rf0)/rfull
let fb = ($s_rf2 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0.04 + (0.9 - fa)/(fb - fa)*0.04
end
let fa = ($s_rf0 - $s_rf0)/rfull
let fb = ($s_rf1 - $s_rf0)/rfull
if fa < 0.9 & fb >= 0.9
  let vsw_v = 0 + (0.9 - fa)/(fb - fa)*0.04
end
let vsw_mv = vsw_v*1e3
let rfull_mv = rfull*1e3
echo "fir_switch_level_lane_mv = $&vsw_mv"
echo "fir_full_step_ref_lane_mv = $&rfull_mv"
set s_vsw = "$&vsw_v"
let vswn = -vsw_v
set s_vswn = "$&vswn"
set lo_ap1 = 0
set hi_ap1 = 0.04
set v_ap1 = 0.01
set b_ap1 = 1
set lo_an1 = 0
set hi_an1 = 0.04
set v_an1 = 0.01
set b_an1 = 1
set lo_np1 = 0
set hi_np1 = 0.04
set v_np1 = 0.01
set b_np1 = 1
set lo_nn1 = 0
set hi_nn1 = 0.04
set v_nn1 = 0.01
set b_nn1 = 1
set lo_ap2 = 0
set hi_ap2 = 0.04
set v_ap2 = 0.01
set b_ap2 = 1
set lo_an2 = 0
set hi_an2 = 0.04
set v_an2 = 0.01
set b_an2 = 1
set lo_np2 = 0
set hi_np2 = 0.04
set v_np2 = 0.01
set b_np2 = 1
set lo_nn2 = 0
set hi_nn2 = 0.04
set v_nn2 = 0.01
set b_nn2 = 1
set lo_ap3 = 0
set hi_ap3 = 0.04
set v_ap3 = 0.01
set b_ap3 = 1
set lo_an3 = 0
set hi_an3 = 0.04
set v_an3 = 0.01
set b_an3 = 1
set lo_np3 = 0
set hi_np3 = 0.04
set v_np3 = 0.01
set b_np3 = 1
set lo_nn3 = 0
set hi_nn3 = 0.04
set v_nn3 = 0.01
set b_nn3 = 1
set s_it = 0
repeat 6
  alterparam ap1 = $v_ap1
  alterparam an1 = $v_an1
  alterparam np1 = $v_np1
  alterparam nn1 = $v_nn1
  alterparam ap2 = $v_ap2
  alterparam an2 = $v_an2
  alterparam np2 = $v_np2
  alterparam nn2 = $v_nn2
  alterparam ap3 = $v_ap3
  alterparam an3 = $v_an3
  alterparam np3 = $v_np3
  alterparam nn3 = $v_nn3
  reset
  tran 0.5p $s_tstop 0 1p
  let tlast = time[length(time)-1]
  if tlast < $s_tstop - 1e-12
    echo "Error: transient stopped at $&tlast s, before $s_tstop s"
  end
  meas tran te0 when v(ckbp)=$s_vh rise=1
  meas tran te1 when v(ckbp)=$s_vh rise=2
  meas tran te2 when v(ckbp)=$s_vh rise=3
  meas tran te3 when v(ckbp)=$s_vh rise=4
  meas tran te4 when v(ckbp)=$s_vh rise=5
  meas tran te5 when v(ckbp)=$s_vh rise=6
  meas tran te6 when v(ckbp)=$s_vh rise=7
  let tq = te2 + 2.5*62.5e-12
  meas tran q_ap1 find v(q1) at=$&tq
  if q_ap1 > $s_vh
    set hi_ap1 = $v_ap1
    set b_ap1 = $v_ap1
  else
    set lo_ap1 = $v_ap1
  end
  let tq = te4 + 2.5*62.5e-12
  meas tran q_an1 find v(q1) at=$&tq
  if q_an1 < $s_vh
    set hi_an1 = $v_an1
    set b_an1 = $v_an1
  else
    set lo_an1 = $v_an1
  end
  let tq = te5 + 2.5*62.5e-12
  meas tran q_np1 find v(q1) at=$&tq
  if q_np1 > $s_vh
    set hi_np1 = $v_np1
    set b_np1 = $v_np1
  else
    set lo_np1 = $v_np1
  end
  let tq = te6 + 2.5*62.5e-12
  meas tran q_nn1 find v(q1) at=$&tq
  if q_nn1 < $s_vh
    set hi_nn1 = $v_nn1
    set b_nn1 = $v_nn1
  else
    set lo_nn1 = $v_nn1
  end
  let tq = te2 + 2.5*62.5e-12
  meas tran q_ap2 find v(q2) at=$&tq
  if q_ap2 > $s_vh
    set hi_ap2 = $v_ap2
    set b_ap2 = $v_ap2
  else
    set lo_ap2 = $v_ap2
  end
  let tq = te4 + 2.5*62.5e-12
  meas tran q_an2 find v(q2) at=$&tq
  if q_an2 < $s_vh
    set hi_an2 = $v_an2
    set b_an2 = $v_an2
  else
    set lo_an2 = $v_an2
  end
  let tq = te5 + 2.5*62.5e-12
  meas tran q_np2 find v(q2) at=$&tq
  if q_np2 > $s_vh
    set hi_np2 = $v_np2
    set b_np2 = $v_np2
  else
    set lo_np2 = $v_np2
  end
  let tq = te6 + 2.5*62.5e-12
  meas tran q_nn2 find v(q2) at=$&tq
  if q_nn2 < $s_vh
    set hi_nn2 = $v_nn2
    set b_nn2 = $v_nn2
  else
    set lo_nn2 = $v_nn2
  end
  let tq = te2 + 2.5*62.5e-12
  meas tran q_ap3 find v(q3) at=$&tq
  if q_ap3 > $s_vh
    set hi_ap3 = $v_ap3
    set b_ap3 = $v_ap3
  else
    set lo_ap3 = $v_ap3
  end
  let tq = te4 + 2.5*62.5e-12
  meas tran q_an3 find v(q3) at=$&tq
  if q_an3 < $s_vh
    set hi_an3 = $v_an3
    set b_an3 = $v_an3
  else
    set lo_an3 = $v_an3
  end
  let tq = te5 + 2.5*62.5e-12
  meas tran q_np3 find v(q3) at=$&tq
  if q_np3 > $s_vh
    set hi_np3 = $v_np3
    set b_np3 = $v_np3
  else
    set lo_np3 = $v_np3
  end
  let tq = te6 + 2.5*62.5e-12
  meas tran q_nn3 find v(q3) at=$&tq
  if q_nn3 < $s_vh
    set hi_nn3 = $v_nn3
    set b_nn3 = $v_nn3
  else
    set lo_nn3 = $v_nn3
  end
  if $s_it = 0
    let od1 = v(d1p) - v(d1n)
    let tsw_p1 = -1
    let tsw_n1 = -1
    meas tran tsw_p1 when od1=$s_vsw rise=1 td=$&te2
    meas tran tsw_n1 when od1=$s_vswn fall=1 td=$&te4
    let ctf_p = (tsw_p1 - te2)*1e12
    let ctf_n = (tsw_n1 - te4)*1e12
    if tsw_p1 < 0 | ctf_p > 125
      let ctf_p = 1000
    end
    if tsw_n1 < 0 | ctf_n > 125
      let ctf_n = 1000
    end
    echo "clk_to_fir_lane_bot_rise_ps = $&ctf_p"
    echo "clk_to_fir_lane_bot_fall_ps = $&ctf_n"
    if ctf_p > $s_worst_ctf
      set s_worst_ctf = "$&ctf_p"
    end
    if ctf_n > $s_worst_ctf
      set s_worst_ctf = "$&ctf_n"
    end
    let od2 = v(d2p) - v(d2n)
    let tsw_p2 = -1
    let tsw_n2 = -1
    meas tran tsw_p2 when od2=$s_vsw rise=1 td=$&te2
    meas tran tsw_n2 when od2=$s_vswn fall=1 td=$&te4
    let ctf_p = (tsw_p2 - te2)*1e12
    let ctf_n = (tsw_n2 - te4)*1e12
    if tsw_p2 < 0 | ctf_p > 125
      let ctf_p = 1000
    end
    if tsw_n2 < 0 | ctf_n > 125
      let ctf_n = 1000
    end
    echo "clk_to_fir_lane_mid_rise_ps = $&ctf_p"
    echo "clk_to_fir_lane_mid_fall_ps = $&ctf_n"
    if ctf_p > $s_worst_ctf
      set s_worst_ctf = "$&ctf_p"
    end
    if ctf_n > $s_worst_ctf
      set s_worst_ctf = "$&ctf_n"
    end
    let od3 = v(d3p) - v(d3n)
    let tsw_p3 = -1
    let tsw_n3 = -1
    meas tran tsw_p3 when od3=$s_vsw rise=1 td=$&te2
    meas tran tsw_n3 when od3=$s_vswn fall=1 td=$&te4
    let ctf_p = (tsw_p3 - te2)*1e12
    let ctf_n = (tsw_n3 - te4)*1e12
    if tsw_p3 < 0 | ctf_p > 125
      let ctf_p = 1000
    end
    if tsw_n3 < 0 | ctf_n > 125
      let ctf_n = 1000
    end
    echo "clk_to_fir_lane_top_rise_ps = $&ctf_p"
    echo "clk_to_fir_lane_top_fall_ps = $&ctf_n"
    if ctf_p > $s_worst_ctf
      set s_worst_ctf = "$&ctf_p"
    end
    if ctf_n > $s_worst_ctf
      set s_worst_ctf = "$&ctf_n"
    end
    let odo = v(obp) - v(obn)
    let ta = te2
    let tb = te2 + 110e-12
    meas tran os_p find odo at=$&ta
    meas tran oe_p find odo at=$&tb
    let otg = os_p + 0.9*(oe_p - os_p)
    let tob_p = -1
    meas tran tob_p when odo=$&otg cross=1 td=$&ta
    let set_p = (tob_p - ta)*1e12
    if tob_p < 0
      let set_p = 1000
    end
    let mar_p = 62.5 - set_p
    let step_mv = (oe_p - os_p)*1e3
    echo "next_slice_90pct_lane_rise_ps = $&set_p"
    echo "next_slice_fir_step_lane_rise_mv = $&step_mv"
    echo "fir_loop_margin_lane_rise_ps = $&mar_p"
    if mar_p < $s_worst_mar
      set s_worst_mar = "$&mar_p"
    end
    let ta = te4
    let tb = te4 + 110e-12
    meas tran os_n find odo at=$&ta
    meas tran oe_n find odo at=$&tb
    let otg = os_n + 0.9*(oe_n - os_n)
    let tob_n = -1
    meas tran tob_n when odo=$&otg cross=1 td=$&ta
    let set_n = (tob_n - ta)*1e12
    if tob_n < 0
      let set_n = 1000
    end
    let mar_n = 62.5 - set_n
    let step_mv = (oe_n - os_n)*1e3
    echo "next_slice_90pct_lane_fall_ps = $&set_n"
    echo "next_slice_fir_step_lane_fall_mv = $&step_mv"
    echo "fir_loop_margin_lane_fall_ps = $&mar_n"
    if mar_n < $s_worst_mar
      set s_worst_mar = "$&mar_n"
    end
    meas tran m_idd avg i(vdd) from=$&te1 to=$&te5
    let idd_ma = -m_idd*1e3
    echo "bench_supply_lane_ma = $&idd_ma"
  end
  let itn = $s_it + 1
  set s_it = "$&itn"
  let nv = ($lo_ap1 + $hi_ap1)/2
  set v_ap1 = "$&nv"
  let nv = ($lo_an1 + $hi_an1)/2
  set v_an1 = "$&nv"
  let nv = ($lo_np1 + $hi_np1)/2
  set v_np1 = "$&nv"
  let nv = ($lo_nn1 + $hi_nn1)/2
  set v_nn1 = "$&nv"
  let nv = ($lo_ap2 + $hi_ap2)/2
  set v_ap2 = "$&nv"
  let nv = ($lo_an2 + $hi_an2)/2
  set v_an2 = "$&nv"
  let nv = ($lo_np2 + $hi_np2)/2
  set v_np2 = "$&nv"
  let nv = ($lo_nn2 + $hi_nn2)/2
  set v_nn2 = "$&nv"
  let nv = ($lo_ap3 + $hi_ap3)/2
  set v_ap3 = "$&nv"
  let nv = ($lo_an3 + $hi_an3)/2
  set v_an3 = "$&nv"
  let nv = ($lo_np3 + $hi_np3)/2
  set v_np3 = "$&nv"
  let nv = ($lo_nn3 + $hi_nn3)/2
  set v_nn3 = "$&nv"
end
let wao = 0
let wns = 0
let mp = $b_ap1*1e3
let mn = $b_an1*1e3
echo "min_after_opposite_lane_bot_rise_mv = $&mp"
echo "min_after_opposite_lane_bot_fall_mv = $&mn"
if mp > wao
  let wao = mp
end
if mn > wao
  let wao = mn
end
let mp = $b_np1*1e3
let mn = $b_nn1*1e3
echo "min_with_next_swing_lane_bot_rise_mv = $&mp"
echo "min_with_next_swing_lane_bot_fall_mv = $&mn"
if mp > wns
  let wns = mp
end
if mn > wns
  let wns = mn
end
let mp = $b_ap2*1e3
let mn = $b_an2*1e3
echo "min_after_opposite_lane_mid_rise_mv = $&mp"
echo "min_after_opposite_lane_mid_fall_mv = $&mn"
if mp > wao
  let wao = mp
end
if mn > wao
  let wao = mn
end
let mp = $b_np2*1e3
let mn = $b_nn2*1e3
echo "min_with_next_swing_lane_mid_rise_mv = $&mp"
echo "min_with_next_swing_lane_mid_fall_mv = $&mn"
if mp > wns
  let wns = mp
end
if mn > wns
  let wns = mn
end
let mp = $b_ap3*1e3
let mn = $b_an3*1e3
echo "min_after_opposite_lane_top_rise_mv = $&mp"
echo "min_after_opposite_lane_top_fall_mv = $&mn"
if mp > wao
  let wao = mp
end
if mn > wao
  let wao = mn
end
let mp = $b_np3*1e3
let mn = $b_nn3*1e3
echo "min_with_next_swing_lane_top_rise_mv = $&mp"
echo "min_with_next_swing_lane_top_fall_mv = $&mn"
if mp > wns
  let wns = mp
end
if mn > wns
  let wns = mn
end
echo "min_after_opposite_lane_mv = $&wao"
echo "min_with_next_swing_lane_mv = $&wns"
if wao > $s_worst_ao
  set s_worst_ao = "$&wao"
end
if wns > $s_worst_ns
  set s_worst_ns = "$&wns"
end
echo "clk_to_fir_ps = $s_worst_ctf"
echo "fir_loop_margin_ps = $s_worst_mar"
echo "min_after_opposite_mv = $s_worst_ao"
echo "min_with_next_swing_mv = $s_worst_ns"
.endc
.end
