* iir_tau: step response, time constant, amplitude and window timing of the IIR mux
*
* Five copies of iir_mux, each on its own supply so that its current is measured, share the
* bench's clocks and the bias; the codes are tied to vdd or vss:
*   X1   r = 0, c = 0, m = 24: the smallest R and C codes (shortest time constant), stepped
*   X1R  the same codes, every input held at level 3: X1's reference
*   X2   r = 7, c = 7, m = 24: the largest R and C codes (longest time constant), stepped
*   X2R  the same codes, held at level 3: X2's reference
*   X3   r = 0, c = 0, m = 24, outputs held at vdd - 60 mV by two bench sources (through 1 ohm):
*        the window test. The RC load then carries a constant current, so the difference of the
*        two source currents is the pairs' differential output current.
* Clocks: the four data clocks, 0 / vdd square waves at 4 GHz with 15 ps edges, each line of each
* copy through its own 50 ohm: cka rises (50 %) at 100 ps, ckb 62.5 ps later, ckc = not cka,
* ckd = not ckb; ck<x>n is the complement of ck<x>p. Slice s decides at
* t_s = 100 ps + s * 62.5 ps + k * 250 ps and its window is [t_s + 62.5 ps, t_s + 125 ps].
* Data: each input line is a CML-level source (high vdd, low vdd - 0.33 V, 15 ps edges) through
* 50 ohm, changing 20 ps after its slice's decision instant.
*   X1, X2: every slice goes from level 0 to level 3 at its instant of cycle 3 (a at 870 ps, b at
*           932.5 ps, c at 995 ps, d at 1057.5 ps) and stays, so the output current steps at the
*           start of window a, 912.5 ps.
*   X3:     slice a alone at level 3 in cycle 2, b in cycle 3, c in cycle 4, d in cycle 5, the
*           others at level 0; then every slice at level 0, 1, 2 and 3 for two cycles each
*           (cycles 6-7, 8-9, 10-11, 12-13). Each level's current is averaged over the second of
*           its two cycles, from cka's rise to the next (1850-2100, 2350-2600, 2850-3100,
*           3350-3600 ps): no input moves in that period, so the pairs' gate-drain coupling of
*           the data edges stays out of the mean.
* Loads: X1, X1R, X2 and X2R each drive four summer cells (circuits/summer.sp) on their IIR inputs,
* as the mux drives the lane's four slices, and a wire load; the summers' CTLE inputs are held at
* the CTLE's output common mode by a bench source through 50 ohm (see the loads below).
* Bias: the bias block, fed a 20 uA reference current; its vbn feeds the mux tails and the loads.
*
* Time constant. The window commutation puts a ripple at the 16 GHz symbol rate on the output
* (the current dips at every window boundary), which moves single crossings of a slow edge by
* several ps. The reference copy carries the same ripple at level 3, so the step's distance to
* its final waveform, dd(t) = (X1R's outp - outn) - (X1's outp - outn), decays after the step as
* exp(-t / tau) without it. The step is st = (X1R's level 3) - (X1's level 0), both the mean over
* the period before the step (662.5 ps to 912.5 ps). The step's 10 %, 63.2 % and 90 % points are
* where dd falls through 0.9, 0.3679 and 0.1 of st.
*
* Figures:
*   tau_min_ps, tau_max_ps          time constant of X1 / X2: (t63 - t10) / (1 + ln 0.9), the
*                                   time from 10 % to 63.2 % of the step, exact for one pole
*   tau_min_1090_ps, tau_max_1090_ps  the same from 10 % to 90 %: (t90 - t10) / ln 9, a check
*                                   of the single-pole shape
*   amplitude_min_codes_mv, amplitude_max_codes_mv   outer-level differential amplitude, st / 2
*   cm_min_codes_v, cm_max_codes_v  output common mode of X1R / X2R over the last period
*   idd_min_codes_ua, idd_max_codes_ua   supply current of X1 / X2 over the last period
*   window_a_centre_ps .. window_d_centre_ps   centre of the slice's output current pulse
*                                   (midpoint of the rising and falling zero crossings of the
*                                   differential current), measured from the slice's decision
*                                   instant; the window's centre is 93.75 ps
*   window_a_width_ps .. window_d_width_ps     the pulse's width (one UI is 62.5 ps)
*   window_centre_error_ps          the largest |centre - 93.75 ps| of the four
*   window_current_ua               differential output current of X3 at level 3 (its mean)
*   level0_ratio, level1_ratio, level2_ratio   mean current at level 0, 1, 2 over that at level 3
*                                   (ideal -1, -1/3, +1/3: the three pairs are equal)
* A measure that fails prints ngspice's own Error line; a check that fails (wrong polarity, a
* reference not steady, a step that does not reach its reference, a pulse outside its slice's
* data interval) prints an Error line, and then the deck prints no figure. The deck needs the
* header (models, .temp, vdd, rscale, cscale, cwire) and the cells iir_mux and bias before it.

* ---- supplies and bias ----------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vm1 vm1 0 {vdd}
Vm1r vm1r 0 {vdd}
Vm2 vm2 0 {vdd}
Vm2r vm2r 0 {vdd}
Vm3 vm3 0 {vdd}
Iref vdd iref dc 20u
Xbias iref vbn vcm vdd 0 bias

