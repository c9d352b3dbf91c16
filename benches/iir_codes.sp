* iir_codes: time constant and amplitude of the IIR mux at every R and C code, and against m
*
* Two copies of iir_mux with the load and drive of the iir_tau bench (X1 and X1R there): four
* summer IIR input pairs on each one's outputs, the four data clocks through 50 ohm. X1 steps
* from level 0 to level 3 (every slice at its decision instant of cycle 3, so the output current
* steps at 912.5 ps); X1R is held at level 3 and is X1's reference. The time constant is measured
* as in iir_tau: the step's distance to its reference, dd = (X1R out) - (X1 out), decays after
* the step without the window ripple, and the 10 % and 63.2 % points of the step are where dd
* falls through 0.9 and 0.3679 of the step.
* The codes are parameters, turned into the CMOS bit levels by the sources below; the control
* part sets them with alterparam and runs the step once per code set:
*   every (r, c) = (0..7, 0..7) at m = 24, then m = 4, 8, 16, 32, 48, 63 at (r, c) = (0, 0)
*   and at (7, 7).
* For each code set it prints, with R, C, M the codes:
*   tau_rRcCmM_ps   (t63 - t10) / (1 + ln 0.9)
*   amp_rRcCmM_mv   outer-level differential amplitude: half the step from X1's level 0 to X1R's
*                   level 3, each the mean over the period before the step
*   cm_rRcCmM_v     output common mode of X1R over the last period (level 3)
*   idd_rRcCmM_ua   supply current of X1 over the last period
* A code set whose measure fails, whose output has the wrong sign, or whose step does not reach
* its reference by 2.25 ns prints an Error line instead. The first cut's tables at the end of
* circuits/iir_mux.sp were this deck's output at tt, ss and ff; it has not been re-run on the
* present load (R halved, C doubled), whose tables come from the lane bench's IIR block bench
* deck. The loads are the present summer's IIR pairs. One corner runs 76 transients of
* 2.5 ns. The deck needs the header (models, .temp, vdd, rscale, cscale, cwire) and the cells
* iir_mux and bias before it.

.param rcode=0 ccode=0 mcode=24

* ---- supplies, bias, code bits ----------------------------------------------------------------
Vdd vdd 0 {vdd}
Vm1 vm1 0 {vdd}
Vm1r vm1r 0 {vdd}
Iref vdd iref dc 20u
Xbias iref vbn vcm vdd 0 bias
Vr0 r0 0 {vdd*(rcode-2*floor(rcode/2))}
Vr1 r1 0 {vdd*(floor(rcode/2)-2*floor(rcode/4))}
Vr2 r2 0 {vdd*floor(rcode/4)}
Vc0 c0 0 {vdd*(ccode-2*floor(ccode/2))}
Vc1 c1 0 {vdd*(floor(ccode/2)-2*floor(ccode/4))}
Vc2 c2 0 {vdd*floor(ccode/4)}
Vm0 m0 0 {vdd*(mcode-2*floor(mcode/2))}
Vmb1 m1 0 {vdd*(floor(mcode/2)-2*floor(mcode/4))}
Vmb2 m2 0 {vdd*(floor(mcode/4)-2*floor(mcode/8))}
Vmb3 m3 0 {vdd*(floor(mcode/8)-2*floor(mcode/16))}
Vmb4 m4 0 {vdd*(floor(mcode/16)-2*floor(mcode/32))}
Vmb5 m5 0 {vdd*floor(mcode/32)}

* ---- clocks -----------------------------------------------------------------------------------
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

* ---- data: CML-level sources through 50 ohm ----------------------------------------------------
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

RK1RAP gkap k1rap 50
RK1RAN gkan k1ran 50
RK1RBP gkbp k1rbp 50
RK1RBN gkbn k1rbn 50
RK1RCP gkcp k1rcp 50
RK1RCN gkcn k1rcn 50
RK1RDP gkdp k1rdp 50
RK1RDN gkdn k1rdn 50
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

