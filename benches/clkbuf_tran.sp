* clkbuf_tran: transient bench of the local clock buffer with its slice load
*
* One bench phase pair, 0 / vdd square waves at 4 GHz (period 250 ps) with 15 ps edges, each
* through 50 ohm, inn the complement of inp (the phase half a period later). The outputs drive the
* load of one data clock in the lane, the cells themselves: five cml_sampler (clkp, clkn) and their
* five cml2cmos latches, one whole deser4 and four deser4 input stages on outn (deser4_in: the edge
* on which deser4 samples), and the IIR mux's window switches on this clock, one 48-fin nmos_lvt gate a side
* (circuits/iir_mux.sp: 48 fins on ckap and ckan), with a wire load on each output. The samplers'
* inputs are held at 0.56 V (summer output common mode); the bias block gives the tails vbn.
*
* Figures (cycle 3 after start, steady state), times in ps, thresholds as fractions of vdd:
*   rise_outp_ps fall_outp_ps rise_outn_ps fall_outn_ps   10 % - 90 % edges at the load
*   edge_max_ps                                           slowest of the four
*   delay_rise_ps  inp rise -> outp rise, delay_fall_ps  inp fall -> outp fall, at vdd/2
*                  (inp at the cell pin, after the 50 ohm)
*   delay_ps                                              mean of the two
*   duty_outp_pct duty_outn_pct                           high time over period at vdd/2
*   duty_error_pct                                        largest |duty - 50 %|
*   skew_rise_ps   outp rise - outn fall, skew_fall_ps   outp fall - outn rise, at vdd/2
*   skew_max_ps                                           largest |skew|
*   idd_ua, power_uw                                      cell supply (its own source) over two whole periods
* The deck needs the header (models, .temp, vdd, rscale, cscale, cwire) and the cell before it.

* KLU: with the sparse solver the operating point of this load failed (gmin and source
* stepping) at tt and ff; KLU, the solver of the command benches, finds it.
.option klu
.param tper=250p tedge=15p tstart=100p

Vdd vdd 0 {vdd}
Vdes vdes 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 100k
Xbias iref vbn vcmx vdd 0 bias

Vinp sinp 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vinn sinn 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Rsinp sinp inp 50
Rsinn sinn inn 50

* the cell on its own supply, so that idd is its current alone
Vck vck 0 {vdd}
Xdut inp inn outp outn vbn vck 0 clkbuf

* the load of one data clock: five samplers, their latches, one whole deser4 and four deser4
* input stages (the lane carries input stages; the clock load of deser4 is in its input stage)
VSP sp 0 0.56
VSN sn 0 0.56
XS0 sp sn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o0p o0n vbn vdd 0 cml_sampler
XL0 o0p o0n outp outn q0 vdd 0 cml2cmos
* deser4 ports d clk fr q0..q3: its word-clock frame input fr held low (the 4 GHz clock load is the same)
XD0 q0 outn 0 w00 w01 w02 w03 vdes 0 deser4
XS1 sp sn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o1p o1n vbn vdd 0 cml_sampler
XL1 o1p o1n outp outn q1 vdd 0 cml2cmos
XD1 q1 outn dx1 dk1 dkb1 vdes 0 deser4_in
XS2 sp sn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o2p o2n vbn vdd 0 cml_sampler
XL2 o2p o2n outp outn q2 vdd 0 cml2cmos
XD2 q2 outn dx2 dk2 dkb2 vdes 0 deser4_in
XS3 sp sn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o3p o3n vbn vdd 0 cml_sampler
XL3 o3p o3n outp outn q3 vdd 0 cml2cmos
XD3 q3 outn dx3 dk3 dkb3 vdes 0 deser4_in
XS4 sp sn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 o4p o4n vbn vdd 0 cml_sampler
XL4 o4p o4n outp outn q4 vdd 0 cml2cmos
XD4 q4 outn dx4 dk4 dkb4 vdes 0 deser4_in
* the IIR mux's window switches on this clock: one 48-fin gate a side (source and drain at vss)
Nmuxp 0 outp 0 0 nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
Nmuxn 0 outn 0 0 nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
CWP outp 0 {cwire}
CWN outn 0 {cwire}

.control
tran 0.1p 1.2n 0 0.5p
let tlast = time[length(time)-1]
if tlast < 1.199e-9
  echo "Error: transient stopped at $&tlast s, before 1.2 ns"
else
  let vref = v(vdd)[length(time)-1]
  let v10 = 0.1*vref
  let v50 = 0.5*vref
  let v90 = 0.9*vref
  meas tran m_trp trig v(outp) val=$&v10 rise=3 targ v(outp) val=$&v90 rise=3
  meas tran m_tfp trig v(outp) val=$&v90 fall=3 targ v(outp) val=$&v10 fall=3
  meas tran m_trn trig v(outn) val=$&v10 rise=3 targ v(outn) val=$&v90 rise=3
  meas tran m_tfn trig v(outn) val=$&v90 fall=3 targ v(outn) val=$&v10 fall=3
  meas tran m_inr when v(inp)=$&v50 rise=3
  meas tran m_inf when v(inp)=$&v50 fall=3
  meas tran m_pr when v(outp)=$&v50 rise=3
  meas tran m_pf when v(outp)=$&v50 fall=3
  meas tran m_pr4 when v(outp)=$&v50 rise=4
  meas tran m_nr when v(outn)=$&v50 rise=3
  meas tran m_nf when v(outn)=$&v50 fall=3
  meas tran m_nf4 when v(outn)=$&v50 fall=4
  meas tran m_idd avg i(vck) from=600p to=1100p
  let rise_outp_ps = m_trp*1e12
  let fall_outp_ps = m_tfp*1e12
  let rise_outn_ps = m_trn*1e12
  let fall_outn_ps = m_tfn*1e12
  let e1 = (rise_outp_ps + fall_outp_ps + abs(rise_outp_ps - fall_outp_ps))/2
  let e2 = (rise_outn_ps + fall_outn_ps + abs(rise_outn_ps - fall_outn_ps))/2
  let edge_max_ps = (e1 + e2 + abs(e1 - e2))/2
  let delay_rise_ps = (m_pr - m_inr)*1e12
  let delay_fall_ps = (m_pf - m_inf)*1e12
  let delay_ps = (delay_rise_ps + delay_fall_ps)/2
  let duty_outp_pct = 100*(m_pf - m_pr)/(m_pr4 - m_pr)
  let duty_outn_pct = 100*(m_nf4 - m_nr)/(m_nf4 - m_nf)
  let d1 = abs(duty_outp_pct - 50)
  let d2 = abs(duty_outn_pct - 50)
  let duty_error_pct = (d1 + d2 + abs(d1 - d2))/2
  let skew_rise_ps = (m_pr - m_nf)*1e12
  let skew_fall_ps = (m_pf - m_nr)*1e12
  let s1 = abs(skew_rise_ps)
  let s2 = abs(skew_fall_ps)
  let skew_max_ps = (s1 + s2 + abs(s1 - s2))/2
  let idd_ua = -m_idd*1e6
  let power_uw = idd_ua*vref
  print rise_outp_ps fall_outp_ps rise_outn_ps fall_outn_ps edge_max_ps
  print delay_rise_ps delay_fall_ps delay_ps
  print duty_outp_pct duty_outn_pct duty_error_pct
  print skew_rise_ps skew_fall_ps skew_max_ps
  print idd_ua power_uw
end
.endc

.end