* ---- clocks: ideal phases, then 50 ohm into each copy's clock pin ------------------------------
Vgkap gkap 0 pulse(0 {vdd} 92.5p 15p 15p 110p 250p)
Vgkan gkan 0 pulse({vdd} 0 92.5p 15p 15p 110p 250p)
Vgkbp gkbp 0 pulse(0 {vdd} 155p 15p 15p 110p 250p)
Vgkbn gkbn 0 pulse({vdd} 0 155p 15p 15p 110p 250p)
Vgkcp gkcp 0 pulse({vdd} 0 92.5p 15p 15p 110p 250p)
Vgkcn gkcn 0 pulse(0 {vdd} 92.5p 15p 15p 110p 250p)
Vgkdp gkdp 0 pulse({vdd} 0 155p 15p 15p 110p 250p)
Vgkdn gkdn 0 pulse(0 {vdd} 155p 15p 15p 110p 250p)
RK1aP gkap k1ap 50
RK1aN gkan k1an 50
RK1bP gkbp k1bp 50
RK1bN gkbn k1bn 50
RK1cP gkcp k1cp 50
RK1cN gkcn k1cn 50
RK1dP gkdp k1dp 50
RK1dN gkdn k1dn 50
RK2aP gkap k2ap 50
RK2aN gkan k2an 50
RK2bP gkbp k2bp 50
RK2bN gkbn k2bn 50
RK2cP gkcp k2cp 50
RK2cN gkcn k2cn 50
RK2dP gkdp k2dp 50
RK2dN gkdn k2dn 50
RK3aP gkap k3ap 50
RK3aN gkan k3an 50
RK3bP gkbp k3bp 50
RK3bN gkbn k3bn 50
RK3cP gkcp k3cp 50
RK3cN gkcn k3cn 50
RK3dP gkdp k3dp 50
RK3dN gkdn k3dn 50
RK1RAP gkap k1rap 50
RK1RAN gkan k1ran 50
RK1RBP gkbp k1rbp 50
RK1RBN gkbn k1rbn 50
RK1RCP gkcp k1rcp 50
RK1RCN gkcn k1rcn 50
RK1RDP gkdp k1rdp 50
RK1RDN gkdn k1rdn 50
RK2RAP gkap k2rap 50
RK2RAN gkan k2ran 50
RK2RBP gkbp k2rbp 50
RK2RBN gkbn k2rbn 50
RK2RCP gkcp k2rcp 50
RK2RCN gkcn k2rcn 50
RK2RDP gkdp k2rdp 50
RK2RDN gkdn k2rdn 50

