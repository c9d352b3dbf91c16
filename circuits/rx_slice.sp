* rx_slice: one quarter-rate slice of the Pilark receiver (a level above the leaf blocks).
*
* One summer (CTLE output minus the IIR tap) drives the five samplers of the slice:
*   three data samplers  xd1, xd2, xd3  thresholds bottom, middle, top (thermometer d1 <= d2 <= d3
*                                      in level order: dK is high when the symbol is level K or more)
*   one error sampler    xe             data clock, threshold scanned by the sequencer
*   one edge sampler     xx             edge clock (half a UI earlier), threshold 0
* Every sampler's embedded FIR tap is driven by the previous slice's three data decisions
* (f1..f3, CML) and shares the slice's 6-bit tap code. Each sampler is followed by its cml2cmos
* latch (clocked by the same clock pair), whose CMOS output is held for a whole quarter-rate period.
* The data decisions d1..d3 (CML) leave the slice for the next slice's FIR tap and the IIR mux.
*
* Ports: CTLE output, IIR tap, data clock, edge clock, FIR inputs from the previous slice, CML data
* decisions, CMOS outputs (three data, error, edge), the slice's tap code, the five threshold words
* (sign and six bits each: bottom, middle, top, error, edge), bias and supplies.
.subckt rx_slice inp inn iirp iirn ckp ckn ekp ekn f1p f1n f2p f2n f3p f3n
+ d1p d1n d2p d2n d3p d3n q1 q2 q3 qe qx
+ tap0 tap1 tap2 tap3 tap4 tap5
+ t1s t10 t11 t12 t13 t14 t15 t2s t20 t21 t22 t23 t24 t25 t3s t30 t31 t32 t33 t34 t35
+ tes te0 te1 te2 te3 te4 te5 txs tx0 tx1 tx2 tx3 tx4 tx5
+ vbn vdd vss
xsum inp inn iirp iirn sp sn vbn vdd vss summer
xd1 sp sn ckp ckn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ t1s t10 t11 t12 t13 t14 t15 d1p d1n vbn vdd vss cml_sampler
xd2 sp sn ckp ckn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ t2s t20 t21 t22 t23 t24 t25 d2p d2n vbn vdd vss cml_sampler
xd3 sp sn ckp ckn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ t3s t30 t31 t32 t33 t34 t35 d3p d3n vbn vdd vss cml_sampler
xe sp sn ckp ckn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ tes te0 te1 te2 te3 te4 te5 ep en vbn vdd vss cml_sampler
xx sp sn ekp ekn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ txs tx0 tx1 tx2 tx3 tx4 tx5 xp xn vbn vdd vss cml_sampler
xl1 d1p d1n ckp ckn q1 vdd vss cml2cmos
xl2 d2p d2n ckp ckn q2 vdd vss cml2cmos
xl3 d3p d3n ckp ckn q3 vdd vss cml2cmos
xle ep en ckp ckn qe vdd vss cml2cmos
xlx xp xn ekp ekn qx vdd vss cml2cmos
* wires between the summer and its five samplers, and from the samplers to their latches
CW1 sp vss {cwire}
CW2 sn vss {cwire}
CW3 ep vss {cwire}
CW4 en vss {cwire}
CW5 xp vss {cwire}
CW6 xn vss {cwire}
.ends rx_slice
