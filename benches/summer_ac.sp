* summer_ac: small-signal gain of the summer from each input, its bandwidth and operating point
* The summer under test (Xdut, fed alone from vdd so that its current is the block's) sits in the
* lane's front end: the bench transmitter (50 ohm per side) and 150 fF pads, rx_term, the CTLE at
* rd = 0, cd = 0, and three more summers on the CTLE output (four in all, as in the lane). Every
* summer output carries the gate load of five samplers (a 24-fin nmos_lvt pair per side per
* sampler, as circuits/cml_sampler.sp has it, with an 800 ohm drain load per sampler).
* The IIR inputs come from the mux's common mode (0.575 V) through 50 ohm. Bias from the lane's
* bias block (vbn, vcm), fed the bench's 20 uA reference.
* Figures ("dc" is read at 10 MHz; gains are differential output over differential input at the
* summer's own pins; signed gains are the real part at 10 MHz):
*   summer_supply_ma, summer_power_mw, summer_in_cm_v, summer_iir_cm_v, summer_out_cm_v,
*   summer_tail_vds_v (CTLE pair tails), summer_iir_tail_vds_v                (operating point)
*   summer_gain_vv, summer_gain_db, summer_gain8g_db, summer_bw_ghz   (CTLE input, -3 dB point)
*   summer_iir_gain_vv (signed: negative, as out = ctle - iir), summer_iir_gain_db, summer_iir_bw_ghz
*   summer_iir_gain_small_vv, summer_iir_gain_large_vv: DC transfer of the IIR pair, output change
*     over input change between -50 and +50 mV per side, and between -150 and +150 mV per side
.param vb0=0 vb1=0 vb2=0 vc0=0 vc1=0 vc2=0 vcal=0 viir=0.575 apad=1 aiir=0 vdi=0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vddl iref 20u
Xbias iref vbn vcm vddl 0 bias
* bench transmitter: 50 ohm per side
Vsp srcp vcm dc 0 ac {apad/2}
Vsn srcn vcm dc 0 ac {apad/2} 180
Rsp srcp padp 50
Rsn srcn padn 50
Cpp padp 0 150f
Cpn padn 0 150f
Xterm padp padn vcm vddl 0 rx_term
Vcal cal 0 {vcal*vdd}
Vr0 rd0 0 {vb0*vdd}
Vr1 rd1 0 {vb1*vdd}
Vr2 rd2 0 {vb2*vdd}
Vc0 cd0 0 {vc0*vdd}
Vc1 cd1 0 {vc1*vdd}
Vc2 cd2 0 {vc2*vdd}
Xctle padp padn ctp ctn cal rd0 rd1 rd2 cd0 cd1 cd2 vbn vddl 0 ctle
* IIR tap (the mux output) through 50 ohm per side
Vip iirsp 0 dc {viir + vdi/2} ac {aiir/2}
Vin iirsn 0 dc {viir - vdi/2} ac {aiir/2} 180
Rip iirsp iirp 50
Rin iirsn iirn 50
Xdut ctp ctn iirp iirn s0p s0n vbn vdd 0 summer
Xs1 ctp ctn iirp iirn s1p s1n vbn vddl 0 summer
Xs2 ctp ctn iirp iirn s2p s2n vbn vddl 0 summer
Xs3 ctp ctn iirp iirn s3p s3n vbn vddl 0 summer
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
op
let isum_ma = -i(Vdd)*1e3
let psum_mw = isum_ma*v(vdd)
let icm = (v(ctp)+v(ctn))/2
let iicm = (v(iirp)+v(iirn))/2
let ocm = (v(s0p)+v(s0n))/2
let vt = (v(xdut.sp)+v(xdut.sn))/2
let vti = v(xdut.si)
echo "summer_supply_ma = $&isum_ma"
echo "summer_power_mw = $&psum_mw"
echo "summer_in_cm_v = $&icm"
echo "summer_iir_cm_v = $&iicm"
echo "summer_out_cm_v = $&ocm"
echo "summer_tail_vds_v = $&vt"
echo "summer_iir_tail_vds_v = $&vti"
* gain from the CTLE input (signal from the pads, IIR quiet)
destroy all
ac dec 40 1e7 2e11
let h = (v(s0p)-v(s0n))/(v(ctp)-v(ctn))
let g = db(h)
let hr = real(h)
meas ac gvv find hr at=1e7
meas ac gdc find g at=1e7
meas ac g8 find g at=8e9
let g8r = g8 - gdc
let g3 = gdc - 3
meas ac fbw when g=g3 fall=1
let fbw_ghz = fbw/1e9
echo "summer_gain_vv = $&gvv"
echo "summer_gain_db = $&gdc"
echo "summer_gain8g_db = $&g8r"
echo "summer_bw_ghz = $&fbw_ghz"
* gain from the IIR input (pads quiet)
destroy all
alterparam apad = 0
alterparam aiir = 1
reset
ac dec 40 1e7 2e11
let h = (v(s0p)-v(s0n))/(v(iirp)-v(iirn))
let g = db(h)
let hr = real(h)
meas ac ivv find hr at=1e7
meas ac idc find g at=1e7
let i3 = idc - 3
meas ac ibw when g=i3 fall=1
let ibw_ghz = ibw/1e9
echo "summer_iir_gain_vv = $&ivv"
echo "summer_iir_gain_db = $&idc"
echo "summer_iir_bw_ghz = $&ibw_ghz"
* large-signal DC transfer of the IIR pair: IIR differential input -0.3, -0.1, +0.1, +0.3 V (the
* mux's +-150 and +-50 mV per side) into the bench's 50 ohm
destroy all
alterparam aiir = 0
alterparam vdi = -0.3
reset
op
let vo = v(s0p) - v(s0n)
let vi = v(iirp) - v(iirn)
set om3 = "$&vo"
set im3 = "$&vi"
destroy all
alterparam vdi = -0.1
reset
op
let vo = v(s0p) - v(s0n)
let vi = v(iirp) - v(iirn)
set om1 = "$&vo"
set im1 = "$&vi"
destroy all
alterparam vdi = 0.1
reset
op
let gsm = (v(s0p) - v(s0n) - $om1)/(v(iirp) - v(iirn) - $im1)
echo "summer_iir_gain_small_vv = $&gsm"
destroy all
alterparam vdi = 0.3
reset
op
let glg = (v(s0p) - v(s0n) - $om3)/(v(iirp) - v(iirn) - $im3)
echo "summer_iir_gain_large_vv = $&glg"
.endc
.end