* ---- data: CML-level sources, then 50 ohm into each copy's input pin -----------------------------
* step sources: every slice goes from level 0 to level 3 at its own decision instant of cycle 3
VSa1P ssa1p 0 pwl(0 {vdd-0.33} 870p {vdd-0.33} 885p {vdd})
VSa1N ssa1n 0 pwl(0 {vdd} 870p {vdd} 885p {vdd-0.33})
VSa2P ssa2p 0 pwl(0 {vdd-0.33} 870p {vdd-0.33} 885p {vdd})
VSa2N ssa2n 0 pwl(0 {vdd} 870p {vdd} 885p {vdd-0.33})
VSa3P ssa3p 0 pwl(0 {vdd-0.33} 870p {vdd-0.33} 885p {vdd})
VSa3N ssa3n 0 pwl(0 {vdd} 870p {vdd} 885p {vdd-0.33})
VSb1P ssb1p 0 pwl(0 {vdd-0.33} 932.5p {vdd-0.33} 947.5p {vdd})
VSb1N ssb1n 0 pwl(0 {vdd} 932.5p {vdd} 947.5p {vdd-0.33})
VSb2P ssb2p 0 pwl(0 {vdd-0.33} 932.5p {vdd-0.33} 947.5p {vdd})
VSb2N ssb2n 0 pwl(0 {vdd} 932.5p {vdd} 947.5p {vdd-0.33})
VSb3P ssb3p 0 pwl(0 {vdd-0.33} 932.5p {vdd-0.33} 947.5p {vdd})
VSb3N ssb3n 0 pwl(0 {vdd} 932.5p {vdd} 947.5p {vdd-0.33})
VSc1P ssc1p 0 pwl(0 {vdd-0.33} 995p {vdd-0.33} 1010p {vdd})
VSc1N ssc1n 0 pwl(0 {vdd} 995p {vdd} 1010p {vdd-0.33})
VSc2P ssc2p 0 pwl(0 {vdd-0.33} 995p {vdd-0.33} 1010p {vdd})
VSc2N ssc2n 0 pwl(0 {vdd} 995p {vdd} 1010p {vdd-0.33})
VSc3P ssc3p 0 pwl(0 {vdd-0.33} 995p {vdd-0.33} 1010p {vdd})
VSc3N ssc3n 0 pwl(0 {vdd} 995p {vdd} 1010p {vdd-0.33})
VSd1P ssd1p 0 pwl(0 {vdd-0.33} 1057.5p {vdd-0.33} 1072.5p {vdd})
VSd1N ssd1n 0 pwl(0 {vdd} 1057.5p {vdd} 1072.5p {vdd-0.33})
VSd2P ssd2p 0 pwl(0 {vdd-0.33} 1057.5p {vdd-0.33} 1072.5p {vdd})
VSd2N ssd2n 0 pwl(0 {vdd} 1057.5p {vdd} 1072.5p {vdd-0.33})
VSd3P ssd3p 0 pwl(0 {vdd-0.33} 1057.5p {vdd-0.33} 1072.5p {vdd})
VSd3N ssd3n 0 pwl(0 {vdd} 1057.5p {vdd} 1072.5p {vdd-0.33})
* window sources: slice s alone at level 3 in cycle 2+s; then every slice at level 0, 1, 2, 3 for two cycles each (cycles 6..13)
VWa1P swa1p 0 pwl(0 {vdd-0.33} 620p {vdd-0.33} 635p {vdd} 870p {vdd} 885p {vdd-0.33} 2120p {vdd-0.33} 2135p {vdd} 3620p {vdd} 3635p {vdd-0.33})
VWa1N swa1n 0 pwl(0 {vdd} 620p {vdd} 635p {vdd-0.33} 870p {vdd-0.33} 885p {vdd} 2120p {vdd} 2135p {vdd-0.33} 3620p {vdd-0.33} 3635p {vdd})
VWa2P swa2p 0 pwl(0 {vdd-0.33} 620p {vdd-0.33} 635p {vdd} 870p {vdd} 885p {vdd-0.33} 2620p {vdd-0.33} 2635p {vdd} 3620p {vdd} 3635p {vdd-0.33})
VWa2N swa2n 0 pwl(0 {vdd} 620p {vdd} 635p {vdd-0.33} 870p {vdd-0.33} 885p {vdd} 2620p {vdd} 2635p {vdd-0.33} 3620p {vdd-0.33} 3635p {vdd})
VWa3P swa3p 0 pwl(0 {vdd-0.33} 620p {vdd-0.33} 635p {vdd} 870p {vdd} 885p {vdd-0.33} 3120p {vdd-0.33} 3135p {vdd} 3620p {vdd} 3635p {vdd-0.33})
VWa3N swa3n 0 pwl(0 {vdd} 620p {vdd} 635p {vdd-0.33} 870p {vdd-0.33} 885p {vdd} 3120p {vdd} 3135p {vdd-0.33} 3620p {vdd-0.33} 3635p {vdd})
VWb1P swb1p 0 pwl(0 {vdd-0.33} 932.5p {vdd-0.33} 947.5p {vdd} 1182.5p {vdd} 1197.5p {vdd-0.33} 2182.5p {vdd-0.33} 2197.5p {vdd} 3682.5p {vdd} 3697.5p {vdd-0.33})
VWb1N swb1n 0 pwl(0 {vdd} 932.5p {vdd} 947.5p {vdd-0.33} 1182.5p {vdd-0.33} 1197.5p {vdd} 2182.5p {vdd} 2197.5p {vdd-0.33} 3682.5p {vdd-0.33} 3697.5p {vdd})
VWb2P swb2p 0 pwl(0 {vdd-0.33} 932.5p {vdd-0.33} 947.5p {vdd} 1182.5p {vdd} 1197.5p {vdd-0.33} 2682.5p {vdd-0.33} 2697.5p {vdd} 3682.5p {vdd} 3697.5p {vdd-0.33})
VWb2N swb2n 0 pwl(0 {vdd} 932.5p {vdd} 947.5p {vdd-0.33} 1182.5p {vdd-0.33} 1197.5p {vdd} 2682.5p {vdd} 2697.5p {vdd-0.33} 3682.5p {vdd-0.33} 3697.5p {vdd})
VWb3P swb3p 0 pwl(0 {vdd-0.33} 932.5p {vdd-0.33} 947.5p {vdd} 1182.5p {vdd} 1197.5p {vdd-0.33} 3182.5p {vdd-0.33} 3197.5p {vdd} 3682.5p {vdd} 3697.5p {vdd-0.33})
VWb3N swb3n 0 pwl(0 {vdd} 932.5p {vdd} 947.5p {vdd-0.33} 1182.5p {vdd-0.33} 1197.5p {vdd} 3182.5p {vdd} 3197.5p {vdd-0.33} 3682.5p {vdd-0.33} 3697.5p {vdd})
VWc1P swc1p 0 pwl(0 {vdd-0.33} 1245p {vdd-0.33} 1260p {vdd} 1495p {vdd} 1510p {vdd-0.33} 2245p {vdd-0.33} 2260p {vdd} 3745p {vdd} 3760p {vdd-0.33})
VWc1N swc1n 0 pwl(0 {vdd} 1245p {vdd} 1260p {vdd-0.33} 1495p {vdd-0.33} 1510p {vdd} 2245p {vdd} 2260p {vdd-0.33} 3745p {vdd-0.33} 3760p {vdd})
VWc2P swc2p 0 pwl(0 {vdd-0.33} 1245p {vdd-0.33} 1260p {vdd} 1495p {vdd} 1510p {vdd-0.33} 2745p {vdd-0.33} 2760p {vdd} 3745p {vdd} 3760p {vdd-0.33})
VWc2N swc2n 0 pwl(0 {vdd} 1245p {vdd} 1260p {vdd-0.33} 1495p {vdd-0.33} 1510p {vdd} 2745p {vdd} 2760p {vdd-0.33} 3745p {vdd-0.33} 3760p {vdd})
VWc3P swc3p 0 pwl(0 {vdd-0.33} 1245p {vdd-0.33} 1260p {vdd} 1495p {vdd} 1510p {vdd-0.33} 3245p {vdd-0.33} 3260p {vdd} 3745p {vdd} 3760p {vdd-0.33})
VWc3N swc3n 0 pwl(0 {vdd} 1245p {vdd} 1260p {vdd-0.33} 1495p {vdd-0.33} 1510p {vdd} 3245p {vdd} 3260p {vdd-0.33} 3745p {vdd-0.33} 3760p {vdd})
VWd1P swd1p 0 pwl(0 {vdd-0.33} 1557.5p {vdd-0.33} 1572.5p {vdd} 1807.5p {vdd} 1822.5p {vdd-0.33} 2307.5p {vdd-0.33} 2322.5p {vdd} 3807.5p {vdd} 3822.5p {vdd-0.33})
VWd1N swd1n 0 pwl(0 {vdd} 1557.5p {vdd} 1572.5p {vdd-0.33} 1807.5p {vdd-0.33} 1822.5p {vdd} 2307.5p {vdd} 2322.5p {vdd-0.33} 3807.5p {vdd-0.33} 3822.5p {vdd})
VWd2P swd2p 0 pwl(0 {vdd-0.33} 1557.5p {vdd-0.33} 1572.5p {vdd} 1807.5p {vdd} 1822.5p {vdd-0.33} 2807.5p {vdd-0.33} 2822.5p {vdd} 3807.5p {vdd} 3822.5p {vdd-0.33})
VWd2N swd2n 0 pwl(0 {vdd} 1557.5p {vdd} 1572.5p {vdd-0.33} 1807.5p {vdd-0.33} 1822.5p {vdd} 2807.5p {vdd} 2822.5p {vdd-0.33} 3807.5p {vdd-0.33} 3822.5p {vdd})
VWd3P swd3p 0 pwl(0 {vdd-0.33} 1557.5p {vdd-0.33} 1572.5p {vdd} 1807.5p {vdd} 1822.5p {vdd-0.33} 3307.5p {vdd-0.33} 3322.5p {vdd} 3807.5p {vdd} 3822.5p {vdd-0.33})
VWd3N swd3n 0 pwl(0 {vdd} 1557.5p {vdd} 1572.5p {vdd-0.33} 1807.5p {vdd-0.33} 1822.5p {vdd} 3307.5p {vdd} 3322.5p {vdd-0.33} 3807.5p {vdd-0.33} 3822.5p {vdd})
RD1a1P ssa1p d1a1p 50
RD1a1N ssa1n d1a1n 50
RD1a2P ssa2p d1a2p 50
RD1a2N ssa2n d1a2n 50
RD1a3P ssa3p d1a3p 50
RD1a3N ssa3n d1a3n 50
RD1b1P ssb1p d1b1p 50
RD1b1N ssb1n d1b1n 50
RD1b2P ssb2p d1b2p 50
RD1b2N ssb2n d1b2n 50
RD1b3P ssb3p d1b3p 50
RD1b3N ssb3n d1b3n 50
RD1c1P ssc1p d1c1p 50
RD1c1N ssc1n d1c1n 50
RD1c2P ssc2p d1c2p 50
RD1c2N ssc2n d1c2n 50
RD1c3P ssc3p d1c3p 50
RD1c3N ssc3n d1c3n 50
RD1d1P ssd1p d1d1p 50
RD1d1N ssd1n d1d1n 50
RD1d2P ssd2p d1d2p 50
RD1d2N ssd2n d1d2n 50
RD1d3P ssd3p d1d3p 50
RD1d3N ssd3n d1d3n 50
RD2a1P ssa1p d2a1p 50
RD2a1N ssa1n d2a1n 50
RD2a2P ssa2p d2a2p 50
RD2a2N ssa2n d2a2n 50
RD2a3P ssa3p d2a3p 50
RD2a3N ssa3n d2a3n 50
RD2b1P ssb1p d2b1p 50
RD2b1N ssb1n d2b1n 50
RD2b2P ssb2p d2b2p 50
RD2b2N ssb2n d2b2n 50
RD2b3P ssb3p d2b3p 50
RD2b3N ssb3n d2b3n 50
RD2c1P ssc1p d2c1p 50
RD2c1N ssc1n d2c1n 50
RD2c2P ssc2p d2c2p 50
RD2c2N ssc2n d2c2n 50
RD2c3P ssc3p d2c3p 50
RD2c3N ssc3n d2c3n 50
RD2d1P ssd1p d2d1p 50
RD2d1N ssd1n d2d1n 50
RD2d2P ssd2p d2d2p 50
RD2d2N ssd2n d2d2n 50
RD2d3P ssd3p d2d3p 50
RD2d3N ssd3n d2d3n 50
RD3a1P swa1p d3a1p 50
RD3a1N swa1n d3a1n 50
RD3a2P swa2p d3a2p 50
RD3a2N swa2n d3a2n 50
RD3a3P swa3p d3a3p 50
RD3a3N swa3n d3a3n 50
RD3b1P swb1p d3b1p 50
RD3b1N swb1n d3b1n 50
RD3b2P swb2p d3b2p 50
RD3b2N swb2n d3b2n 50
RD3b3P swb3p d3b3p 50
RD3b3N swb3n d3b3n 50
RD3c1P swc1p d3c1p 50
RD3c1N swc1n d3c1n 50
RD3c2P swc2p d3c2p 50
RD3c2N swc2n d3c2n 50
RD3c3P swc3p d3c3p 50
RD3c3N swc3n d3c3n 50
RD3d1P swd1p d3d1p 50
RD3d1N swd1n d3d1n 50
RD3d2P swd2p d3d2p 50
RD3d2N swd2n d3d2n 50
RD3d3P swd3p d3d3p 50
RD3d3N swd3n d3d3n 50
* reference copies: every input held at level 3 (x<k>p high, x<k>n low) through 50 ohm
VREFH refh 0 {vdd}
VREFL refl 0 {vdd-0.33}
RD1RA1P refh d1ra1p 50
RD1RA1N refl d1ra1n 50
RD1RA2P refh d1ra2p 50
RD1RA2N refl d1ra2n 50
RD1RA3P refh d1ra3p 50
RD1RA3N refl d1ra3n 50
RD1RB1P refh d1rb1p 50
RD1RB1N refl d1rb1n 50
RD1RB2P refh d1rb2p 50
RD1RB2N refl d1rb2n 50
RD1RB3P refh d1rb3p 50
RD1RB3N refl d1rb3n 50
RD1RC1P refh d1rc1p 50
RD1RC1N refl d1rc1n 50
RD1RC2P refh d1rc2p 50
RD1RC2N refl d1rc2n 50
RD1RC3P refh d1rc3p 50
RD1RC3N refl d1rc3n 50
RD1RD1P refh d1rd1p 50
RD1RD1N refl d1rd1n 50
RD1RD2P refh d1rd2p 50
RD1RD2N refl d1rd2n 50
RD1RD3P refh d1rd3p 50
RD1RD3N refl d1rd3n 50
RD2RA1P refh d2ra1p 50
RD2RA1N refl d2ra1n 50
RD2RA2P refh d2ra2p 50
RD2RA2N refl d2ra2n 50
RD2RA3P refh d2ra3p 50
RD2RA3N refl d2ra3n 50
RD2RB1P refh d2rb1p 50
RD2RB1N refl d2rb1n 50
RD2RB2P refh d2rb2p 50
RD2RB2N refl d2rb2n 50
RD2RB3P refh d2rb3p 50
RD2RB3N refl d2rb3n 50
RD2RC1P refh d2rc1p 50
RD2RC1N refl d2rc1n 50
RD2RC2P refh d2rc2p 50
RD2RC2N refl d2rc2n 50
RD2RC3P refh d2rc3p 50
RD2RC3N refl d2rc3n 50
RD2RD1P refh d2rd1p 50
RD2RD1N refl d2rd1n 50
RD2RD2P refh d2rd2p 50
RD2RD2N refl d2rd2n 50
RD2RD3P refh d2rd3p 50
RD2RD3N refl d2rd3n 50

