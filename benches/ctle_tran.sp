* ctle_tran: large-signal linearity of the CTLE and summer for PAM4 steps at the pad
* The bench transmitter (50 ohm per side, 15 ps edges) steps the pads through the four PAM4
* levels of a 600 mVppd signal: +-150 mV and +-50 mV per side at the pad (+-300 mV and +-100 mV
* differential), each held 400 ps, after the termination's divider (no channel: a clean step).
* The CTLE drives four summers (their IIR inputs quiet at the mux's common mode), and each summer
* the gate load of five samplers, as in benches/ctle_ac.sp. Bias from the lane's bias block.
* Each level is read 10 ps before the next step; the run must reach its last point (2.3 ns).
* With o(L) the differential output at level L:
*   compression = 100 * (1 - (o(3) - o(-3)) / (3 * (o(1) - o(-1))))   [%]
* i.e. how far the outer step falls short of three inner steps (0 for a linear stage).
* Codes run: rd = 0, cd = 0 (lowest gain, the one for a full-swing input); rd = 0, cd = 6 (the
* start code); rd = 7, cd = 0 (highest dc gain). Figures for code tag T in r0c0, r0c6, r7c0:
*   ctle_pad_outer_mv (differential pad step between levels 3 and -3, half of it per side),
*   ctle_gain_outer_T, ctle_gain_inner_T  (CTLE output step over the pad step, V/V),
*   ctle_comp_pct_T      compression at the CTLE output
*   summer_comp_pct_T    compression at a summer output (pad to summer: CTLE and summer together)
*   summer_gain_outer_T  (summer output step over the CTLE output step, levels 3 to -3)
*   ctle_out_min_v_T     lowest single-ended CTLE output over the run
.param a=0.15 e3={2*a*(50+50*rscale)/(100*rscale)} e1={e3/3}
.param vb0=0 vb1=0 vb2=0 vc0=0 vc1=0 vc2=0 vcal=0 viir=0.575
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vddl iref 20u
Xbias iref vbn vcm vddl 0 bias
* bench transmitter: 50 ohm per side, 15 ps edges, PAM4 levels a*(-3 -1 1 3)/3 per side at the
* pad (the EMF is scaled by the termination's divider, whose resistors move with rscale)
Vsp srcp vcm pwl(0 0 0.3n 0 0.315n {e3} 0.7n {e3} 0.715n {e1} 1.1n {e1} 1.115n {-e1} 1.5n {-e1}
+ 1.515n {-e3} 1.9n {-e3} 1.915n {e3} 2.3n {e3})
Vsn srcn vcm pwl(0 0 0.3n 0 0.315n {-e3} 0.7n {-e3} 0.715n {-e1} 1.1n {-e1} 1.115n {e1} 1.5n {e1}
+ 1.515n {e3} 1.9n {e3} 1.915n {-e3} 2.3n {-e3})
Rsp srcp padp 50
Rsn srcn padn 50
Cpp padp 0 150f
Cpn padn 0 150f
Xterm padp padn vcm vdd 0 rx_term
* codes and cal (static CMOS levels)
Vcal cal 0 {vcal*vdd}
Vr0 rd0 0 {vb0*vdd}
Vr1 rd1 0 {vb1*vdd}
Vr2 rd2 0 {vb2*vdd}
Vc0 cd0 0 {vc0*vdd}
Vc1 cd1 0 {vc1*vdd}
Vc2 cd2 0 {vc2*vdd}
Xdut padp padn outp outn cal rd0 rd1 rd2 cd0 cd1 cd2 vbn vdd 0 ctle
* four summers, their IIR inputs at the mux's common mode through 50 ohm
Viir viir 0 {viir}
Rip viir iirp 50
Rin viir iirn 50
Xs0 outp outn iirp iirn s0p s0n vbn vddl 0 summer
Xs1 outp outn iirp iirn s1p s1n vbn vddl 0 summer
Xs2 outp outn iirp iirn s2p s2n vbn vddl 0 summer
Xs3 outp outn iirp iirn s3p s3n vbn vddl 0 summer
* five samplers' input pairs on each summer output (5 x 24 fins per side, 5 x 48 fins of tail)
RL0p vddl d0p {160*rscale}
RL0n vddl d0n {160*rscale}
NL0p d0n s0p t0 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL0n d0p s0n t0 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL0t t0 vbn 0 0 nmos_lvt nfin=240 l=21n asej=2.203e-13 adej=2.203e-13 psej=6.548e-06 pdej=6.548e-06
RL1p vddl d1p {160*rscale}
RL1n vddl d1n {160*rscale}
NL1p d1n s1p t1 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL1n d1p s1n t1 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL1t t1 vbn 0 0 nmos_lvt nfin=240 l=21n asej=2.203e-13 adej=2.203e-13 psej=6.548e-06 pdej=6.548e-06
RL2p vddl d2p {160*rscale}
RL2n vddl d2n {160*rscale}
NL2p d2n s2p t2 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL2n d2p s2n t2 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL2t t2 vbn 0 0 nmos_lvt nfin=240 l=21n asej=2.203e-13 adej=2.203e-13 psej=6.548e-06 pdej=6.548e-06
RL3p vddl d3p {160*rscale}
RL3n vddl d3n {160*rscale}
NL3p d3n s3p t3 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL3n d3p s3n t3 0 nmos_lvt nfin=120 l=21n asej=1.102e-13 adej=1.102e-13 psej=3.308e-06 pdej=3.308e-06
NL3t t3 vbn 0 0 nmos_lvt nfin=240 l=21n asej=2.203e-13 adej=2.203e-13 psej=6.548e-06 pdej=6.548e-06
.control
foreach code 0 6 70
  destroy all
  if $code eq 0
    set tag = r0c0
    alterparam vb0 = 0
    alterparam vb1 = 0
    alterparam vb2 = 0
    alterparam vc1 = 0
    alterparam vc2 = 0
  end
  if $code eq 6
    set tag = r0c6
    alterparam vb0 = 0
    alterparam vb1 = 0
    alterparam vb2 = 0
    alterparam vc1 = 1
    alterparam vc2 = 1
  end
  if $code eq 70
    set tag = r7c0
    alterparam vb0 = 1
    alterparam vb1 = 1
    alterparam vb2 = 1
    alterparam vc1 = 0
    alterparam vc2 = 0
  end
  reset
  tran 0.5p 2.3n
  let vi = v(padp) - v(padn)
  let vo = v(outp) - v(outn)
  let vs = v(s0p) - v(s0n)
  meas tran i3 find vi at=0.69n
  meas tran i1 find vi at=1.09n
  meas tran im1 find vi at=1.49n
  meas tran im3 find vi at=1.89n
  meas tran o3 find vo at=0.69n
  meas tran o1 find vo at=1.09n
  meas tran om1 find vo at=1.49n
  meas tran om3 find vo at=1.89n
  meas tran s3 find vs at=0.69n
  meas tran s1 find vs at=1.09n
  meas tran sm1 find vs at=1.49n
  meas tran sm3 find vs at=1.89n
  meas tran omin0 min v(outp) from=0.3n to=2.3n
  meas tran tend find vi at=2.3n
  let omin = omin0 + 0*tend
  let pad_mv = (i3 - im3)*1e3
  let g_out = (o3 - om3)/(i3 - im3)
  let g_in = (o1 - om1)/(i1 - im1)
  let c_ctle = 100*(1 - (o3 - om3)/(3*(o1 - om1)))
  let c_sum = 100*(1 - (s3 - sm3)/(3*(s1 - sm1)))
  let g_sum = (s3 - sm3)/(o3 - om3)
  if $code eq 0
    echo "ctle_pad_outer_mv = $&pad_mv"
  end
  echo "ctle_gain_outer_$tag = $&g_out"
  echo "ctle_gain_inner_$tag = $&g_in"
  echo "ctle_comp_pct_$tag = $&c_ctle"
  echo "summer_comp_pct_$tag = $&c_sum"
  echo "summer_gain_outer_$tag = $&g_sum"
  echo "ctle_out_min_v_$tag = $&omin"
end
.endc
.end
