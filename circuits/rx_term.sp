* rx_term: 100 ohm differential receive termination of the Pilark lane, at the pads.
*
*   padp ---RTP 50---+---RTN 50--- padn
*                    |
*                   vcm ---CCM 500 fF--- vss      (vcm driven by bias)
*
* Two on-chip 50 ohm resistors, one from each pad to the centre tap vcm, match the 50 ohm
* single-ended (100 ohm differential) channel and set the CTLE's input common mode: the board's
* AC-coupling capacitors block the transmitter's DC level, so the pads sit at vcm. The CTLE is
* designed for vcm = 0.55 V (see circuits/ctle.sp for the range it accepts at each corner).
* CCM decouples the centre tap for common-mode currents from the pads. Measured in ngspice at tt
* with the bias block on vcm (its own 1 pF there as well), common-mode current into both pads: the
* common-mode impedance at the pads is 110 ohm at 1 GHz, 31 ohm at 6 GHz, 27 ohm at 11 GHz and
* 26 ohm at 16 GHz (25 ohm is the matched value).
* The resistors move with rscale (40 to 60 ohm over the corners), so the differential match does
* too; the benches take the pad voltage, not the source, as the CTLE's input.
.subckt rx_term padp padn vcm vdd vss
RTP padp vcm {50*rscale}
RTN padn vcm {50*rscale}
CCM vcm vss {500e-15*cscale}
* wire load of the centre tap
CW1 vcm vss {cwire}
.ends rx_term