* ---- the five copies (m = 24: m3 and m4 high) ------------------------------------------------
X1 d1a1p d1a1n d1a2p d1a2n d1a3p d1a3n d1b1p d1b1n d1b2p d1b2n d1b3p d1b3n
+ d1c1p d1c1n d1c2p d1c2n d1c3p d1c3n d1d1p d1d1n d1d2p d1d2n d1d3p d1d3n
+ k1ap k1an k1bp k1bn k1cp k1cn k1dp k1dn o1p o1n
+ 0 0 0 vdd vdd 0 0 0 0 0 0 0 vbn vm1 0 iir_mux
X1R d1ra1p d1ra1n d1ra2p d1ra2n d1ra3p d1ra3n d1rb1p d1rb1n d1rb2p d1rb2n d1rb3p d1rb3n
+ d1rc1p d1rc1n d1rc2p d1rc2n d1rc3p d1rc3n d1rd1p d1rd1n d1rd2p d1rd2n d1rd3p d1rd3n
+ k1rap k1ran k1rbp k1rbn k1rcp k1rcn k1rdp k1rdn o1rp o1rn
+ 0 0 0 vdd vdd 0 0 0 0 0 0 0 vbn vm1r 0 iir_mux
X2 d2a1p d2a1n d2a2p d2a2n d2a3p d2a3n d2b1p d2b1n d2b2p d2b2n d2b3p d2b3n
+ d2c1p d2c1n d2c2p d2c2n d2c3p d2c3n d2d1p d2d1n d2d2p d2d2n d2d3p d2d3n
+ k2ap k2an k2bp k2bn k2cp k2cn k2dp k2dn o2p o2n
+ 0 0 0 vdd vdd 0 vdd vdd vdd vdd vdd vdd vbn vm2 0 iir_mux
X2R d2ra1p d2ra1n d2ra2p d2ra2n d2ra3p d2ra3n d2rb1p d2rb1n d2rb2p d2rb2n d2rb3p d2rb3n
+ d2rc1p d2rc1n d2rc2p d2rc2n d2rc3p d2rc3n d2rd1p d2rd1n d2rd2p d2rd2n d2rd3p d2rd3n
+ k2rap k2ran k2rbp k2rbn k2rcp k2rcn k2rdp k2rdn o2rp o2rn
+ 0 0 0 vdd vdd 0 vdd vdd vdd vdd vdd vdd vbn vm2r 0 iir_mux
X3 d3a1p d3a1n d3a2p d3a2n d3a3p d3a3n d3b1p d3b1n d3b2p d3b2n d3b3p d3b3n
+ d3c1p d3c1n d3c2p d3c2n d3c3p d3c3n d3d1p d3d1n d3d2p d3d2n d3d3p d3d3n
+ k3ap k3an k3bp k3bn k3cp k3cn k3dp k3dn o3p o3n
+ 0 0 0 vdd vdd 0 0 0 0 0 0 0 vbn vm3 0 iir_mux

