* bias: tail bias vbn from the reference current, and the termination common mode vcm.
*
* Function: the bench's reference current (20 uA) enters iref and sets vbn, the gate voltage of
* every NMOS tail of the lane: a tail of N fins at vbn carries about N times the reference
* current per fin, so tail currents track over corners. vcm is the common mode of the receive
* termination (centre tap of rx_term), about 0.5 V at tt.
*
* Topology:
*
*        iref ---+------ RSEP 1k ------+------------- vbn  (to about 300 tail gates)
*                |                     |
*             +--+ drain               = CDEC 500 fF
*        gate +--| NREF 2 fins         |
*                |                    vss
*               vss
*
*        vdd --- RTOP 1.4k -+--- vcm          vcm: divider from vdd, decoupled by CCM 1 pF
*                           |
*                  RBOT 5.6k= CCM 1 pF
*                           |
*                          vss
*
* Sizes (operating points of this cell in ngspice, the bias_op bench: 20 uA reference in parallel
* with 100 kohm from the bench supply, which delivers 22.9 uA at tt, 22.2 uA at ss, 23.5 uA at ff):
* - NREF, nmos_lvt 2 fins, diode-connected: the current density of the tails' design point
*   (about 10 uA per fin). At tt it carries 22.9 uA at vbn = 0.413 V: gm 190 uS, gm/ID 8.3,
*   Cgg 95 aF, fT 319 GHz, 1/gm 5.3 kohm. A 2-fin mirror at vbn then carries 7.8 uA per fin at
*   VDS = 0.1 V and 11.0 uA per fin at VDS = 0.3 V (ss: 7.0 / 10.6; ff: 8.5 / 11.4 uA per fin).
*   A 4x mirror with an 8-fin output diode (checked in ngspice at tt) lowered the output
*   resistance to 1.2 kohm but moved vbn by -17 mV through the drain-voltage mismatch of its
*   two mirror stages, and its 8 GHz impedance was no lower (29.3 ohm against 29.2 ohm for the
*   diode alone, both with 500 fF and a 3000-fin tail on the line): at high frequency the
*   capacitor sets the impedance, so the single diode is kept.
* - RSEP 1 kohm joins the diode to the bias line. No DC current flows in it (3000 fins of tail
*   gate at 0.42 V drew 0.14 nA at tt), so vbn equals the diode voltage; with CDEC it is a
*   low-pass between the reference input and the line. Output resistance at vbn at
*   1 kHz: 5.8 kohm (tt), 7.3 kohm (ss), 4.8 kohm (ff).
* - CDEC 500 fF: the tail gates couple their drain swing into vbn through Cgd. With 3500 fins of
*   tail (20 samplers of 48 + 63 + 63 fins at vbn) and every drain stepping 0.1 V <-> 0.3 V
*   together at 8 GHz, vbn moved 23.1 mV peak to peak with 250 fF, 14.6 mV with 500 fF and
*   8.4 mV with 1 pF (tt); with 500 fF its mean stayed within 0.3 mV of the operating point at
*   tt, ss and ff. In-phase steps of every tail are a bound; |Z| at 8 GHz with 500 fF is 40 ohm
*   (tt).
* - vcm: RTOP 1.4 kohm over RBOT 5.6 kohm gives vcm = vdd * 0.8 = 0.560 V at tt (0.532 V ss,
*   0.588 V ff; rscale cancels in the ratio). The CTLE's input pair wants 0.55 V at tt and 0.55 to
*   0.58 V at ss (its ctle_tran bench: 3.6 % compression at 0.52 V, 1.6 % at 0.58 V at ss); a
*   first divider of 2k over 5k (0.500 V) cost the CTLE 7.5 % compression and 2 dB of range at ss.
*   Thevenin resistance 1.4k || 5.6k = 1.12 kohm times rscale, chosen over a replica-biased
*   follower because the centre tap carries no DC current when the line is AC coupled and the
*   divider needs no bias of its own. CCM 1 pF holds the centre tap at high frequency (|Z| about
*   20 ohm at 8 GHz).
* Supply current at tt: about 100 uA in the divider (0.7 V over 7 kohm; the first cut measured 100 uA
* with 2k over 5k); the reference
* current comes from outside the block.
*
* Junction areas from the fin count (ASAP7 sizing summary, "Junction-area rule"); every local
* net carries {cwire} to vss.

.subckt bias iref vbn vcm vdd vss

* reference diode and bias line
NREF iref iref vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
RSEP iref vbn {1e3*rscale}
CDEC vbn vss {500e-15*cscale}

* termination common mode
RTOP vdd vcm {1.4e3*rscale}
RBOT vcm vss {5.6e3*rscale}
CCM vcm vss {1e-12*cscale}

* wire loads
Cwiref iref vss {cwire}
Cwvbn vbn vss {cwire}
Cwvcm vcm vss {cwire}

.ends bias