* ---- the two copies and their loads -------------------------------------------------------------
X1 d1a1p d1a1n d1a2p d1a2n d1a3p d1a3n d1b1p d1b1n d1b2p d1b2n d1b3p d1b3n
+ d1c1p d1c1n d1c2p d1c2n d1c3p d1c3n d1d1p d1d1n d1d2p d1d2n d1d3p d1d3n
+ k1ap k1an k1bp k1bn k1cp k1cn k1dp k1dn o1p o1n
+ m0 m1 m2 m3 m4 m5 r0 r1 r2 c0 c1 c2 vbn vm1 0 iir_mux
X1R d1ra1p d1ra1n d1ra2p d1ra2n d1ra3p d1ra3n d1rb1p d1rb1n d1rb2p d1rb2n d1rb3p d1rb3n
+ d1rc1p d1rc1n d1rc2p d1rc2n d1rc3p d1rc3n d1rd1p d1rd1n d1rd2p d1rd2n d1rd3p d1rd3n
+ k1rap k1ran k1rbp k1rbn k1rcp k1rcn k1rdp k1rdn o1rp o1rn
+ m0 m1 m2 m3 m4 m5 r0 r1 r2 c0 c1 c2 vbn vm1r 0 iir_mux
NL1AP l1ap o1p l1as 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1AN l1an o1n l1as 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1AT l1as vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1AP vdd l1ap {168*rscale}
RL1AN vdd l1an {168*rscale}
NL1BP l1bp o1p l1bs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1BN l1bn o1n l1bs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1BT l1bs vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1BP vdd l1bp {168*rscale}
RL1BN vdd l1bn {168*rscale}
NL1CP l1cp o1p l1cs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1CN l1cn o1n l1cs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1CT l1cs vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1CP vdd l1cp {168*rscale}
RL1CN vdd l1cn {168*rscale}
NL1DP l1dp o1p l1ds 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1DN l1dn o1n l1ds 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1DT l1ds vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1DP vdd l1dp {168*rscale}
RL1DN vdd l1dn {168*rscale}
CW1P o1p 0 {cwire}
CW1N o1n 0 {cwire}
NL1RAP l1RAp o1rp l1RAs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RAN l1RAn o1rn l1RAs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RAT l1RAs vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1RAP vdd l1RAp {168*rscale}
RL1RAN vdd l1RAn {168*rscale}
NL1RBP l1RBp o1rp l1RBs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RBN l1RBn o1rn l1RBs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RBT l1RBs vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1RBP vdd l1RBp {168*rscale}
RL1RBN vdd l1RBn {168*rscale}
NL1RCP l1RCp o1rp l1RCs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RCN l1RCn o1rn l1RCs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RCT l1RCs vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1RCP vdd l1RCp {168*rscale}
RL1RCN vdd l1RCn {168*rscale}
NL1RDP l1RDp o1rp l1RDs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RDN l1RDn o1rn l1RDs 0 nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NL1RDT l1RDs vbn 0 0 nmos_lvt nfin=52 l=21n asej=47.736e-15 adej=47.736e-15 psej=1.472e-6 pdej=1.472e-6
RL1RDP vdd l1RDp {168*rscale}
RL1RDN vdd l1RDn {168*rscale}
CW1RP o1rp 0 {cwire}
CW1RN o1rn 0 {cwire}
.control
* every (r, c) at m = 24
set mv = 24
foreach rv 0 1 2 3 4 5 6 7
  foreach cv 0 1 2 3 4 5 6 7
    alterparam rcode = $rv
    alterparam ccode = $cv
    alterparam mcode = $mv
    reset
    save o1p o1n o1rp o1rn vm1#branch
    tran 0.5p 2.5n 0 1p
    let tlast = time[length(time)-1]
    let vd = v(o1p) - v(o1n)
    let vr = v(o1rp) - v(o1rn)
    let dd = vr - vd
    let vc = (v(o1rp) + v(o1rn)) / 2
    let vi = 0
    let vf = 0
    let de = 1
    let cm = 0
    let id = 0
    let t10 = -1
    let t63 = -1
    meas tran vi avg vd from=662.5p to=912.5p
    meas tran vf avg vr from=662.5p to=912.5p
    meas tran de avg dd from=2250p to=2500p
    meas tran cm avg vc from=2250p to=2500p
    meas tran id avg i(vm1) from=2250p to=2500p
    let st = vf - vi
    let l10 = 0.9 * st
    let l63 = 0.367879 * st
    meas tran t10 when dd=l10 fall=1 from=912.5p
    meas tran t63 when dd=l63 fall=1 from=912.5p
    if tlast < 2.499e-9 | vi >= 0 | vf <= 0 | abs(de) > 0.03 * st | t10 < 0 | t63 <= t10
      echo "Error: code set r=$rv c=$cv m=$mv: the step was not measured (stopped early, wrong sign, not settled or no crossing)"
    else
      let tau = (t63 - t10) / 0.894640 * 1e12
      let amp = st / 2 * 1e3
      let idd = -id * 1e6
      echo "tau_r{$rv}c{$cv}m{$mv}_ps = $&tau"
      echo "amp_r{$rv}c{$cv}m{$mv}_mv = $&amp"
      echo "cm_r{$rv}c{$cv}m{$mv}_v = $&cm"
      echo "idd_r{$rv}c{$cv}m{$mv}_ua = $&idd"
    end
    destroy all
  end
end
* m at the extreme codes (r, c) = (0, 0) and (7, 7)
foreach mv 4 8 16 32 48 63
  foreach rv 0 7
    set cv = $rv
    alterparam rcode = $rv
    alterparam ccode = $cv
    alterparam mcode = $mv
    reset
    save o1p o1n o1rp o1rn vm1#branch
    tran 0.5p 2.5n 0 1p
    let tlast = time[length(time)-1]
    let vd = v(o1p) - v(o1n)
    let vr = v(o1rp) - v(o1rn)
    let dd = vr - vd
    let vc = (v(o1rp) + v(o1rn)) / 2
    let vi = 0
    let vf = 0
    let de = 1
    let cm = 0
    let id = 0
    let t10 = -1
    let t63 = -1
    meas tran vi avg vd from=662.5p to=912.5p
    meas tran vf avg vr from=662.5p to=912.5p
    meas tran de avg dd from=2250p to=2500p
    meas tran cm avg vc from=2250p to=2500p
    meas tran id avg i(vm1) from=2250p to=2500p
    let st = vf - vi
    let l10 = 0.9 * st
    let l63 = 0.367879 * st
    meas tran t10 when dd=l10 fall=1 from=912.5p
    meas tran t63 when dd=l63 fall=1 from=912.5p
    if tlast < 2.499e-9 | vi >= 0 | vf <= 0 | abs(de) > 0.03 * st | t10 < 0 | t63 <= t10
      echo "Error: code set r=$rv c=$cv m=$mv: the step was not measured (stopped early, wrong sign, not settled or no crossing)"
    else
      let tau = (t63 - t10) / 0.894640 * 1e12
      let amp = st / 2 * 1e3
      let idd = -id * 1e6
      echo "tau_r{$rv}c{$cv}m{$mv}_ps = $&tau"
      echo "amp_r{$rv}c{$cv}m{$mv}_mv = $&amp"
      echo "cm_r{$rv}c{$cv}m{$mv}_v = $&cm"
      echo "idd_r{$rv}c{$cv}m{$mv}_ua = $&idd"
    end
    destroy all
  end
end
.endc
.end