* ---- loads: four summers on each of X1, X1R, X2, X2R (the IIR inputs of a lane's four slices) ---
* The summers are the cell itself (circuits/summer.sp). Their CTLE inputs sit at the CTLE's output
* common mode, vdd - 0.108 V (0.592 V at tt, as the lane bench's front end gives at tt), from one
* bench source through 50 ohm per line; their outputs carry a wire load (the samplers they drive
* in the lane are not here: the IIR input sees them only through N3/N4's gate-drain capacitance).
Vctcm ctcm 0 {vdd-0.108}
Rsi1ap ctcm si1ap 50
Rsi1an ctcm si1an 50
XS1a si1ap si1an o1p o1n so1ap so1an vbn vdd 0 summer
CWS1ap so1ap 0 {cwire}
CWS1an so1an 0 {cwire}
Rsi1bp ctcm si1bp 50
Rsi1bn ctcm si1bn 50
XS1b si1bp si1bn o1p o1n so1bp so1bn vbn vdd 0 summer
CWS1bp so1bp 0 {cwire}
CWS1bn so1bn 0 {cwire}
Rsi1cp ctcm si1cp 50
Rsi1cn ctcm si1cn 50
XS1c si1cp si1cn o1p o1n so1cp so1cn vbn vdd 0 summer
CWS1cp so1cp 0 {cwire}
CWS1cn so1cn 0 {cwire}
Rsi1dp ctcm si1dp 50
Rsi1dn ctcm si1dn 50
XS1d si1dp si1dn o1p o1n so1dp so1dn vbn vdd 0 summer
CWS1dp so1dp 0 {cwire}
CWS1dn so1dn 0 {cwire}
CW1P o1p 0 {cwire}
CW1N o1n 0 {cwire}
Rsi1rap ctcm si1rap 50
Rsi1ran ctcm si1ran 50
XS1ra si1rap si1ran o1rp o1rn so1rap so1ran vbn vdd 0 summer
CWS1rap so1rap 0 {cwire}
CWS1ran so1ran 0 {cwire}
Rsi1rbp ctcm si1rbp 50
Rsi1rbn ctcm si1rbn 50
XS1rb si1rbp si1rbn o1rp o1rn so1rbp so1rbn vbn vdd 0 summer
CWS1rbp so1rbp 0 {cwire}
CWS1rbn so1rbn 0 {cwire}
Rsi1rcp ctcm si1rcp 50
Rsi1rcn ctcm si1rcn 50
XS1rc si1rcp si1rcn o1rp o1rn so1rcp so1rcn vbn vdd 0 summer
CWS1rcp so1rcp 0 {cwire}
CWS1rcn so1rcn 0 {cwire}
Rsi1rdp ctcm si1rdp 50
Rsi1rdn ctcm si1rdn 50
XS1rd si1rdp si1rdn o1rp o1rn so1rdp so1rdn vbn vdd 0 summer
CWS1rdp so1rdp 0 {cwire}
CWS1rdn so1rdn 0 {cwire}
CW1RP o1rp 0 {cwire}
CW1RN o1rn 0 {cwire}
Rsi2ap ctcm si2ap 50
Rsi2an ctcm si2an 50
XS2a si2ap si2an o2p o2n so2ap so2an vbn vdd 0 summer
CWS2ap so2ap 0 {cwire}
CWS2an so2an 0 {cwire}
Rsi2bp ctcm si2bp 50
Rsi2bn ctcm si2bn 50
XS2b si2bp si2bn o2p o2n so2bp so2bn vbn vdd 0 summer
CWS2bp so2bp 0 {cwire}
CWS2bn so2bn 0 {cwire}
Rsi2cp ctcm si2cp 50
Rsi2cn ctcm si2cn 50
XS2c si2cp si2cn o2p o2n so2cp so2cn vbn vdd 0 summer
CWS2cp so2cp 0 {cwire}
CWS2cn so2cn 0 {cwire}
Rsi2dp ctcm si2dp 50
Rsi2dn ctcm si2dn 50
XS2d si2dp si2dn o2p o2n so2dp so2dn vbn vdd 0 summer
CWS2dp so2dp 0 {cwire}
CWS2dn so2dn 0 {cwire}
CW2P o2p 0 {cwire}
CW2N o2n 0 {cwire}
Rsi2rap ctcm si2rap 50
Rsi2ran ctcm si2ran 50
XS2ra si2rap si2ran o2rp o2rn so2rap so2ran vbn vdd 0 summer
CWS2rap so2rap 0 {cwire}
CWS2ran so2ran 0 {cwire}
Rsi2rbp ctcm si2rbp 50
Rsi2rbn ctcm si2rbn 50
XS2rb si2rbp si2rbn o2rp o2rn so2rbp so2rbn vbn vdd 0 summer
CWS2rbp so2rbp 0 {cwire}
CWS2rbn so2rbn 0 {cwire}
Rsi2rcp ctcm si2rcp 50
Rsi2rcn ctcm si2rcn 50
XS2rc si2rcp si2rcn o2rp o2rn so2rcp so2rcn vbn vdd 0 summer
CWS2rcp so2rcp 0 {cwire}
CWS2rcn so2rcn 0 {cwire}
Rsi2rdp ctcm si2rdp 50
Rsi2rdn ctcm si2rdn 50
XS2rd si2rdp si2rdn o2rp o2rn so2rdp so2rdn vbn vdd 0 summer
CWS2rdp so2rdp 0 {cwire}
CWS2rdn so2rdn 0 {cwire}
CW2RP o2rp 0 {cwire}
CW2RN o2rn 0 {cwire}

* ---- X3's outputs held: the source currents are the output current ---------------------------
* (1 ohm in series: the outputs move by at most 0.3 mV, and the sparse solver, which stalled at
* ff with the sources straight on the output nodes, runs normally)
Vh3p h3p 0 {vdd-0.06}
Rh3p h3p o3p 1
Vh3n h3n 0 {vdd-0.06}
Rh3n h3n o3n 1

.control
tran 0.5p 3.7n 0 1p
let ok = 1
let tlast = time[length(time)-1]
if tlast < 3.699e-9
  echo "Error: the transient stopped early (last time point $&tlast s)"
  let ok = 0
end

* differential outputs of the stepped copies and of their level-3 references
let vd1 = v(o1p) - v(o1n)
let vr1 = v(o1rp) - v(o1rn)
let vd2 = v(o2p) - v(o2n)
let vr2 = v(o2rp) - v(o2rn)
* distance of each step to its final waveform: after the step it decays as exp(-t/tau), free of
* the window commutation ripple that both copies carry
let dd1 = vr1 - vd1
let dd2 = vr2 - vd2
let vc1 = (v(o1rp) + v(o1rn)) / 2
let vc2 = (v(o2rp) + v(o2rn)) / 2
* differential output current of X3: positive when the decisions are high
let iw = i(vh3p) - i(vh3n)

* ---- X1 and X2: level 0 before the step, level 3 from the reference copy ----------------------
meas tran vi1 avg vd1 from=662.5p to=912.5p
meas tran vf1 avg vr1 from=662.5p to=912.5p
meas tran vq1 avg vr1 from=412.5p to=662.5p
meas tran de1 avg dd1 from=3450p to=3700p
meas tran cm1 avg vc1 from=3450p to=3700p
meas tran id1 avg i(vm1) from=3450p to=3700p
meas tran vi2 avg vd2 from=662.5p to=912.5p
meas tran vf2 avg vr2 from=662.5p to=912.5p
meas tran vq2 avg vr2 from=412.5p to=662.5p
meas tran de2 avg dd2 from=3450p to=3700p
meas tran cm2 avg vc2 from=3450p to=3700p
meas tran id2 avg i(vm2) from=3450p to=3700p
let st1 = vf1 - vi1
let st2 = vf2 - vi2
* the 10 %, 63.2 % and 90 % points of the step: dd = 0.9, 0.3679 and 0.1 of the step
let l10a = 0.9 * st1
let l63a = 0.367879 * st1
let l90a = 0.1 * st1
let l10b = 0.9 * st2
let l63b = 0.367879 * st2
let l90b = 0.1 * st2
let t10a = -1
let t63a = -1
let t90a = -1
let t10b = -1
let t63b = -1
let t90b = -1
meas tran t10a when dd1=l10a fall=1 from=912.5p
meas tran t63a when dd1=l63a fall=1 from=912.5p
meas tran t90a when dd1=l90a fall=1 from=912.5p
meas tran t10b when dd2=l10b fall=1 from=912.5p
meas tran t63b when dd2=l63b fall=1 from=912.5p
meas tran t90b when dd2=l90b fall=1 from=912.5p

if vi1 >= 0 | vf1 <= 0 | vi2 >= 0 | vf2 <= 0
  echo "Error: an output does not follow the decisions (outp must be high at level 3, low at level 0)"
  let ok = 0
end
if abs(vf1 - vq1) > 0.02 * st1 | abs(vf2 - vq2) > 0.02 * st2
  echo "Error: a level-3 reference copy was not steady before the step"
  let ok = 0
end
if abs(de1) > 0.01 * st1 | abs(de2) > 0.01 * st2
  echo "Error: a stepped copy did not reach its reference's waveform by 3.45 ns"
  let ok = 0
end
if t10a < 0 | t63a <= t10a | t90a <= t63a | t10b < 0 | t63b <= t10b | t90b <= t63b
  echo "Error: a crossing of the step was not found"
  let ok = 0
end

* ---- X3: one slice at a time, then the four levels --------------------------------------------
let war = -1
let waf = -1
let wbr = -1
let wbf = -1
let wcr = -1
let wcf = -1
let wdr = -1
let wdf = -1
meas tran war when iw=0 rise=1 from=620p
meas tran waf when iw=0 fall=1 from=620p
meas tran wbr when iw=0 rise=1 from=932.5p
meas tran wbf when iw=0 fall=1 from=932.5p
meas tran wcr when iw=0 rise=1 from=1245p
meas tran wcf when iw=0 fall=1 from=1245p
meas tran wdr when iw=0 rise=1 from=1557.5p
meas tran wdf when iw=0 fall=1 from=1557.5p
meas tran il0 avg iw from=1850p to=2100p
meas tran il1 avg iw from=2350p to=2600p
meas tran il2 avg iw from=2850p to=3100p
meas tran il3 avg iw from=3350p to=3600p
* each pulse must rise and fall inside its slice's data interval (t_s + 20 ps .. t_s + 270 ps)
if war < 620p | waf < war | waf > 870p
  echo "Error: slice a's current pulse is not inside its data interval"
  let ok = 0
end
if wbr < 932.5p | wbf < wbr | wbf > 1182.5p
  echo "Error: slice b's current pulse is not inside its data interval"
  let ok = 0
end
if wcr < 1245p | wcf < wcr | wcf > 1495p
  echo "Error: slice c's current pulse is not inside its data interval"
  let ok = 0
end
if wdr < 1557.5p | wdf < wdr | wdf > 1807.5p
  echo "Error: slice d's current pulse is not inside its data interval"
  let ok = 0
end
if il3 <= 0
  echo "Error: no positive output current at level 3"
  let ok = 0
end

if ok > 0
  let tau_min_ps = (t63a - t10a) / 0.894640 * 1e12
  let tau_max_ps = (t63b - t10b) / 0.894640 * 1e12
  let tau_min_1090_ps = (t90a - t10a) / 2.197225 * 1e12
  let tau_max_1090_ps = (t90b - t10b) / 2.197225 * 1e12
  let amplitude_min_codes_mv = st1 / 2 * 1e3
  let amplitude_max_codes_mv = st2 / 2 * 1e3
  let cm_min_codes_v = cm1
  let cm_max_codes_v = cm2
  let idd_min_codes_ua = -id1 * 1e6
  let idd_max_codes_ua = -id2 * 1e6
  let window_a_centre_ps = ((war + waf) / 2 - 600p) * 1e12
  let window_b_centre_ps = ((wbr + wbf) / 2 - 912.5p) * 1e12
  let window_c_centre_ps = ((wcr + wcf) / 2 - 1225p) * 1e12
  let window_d_centre_ps = ((wdr + wdf) / 2 - 1537.5p) * 1e12
  let window_a_width_ps = (waf - war) * 1e12
  let window_b_width_ps = (wbf - wbr) * 1e12
  let window_c_width_ps = (wcf - wcr) * 1e12
  let window_d_width_ps = (wdf - wdr) * 1e12
  let ea = abs(window_a_centre_ps - 93.75)
  let eb = abs(window_b_centre_ps - 93.75)
  let ec = abs(window_c_centre_ps - 93.75)
  let ed = abs(window_d_centre_ps - 93.75)
  let window_centre_error_ps = ea
  if eb > window_centre_error_ps
    let window_centre_error_ps = eb
  end
  if ec > window_centre_error_ps
    let window_centre_error_ps = ec
  end
  if ed > window_centre_error_ps
    let window_centre_error_ps = ed
  end
  let window_current_ua = il3 * 1e6
  let level0_ratio = il0 / il3
  let level1_ratio = il1 / il3
  let level2_ratio = il2 / il3
  print tau_min_ps tau_max_ps tau_min_1090_ps tau_max_1090_ps
  print amplitude_min_codes_mv amplitude_max_codes_mv cm_min_codes_v cm_max_codes_v
  print idd_min_codes_ua idd_max_codes_ua
  print window_a_centre_ps window_b_centre_ps window_c_centre_ps window_d_centre_ps
  print window_a_width_ps window_b_width_ps window_c_width_ps window_d_width_ps
  print window_centre_error_ps window_current_ua level0_ratio level1_ratio level2_ratio
end
.endc
.end
