* ctle_ac: small-signal response of the CTLE for every R and C code, loaded by four summers
* The pads are driven through 50 ohm per side (the bench transmitter's impedance) with the
* 150 fF pad capacitance; rx_term holds the input common mode at vcm. The gain is taken from the
* pad (differential) to the CTLE output (differential), so the source and pads drop out of it.
* Load: four copies of the summer (as in the lane), each with the gate load of its five samplers
* (a 24-fin nmos_lvt pair per side per sampler, as circuits/cml_sampler.sp has it, with an 800 ohm
* drain load per sampler, so the Miller capacitance of track mode is there).
* Supplies: vdd feeds only the CTLE (its current is the block's); vddl feeds the loads and bias.
* Bias: the lane's bias block, fed the bench's 20 uA reference, makes vbn (tails) and vcm (the
* termination's centre tap); the CTLE is designed for vcm = 0.55 V.
* Figures (dB are 20 log10 of the differential voltage ratio; "dc" is read at 10 MHz):
*   ctle_supply_ma, ctle_power_mw, ctle_in_cm_v, ctle_out_cm_v, ctle_tail_vds_v  (operating point)
*   ctle_gdc_db_rdK, ctle_peak8g_db_rdK, ctle_gmax_db_rdK, ctle_fmax_ghz_rdK   K = 0..7, cd = 0
*   ctle_gdc_db_cdK, ctle_peak8g_db_cdK, ctle_gmax_db_cdK, ctle_fmax_ghz_cdK   K = 0..7, rd = 0
*     (peak8g = gain at 8 GHz minus dc; gmax = largest gain of the sweep, at fmax)
*   ctle_gain_vv: signed dc gain at rd = 0, cd = 0 (positive: outp follows inp)
*   ctle_rd_range_db (rd 7 - rd 0 dc gain), ctle_bw1db_ghz (where the gain is 1 dB below dc,
*   rd = 0 and cd = 0; the -3 dB point lies beyond the 100 GHz sweep)
*   ctle_cal_rejection_db: gain from the transmitter (source) to the output at 1 GHz with cal
*   high, minus the same with cal low (rd = cd = 0)
.param vb0=0 vb1=0 vb2=0 vc0=0 vc1=0 vc2=0 vcal=0 viir=0.575
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vddl iref 20u
Xbias iref vbn vcm vddl 0 bias
* bench transmitter: 50 ohm per side, differential AC of 1 V open circuit
Vsp srcp vcm dc 0 ac 0.5
Vsn srcn vcm dc 0 ac 0.5 180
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
* operating point at codes 0
op
let ictle_ma = -i(Vdd)*1e3
let pctle_mw = ictle_ma*v(vdd)
let icm = (v(padp)+v(padn))/2
let ocm = (v(outp)+v(outn))/2
let vtail = (v(xdut.sp)+v(xdut.sn))/2
echo "ctle_supply_ma = $&ictle_ma"
echo "ctle_power_mw = $&pctle_mw"
echo "ctle_in_cm_v = $&icm"
echo "ctle_out_cm_v = $&ocm"
echo "ctle_tail_vds_v = $&vtail"
* dac 0: R codes at cd = 0; dac 1: C codes at rd = 0. Every pass starts from no results (destroy all
* leaves only the constants), so a measure that fails prints no number rather than an old one.
foreach dac 0 1
  foreach m 0 1 2 3 4 5 6 7
    destroy all
    let b2 = floor($m/4)
    let b1 = floor(($m - 4*b2)/2)
    let b0 = $m - 4*b2 - 2*b1
    if $dac eq 0
      alterparam vb0 = $&b0
      alterparam vb1 = $&b1
      alterparam vb2 = $&b2
      alterparam vc0 = 0
      alterparam vc1 = 0
      alterparam vc2 = 0
    else
      alterparam vb0 = 0
      alterparam vb1 = 0
      alterparam vb2 = 0
      alterparam vc0 = $&b0
      alterparam vc1 = $&b1
      alterparam vc2 = $&b2
    end
    reset
    ac dec 40 1e7 1e11
    let g = vdb(outp,outn) - vdb(padp,padn)
    meas ac gdc find g at=1e7
    meas ac g8 find g at=8e9
    meas ac gmx max g
    let pk = g8 - gdc
    let fmx_ghz = vecmax((g ge gmx - 1e-6)*real(frequency))/1e9
    if $dac eq 0
      set name = rd$m
    else
      set name = cd$m
    end
    echo "ctle_gdc_db_$name = $&gdc"
    echo "ctle_peak8g_db_$name = $&pk"
    echo "ctle_gmax_db_$name = $&gmx"
    echo "ctle_fmax_ghz_$name = $&fmx_ghz"
    if $dac eq 0
      if $m eq 0
        set g0 = "$&gdc"
        let hr = real((v(outp)-v(outn))/(v(padp)-v(padn)))
        meas ac gvv find hr at=1e7
        echo "ctle_gain_vv = $&gvv"
        let g1 = gdc - 1
        meas ac fbw when g=g1 fall=1
        let fbw_ghz = fbw/1e9
        echo "ctle_bw1db_ghz = $&fbw_ghz"
      end
      if $m eq 7
        let rng = gdc - $g0
        echo "ctle_rd_range_db = $&rng"
      end
    end
  end
end
* cal: the pad-to-output gain at 1 GHz with the inputs shorted, against the same with cal low
destroy all
alterparam vc0 = 0
alterparam vc1 = 0
alterparam vc2 = 0
alterparam vcal = 0
reset
ac lin 1 1e9 1e9
let gon = vdb(outp,outn) - vdb(srcp,srcn)
set goff = "$&gon"
destroy all
alterparam vcal = 1
reset
ac lin 1 1e9 1e9
let gcal = vdb(outp,outn) - vdb(srcp,srcn)
let rej = gcal - $goff
echo "ctle_cal_rejection_db = $&rej"
.endc
.end
