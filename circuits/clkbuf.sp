* clkbuf: local clock buffer of one quarter-rate phase pair.
*
* Function: turns one bench phase pair (inp, inn: 0 / vdd square waves at 4 GHz, driven through
* 50 ohm with 15 ps edges) into complementary full-swing CMOS clocks: outp with the polarity of
* inp (it drives the clkp inputs of its slice) and outn with the polarity of inn (the clkn inputs).
*
* Topology: two CMOS inverters per side, so each output keeps its input's polarity, and a weak
* pair of cross-coupled inverters IXA/IXB between the first-stage outputs xn and xp. The cross
* pair pulls the two sides into step (an early edge on one side speeds the late edge on the other),
* so outp and outn cross near vdd/2 at the same instant.
*
*     inp --[I1P 20/10]-- xn ---+---------------[I2P 64/40]-- outp   (clkp side)
*                               |      ^
*                  IXA 8/6 xn->xp      xp->xn IXB 8/6
*                               v      |
*     inn --[I1N 28/14]-- xp ---+---------------[I2N 90/56]-- outn   (clkn side)
*
*     (fin counts pmos/nmos; every device l = 21n, LVT; nmos bulk vss, pmos bulk vdd)
*
* The block is CMOS and needs no bias: vbn is a port of the uniform port list and is not used
* inside this cell (no device connects to it).
*
* Load (the first-cut sampler's, for which these sizes were chosen; see the note below). The two
* outputs carry unequal loads: in the first-cut cml_sampler the clkn input drove the track switch
* (32 fins) and the FIR and threshold clock switches (16 + 16 fins), clkp only the latch switch
* (32 fins); cml2cmos has 12 fins on each; the IIR mux window switches were about 24 fins a side.
* Its present load (the reworked cml_sampler puts 40 fins on each of clkp and clkn, its summing
* stage is not clocked; the reworked iir_mux 48 fins on each of ckap and ckan) was benched with
* the cells themselves: benches/clkbuf_tran.sp, five cml_sampler, five cml2cmos, one deser4 and
* four deser4 input stages on outn, one 48-fin mux window gate a side, vbn from bias (signoff sim
* of that deck, 2026-12-19, schematic): slowest 10-90 % edge 8.7 / 11.5 / 7.1 ps at tt / ss / ff,
* delay inp -> outp 15.5 / 18.8 / 13.4 ps, largest skew outp against outn 1.6 / 2.2 / 1.2 ps,
* duty-cycle error at most 0.52 %, supply current 172 / 149 / 205 uA. The sizes below were chosen
* at the first cut's load (the figures that follow); they were not re-chosen for this one.
* At the first cut, five samplers and five latches were 404 nmos_lvt gate fins on outn and 244 on outp
* (ratio 1.66; four samplers and latches, as a data clock of rx_slice drives, give 328 / 200, and
* the edge clock of one sampler and latch 76 / 44). Gate capacitance, nmos_lvt at tt, op, drain,
* source and bulk at vss: 404 fins 9.1 fF (gate at 0 V) to 27.8 fF (gate at vdd); 244 fins
* 5.5 fF to 16.8 fF. So the n side is the p side scaled by 1.4 (not the full load ratio; see below).
*
* Sizes (figures from the clkbuf_tran bench, 244 fins on outp and 404 on outn, with the sizes
* varied one at a time in ngspice):
* - Last stages I2P 64/40, I2N 90/56. Drive per fin at VGS = vdd (ASAP7 sizing summary,
*   "VDS(sat) guidance"): nmos_lvt tt 37.31 uA at VDS 0.35 V, pmos_lvt tt 29.62 uA; at ss 26.42 and
*   19.70 uA, so the weaker pmos takes about 1.6 times the nmos fins. Slowest 10-90 % edge at ss:
*   12.9 ps with 48/30 and 67/42, 12.1 ps with 56/36 and 78/50, 11.6 ps with 64/40 and 90/56;
*   the last keeps 14.9 ps at ss with 10 fF of extra wire on each output.
* - Side ratio 1.4 (n side against p side, both stages). Largest skew at tt / ss with the bench
*   load: 3.1 / 3.5 ps for equal sides (ratio 1.0), 1.4 / 1.6 ps at 1.3, 1.1 / 1.1 ps at 1.4,
*   1.0 / 1.2 ps at 1.6; with the light edge-clock load (44 / 76 fins) 1.3 / 1.4, 1.0 / 1.0,
*   1.1 / 1.2 and 1.4 / 1.5 ps. 1.4 holds both loads near 1.2 ps.
* - First stages I1P 20/10, I1N 28/14 (fan-out about 3.5 into the last stage). The pmos/nmos
*   ratio balances the paths inp rise -> outp rise and inp fall -> outp fall. Largest skew at ss,
*   bench load / edge-clock load: 2.6 / 0.8 ps with 16/10, 1.1 / 1.2 ps with 20/10, 0.3 / 2.1 ps
*   with 24/10 (p side; n side scaled by 1.4).
* - Cross pair IXA/IXB 8/6. With inn 5 ps late or early (tt, bench load) the output skew was up
*   to 5.3 ps with a 1/1-fin pair, 4.1 ps with 4/3, 2.9 ps with 8/6 and 2.2 ps with 12/8, and the
*   delay inp -> outp was 13.8, 14.4, 15.2 and 16.0 ps: 8/6 takes out about half the input skew.
* Supply current at tt with the bench load: 182 uA (0.13 mW) at 4 GHz.
* With the cells themselves as the load (five cml_sampler and five cml2cmos on outp/outn, 24 fins
* of mux switch a side, vbn from bias) the slowest edge was 10.5 ps at ss, the skew at most
* 0.9 ps and the duty-cycle error at most 0.4 % at tt, ss and ff.
*
* Junction areas from the fin count (ASAP7 sizing summary, "Junction-area rule"); every local
* net carries {cwire} to vss.

.subckt clkbuf inp inn outp outn vbn vdd vss

* first stage
NI1Pp xn inp vdd vdd pmos_lvt nfin=20 l=21n asej=18.36e-15 adej=18.36e-15 psej=608e-9 pdej=608e-9
NI1Pn xn inp vss vss nmos_lvt nfin=10 l=21n asej=9.18e-15 adej=9.18e-15 psej=338e-9 pdej=338e-9
NI1Np xp inn vdd vdd pmos_lvt nfin=28 l=21n asej=25.704e-15 adej=25.704e-15 psej=824e-9 pdej=824e-9
NI1Nn xp inn vss vss nmos_lvt nfin=14 l=21n asej=12.852e-15 adej=12.852e-15 psej=446e-9 pdej=446e-9

* weak cross-coupled pair between the first-stage outputs
NIXAp xp xn vdd vdd pmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NIXAn xp xn vss vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=230e-9 pdej=230e-9
NIXBp xn xp vdd vdd pmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NIXBn xn xp vss vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=230e-9 pdej=230e-9

* last stage
NI2Pp outp xn vdd vdd pmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
NI2Pn outp xn vss vss nmos_lvt nfin=40 l=21n asej=36.72e-15 adej=36.72e-15 psej=1.148e-6 pdej=1.148e-6
NI2Np outn xp vdd vdd pmos_lvt nfin=90 l=21n asej=82.62e-15 adej=82.62e-15 psej=2.498e-6 pdej=2.498e-6
NI2Nn outn xp vss vss nmos_lvt nfin=56 l=21n asej=51.408e-15 adej=51.408e-15 psej=1.58e-6 pdej=1.58e-6

* wire loads
Cwinp inp vss {cwire}
Cwinn inn vss {cwire}
Cwxn xn vss {cwire}
Cwxp xp vss {cwire}
Cwoutp outp vss {cwire}
Cwoutn outn vss {cwire}

.ends clkbuf
