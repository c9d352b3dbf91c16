* bias_op: operating point, output impedances and bias-line disturbance of the bias block
*
* Reference: a bench current source of 20 uA from a bench supply at vdd with 100 kohm across it
* (a current source with a real output impedance), into iref through a 0 V ammeter.
* vbn loads: two 2-fin nmos_lvt mirrors with their drains held at 0.1 V and 0.3 V.
* Output impedance: 1 A AC current into vbn and into vcm at once (the two outputs share no device,
* so neither injection reaches the other output); |v| is the impedance.
* Disturbance: a second copy of the block whose vbn carries the tail gates of the lane, taken as
* one nmos_lvt of 3500 fins (20 samplers with 48 + 63 + 63 fins of tail at vbn each), with every
* drain stepping together between 0.1 V and 0.3 V at 8 GHz (an alternating 16 GBd pattern), 15 ps
* edges. The drain waveform starts at its mean (0.2 V, mid-edge) so that the run opens at the
* operating point of that mean. reltol is tightened to 1e-4: at the default 1e-3 the mean of
* vbn here rose by 3.1 mV (1 ps step limit, 40 ns run) and by 7.0 mV (0.25 ps, 20 ns), growing
* as the step shrank; with the 3500-fin tail's gate fed from an ideal source through 7 kohm, an
* average of 0.26 uA flowed back into that source at 1e-3 and 1.6 nA at 1e-4, against a DC gate
* current of 0.15 nA. The drift is a convergence error of the large drain current showing up at
* the gate node, not a current of the device.
*
* Figures:
*   vbn_v, vcm_v                      operating point
*   iref_ua                           current delivered into iref
*   id_fin_vds0p1_ua id_fin_vds0p3_ua drain current per fin of a 2-fin mirror at VDS 0.1 / 0.3 V
*   idd_ua, power_uw                  the block's own supply current and power (the reference
*                                     current comes from the bench supply and is not in it)
*   zout_vbn_lf_kohm, zout_vbn_8g_ohm |Z| at vbn at 1 kHz and 8 GHz (with the two mirrors)
*   zth_vcm_lf_kohm, zout_vcm_8g_ohm  |Z| at vcm at 1 kHz (Thevenin resistance) and 8 GHz
*   vbn_ripple_mv                     peak-to-peak of vbn under the disturbance, 4 ns to 6 ns
*   vbn_shift_mv                      its mean over 4 ns to 6 ns minus its operating point
* A vbn outside 0.25 V to 0.6 V or a vcm outside 0.2 V to 0.65 V (a cell that does not bias,
* such as one with vbn left floating) prints an Error line.
* The deck needs the header (models, .temp, vdd, rscale, cscale, cwire) and the cell before it.

.options reltol=1e-4

Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}

Iref vsrc isrc dc 20u
Rref vsrc isrc 100k
Vmi isrc iref 0
Xdut iref vbn vcm vdd 0 bias

Nm1 dm1 vbn 0 0 nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
Nm3 dm3 vbn 0 0 nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
Vm1 dm1 0 0.1
Vm3 dm3 0 0.3

Iacb 0 vbn dc 0 ac 1
Iacc 0 vcm dc 0 ac 1

* second copy: the lane's tail gates on vbn2, drains switching together
Vdd2 vdd2 0 {vdd}
Iref2 vsrc iref2 dc 20u
Rref2 vsrc iref2 100k
Xdut2 iref2 vbn2 vcm2 vdd2 0 bias
Ntail dtail vbn2 0 0 nmos_lvt nfin=3500 l=21n asej=3.213e-12 adej=3.213e-12 psej=94.568e-6 pdej=94.568e-6
Vtail dtail 0 pwl(0 0.2 200p 0.2 207.5p 0.3 255p 0.3 270p 0.1 317.5p 0.1 332.5p 0.3) r=207.5p

.control
op
let vbn_v = v(vbn)
let vcm_v = v(vcm)
let iref_ua = i(vmi)*1e6
let id_fin_vds0p1_ua = -i(vm1)/2*1e6
let id_fin_vds0p3_ua = -i(vm3)/2*1e6
let idd_ua = -i(vdd)*1e6
let power_uw = idd_ua*v(vdd)
let vbn2_op = v(vbn2)
if vbn_v < 0.25 | vbn_v > 0.6
  echo "Error: vbn = $&vbn_v V is no tail bias (expected 0.25 V to 0.6 V)"
end
if vcm_v < 0.2 | vcm_v > 0.65
  echo "Error: vcm = $&vcm_v V is no common mode (expected 0.2 V to 0.65 V)"
end
print vbn_v vcm_v iref_ua
print id_fin_vds0p1_ua id_fin_vds0p3_ua
print idd_ua power_uw
ac dec 10 1k 20g
meas ac m_zb_lf find vm(vbn) at=1e3
meas ac m_zb_8g find vm(vbn) at=8e9
meas ac m_zc_lf find vm(vcm) at=1e3
meas ac m_zc_8g find vm(vcm) at=8e9
let zout_vbn_lf_kohm = m_zb_lf/1e3
let zout_vbn_8g_ohm = m_zb_8g
let zth_vcm_lf_kohm = m_zc_lf/1e3
let zout_vcm_8g_ohm = m_zc_8g
print zout_vbn_lf_kohm zout_vbn_8g_ohm zth_vcm_lf_kohm zout_vcm_8g_ohm
tran 0.5p 6n 0 1p
let tlast = time[length(time)-1]
if tlast < 5.999e-9
  echo "Error: transient stopped at $&tlast s, before 6 ns"
else
  meas tran m_vmax max v(vbn2) from=4n to=6n
  meas tran m_vmin min v(vbn2) from=4n to=6n
  meas tran m_vavg avg v(vbn2) from=4n to=6n
  let vbn_ripple_mv = (m_vmax - m_vmin)*1e3
  let vbn_shift_mv = (m_vavg - op1.vbn2_op)*1e3
  print vbn_ripple_mv vbn_shift_mv
end
.endc

.end
