* clkbuf_tran: transient bench of the local clock buffer with its slice load
*
* One bench phase pair, 0 / vdd square waves at 4 GHz (period 250 ps) with 15 ps edges, each
* through 50 ohm, inn the complement of inp (the phase half a period later). Each output drives
* one nmos_lvt gate, drain, source and bulk at vss, of the clock-switch fins it sees in the lane
* for five cml_sampler and five cml2cmos on one data clock plus the IIR mux window switches:
*   outp (clkp side): 5 x 32 (latch switch) + 5 x 12 (cml2cmos) + 24 (mux) = 244 fins
*   outn (clkn side): 5 x (32 + 16 + 16) (track, FIR and threshold switches) + 5 x 12 + 24 = 404
* vbn is held at a bench level; the cell does not use it.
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
*   idd_ua, power_uw                                      cell supply over two whole periods
* The deck needs the header (models, .temp, vdd, rscale, cscale, cwire) and the cell before it.

.param tper=250p tedge=15p tstart=100p

Vdd vdd 0 {vdd}
Vbn vbn 0 0.4

Vinp sinp 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Vinn sinn 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
Rsinp sinp inp 50
Rsinn sinn inn 50

Xdut inp inn outp outn vbn vdd 0 clkbuf

Nloadp 0 outp 0 0 nmos_lvt nfin=244 l=21n asej=223.992e-15 adej=223.992e-15 psej=6.656e-6 pdej=6.656e-6
Nloadn 0 outn 0 0 nmos_lvt nfin=404 l=21n asej=370.872e-15 adej=370.872e-15 psej=10.976e-6 pdej=10.976e-6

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
  meas tran m_idd avg i(vdd) from=600p to=1100p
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
