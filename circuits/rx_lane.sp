* rx_lane: the Pilark receive lane (a level above the leaf blocks).
*
*  padp/padn --> rx_term (100 ohm, centre tap at vcm) --> ctle --+--> rx_slice a (data clock phase 0)
*                                                               +--> rx_slice b (phase 2)
*                                                               +--> rx_slice c (phase 4)
*                                                               +--> rx_slice d (phase 6)
*  Each slice's three CML data decisions drive the next slice's FIR tap (a -> b -> c -> d -> a) and
*  the IIR mux, whose filtered full-rate output is subtracted in all four summers.
*  Eight clkbufs turn the bench's phases (ph0..ph7, 45 degrees apart) into full-swing clock pairs:
*  clkbuf k takes (ph k, ph k+4). Slice s uses clkbuf 2s as its data clock and clkbuf 2s-1 (mod 8)
*  as its edge clock; the mux's four window clocks are the four data clocks.
*  bias mirrors the reference current into vbn (every tail) and makes vcm for the termination.
*
*  Ports: pads, reference current, the eight phases, the twenty CMOS latch outputs
*  (q<slice><1|2|3|e|x>), the CTLE codes, the IIR codes (im* amplitude, ir* R, ic* C), each slice's tap code and each slice's five
*  threshold words (<slice><1|2|3|e|x>s sign, then bits 0..5), and the n sides of the eight
*  clkbuf outputs (ck0n..ck7n), which clock the twenty deser4: a latch on clkbuf k is read by
*  its deser4 on the rising edge of clkbuf k+3's outn (mod 8; circuits/deser4.sp).
.subckt rx_lane padp padn iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 qa1
+ qa2 qa3 qae qax qb1 qb2 qb3 qbe qbx qc1 qc2 qc3
+ qce qcx qd1 qd2 qd3 qde qdx cal rd0 rd1 rd2 cd0
+ cd1 cd2 im0 im1 im2 im3 im4 im5 ir0 ir1 ir2 ic0
+ ic1 ic2 atap0 atap1 atap2 atap3 atap4 atap5 btap0 btap1 btap2 btap3
+ btap4 btap5 ctap0 ctap1 ctap2 ctap3 ctap4 ctap5 dtap0 dtap1 dtap2 dtap3
+ dtap4 dtap5 a1s a10 a11 a12 a13 a14 a15 a2s a20 a21
+ a22 a23 a24 a25 a3s a30 a31 a32 a33 a34 a35 aes
+ ae0 ae1 ae2 ae3 ae4 ae5 axs ax0 ax1 ax2 ax3 ax4
+ ax5 b1s b10 b11 b12 b13 b14 b15 b2s b20 b21 b22
+ b23 b24 b25 b3s b30 b31 b32 b33 b34 b35 bes be0
+ be1 be2 be3 be4 be5 bxs bx0 bx1 bx2 bx3 bx4 bx5
+ c1s c10 c11 c12 c13 c14 c15 c2s c20 c21 c22 c23
+ c24 c25 c3s c30 c31 c32 c33 c34 c35 ces ce0 ce1
+ ce2 ce3 ce4 ce5 cxs cx0 cx1 cx2 cx3 cx4 cx5 d1s
+ d10 d11 d12 d13 d14 d15 d2s d20 d21 d22 d23 d24
+ d25 d3s d30 d31 d32 d33 d34 d35 des de0 de1 de2
+ de3 de4 de5 dxs dx0 dx1 dx2 dx3 dx4 dx5 ck0n ck1n ck2n ck3n ck4n ck5n
+ ck6n ck7n vdd vss
xterm padp padn vcm vdd vss rx_term
xbias iref vbn vcm vdd vss bias
xctle padp padn ctp ctn cal rd0 rd1 rd2 cd0 cd1 cd2 vbn vdd vss ctle
xck0 ph0 ph4 ck0p ck0n vbn vdd vss clkbuf
xck1 ph1 ph5 ck1p ck1n vbn vdd vss clkbuf
xck2 ph2 ph6 ck2p ck2n vbn vdd vss clkbuf
xck3 ph3 ph7 ck3p ck3n vbn vdd vss clkbuf
xck4 ph4 ph0 ck4p ck4n vbn vdd vss clkbuf
xck5 ph5 ph1 ck5p ck5n vbn vdd vss clkbuf
xck6 ph6 ph2 ck6p ck6n vbn vdd vss clkbuf
xck7 ph7 ph3 ck7p ck7n vbn vdd vss clkbuf
xsa ctp ctn iirp iirn ck0p ck0n ck7p ck7n d1p d1n d2p d2n
+ d3p d3n a1p a1n a2p a2n a3p a3n qa1 qa2 qa3 qae
+ qax atap0 atap1 atap2 atap3 atap4 atap5 a1s a10 a11 a12 a13
+ a14 a15 a2s a20 a21 a22 a23 a24 a25 a3s a30 a31
+ a32 a33 a34 a35 aes ae0 ae1 ae2 ae3 ae4 ae5 axs
+ ax0 ax1 ax2 ax3 ax4 ax5 vbn vdd vss rx_slice
xsb ctp ctn iirp iirn ck2p ck2n ck1p ck1n a1p a1n a2p a2n
+ a3p a3n b1p b1n b2p b2n b3p b3n qb1 qb2 qb3 qbe
+ qbx btap0 btap1 btap2 btap3 btap4 btap5 b1s b10 b11 b12 b13
+ b14 b15 b2s b20 b21 b22 b23 b24 b25 b3s b30 b31
+ b32 b33 b34 b35 bes be0 be1 be2 be3 be4 be5 bxs
+ bx0 bx1 bx2 bx3 bx4 bx5 vbn vdd vss rx_slice
xsc ctp ctn iirp iirn ck4p ck4n ck3p ck3n b1p b1n b2p b2n
+ b3p b3n c1p c1n c2p c2n c3p c3n qc1 qc2 qc3 qce
+ qcx ctap0 ctap1 ctap2 ctap3 ctap4 ctap5 c1s c10 c11 c12 c13
+ c14 c15 c2s c20 c21 c22 c23 c24 c25 c3s c30 c31
+ c32 c33 c34 c35 ces ce0 ce1 ce2 ce3 ce4 ce5 cxs
+ cx0 cx1 cx2 cx3 cx4 cx5 vbn vdd vss rx_slice
xsd ctp ctn iirp iirn ck6p ck6n ck5p ck5n c1p c1n c2p c2n
+ c3p c3n d1p d1n d2p d2n d3p d3n qd1 qd2 qd3 qde
+ qdx dtap0 dtap1 dtap2 dtap3 dtap4 dtap5 d1s d10 d11 d12 d13
+ d14 d15 d2s d20 d21 d22 d23 d24 d25 d3s d30 d31
+ d32 d33 d34 d35 des de0 de1 de2 de3 de4 de5 dxs
+ dx0 dx1 dx2 dx3 dx4 dx5 vbn vdd vss rx_slice
xmux a1p a1n a2p a2n a3p a3n b1p b1n b2p b2n b3p b3n
+ c1p c1n c2p c2n c3p c3n d1p d1n d2p d2n d3p d3n
+ ck0p ck0n ck2p ck2n ck4p ck4n ck6p ck6n iirp iirn im0 im1
+ im2 im3 im4 im5 ir0 ir1 ir2 ic0 ic1 ic2 vbn vdd
+ vss iir_mux
* wires: CTLE to the four summers, the IIR tap to the four summers, the decisions to the mux and the next slice
CW1 ctp vss {cwire}
CW2 ctn vss {cwire}
CW3 iirp vss {cwire}
CW4 iirn vss {cwire}
CW5 vbn vss {cwire}
CW6 vcm vss {cwire}
CW7 ck0p vss {cwire}
CW8 ck0n vss {cwire}
CW9 ck1p vss {cwire}
CW10 ck1n vss {cwire}
CW11 ck2p vss {cwire}
CW12 ck2n vss {cwire}
CW13 ck3p vss {cwire}
CW14 ck3n vss {cwire}
CW15 ck4p vss {cwire}
CW16 ck4n vss {cwire}
CW17 ck5p vss {cwire}
CW18 ck5n vss {cwire}
CW19 ck6p vss {cwire}
CW20 ck6n vss {cwire}
CW21 ck7p vss {cwire}
CW22 ck7n vss {cwire}
CW23 a1p vss {cwire}
CW24 a1n vss {cwire}
CW25 a2p vss {cwire}
CW26 a2n vss {cwire}
CW27 a3p vss {cwire}
CW28 a3n vss {cwire}
CW29 b1p vss {cwire}
CW30 b1n vss {cwire}
CW31 b2p vss {cwire}
CW32 b2n vss {cwire}
CW33 b3p vss {cwire}
CW34 b3n vss {cwire}
CW35 c1p vss {cwire}
CW36 c1n vss {cwire}
CW37 c2p vss {cwire}
CW38 c2n vss {cwire}
CW39 c3p vss {cwire}
CW40 c3n vss {cwire}
CW41 d1p vss {cwire}
CW42 d1n vss {cwire}
CW43 d2p vss {cwire}
CW44 d2n vss {cwire}
CW45 d3p vss {cwire}
CW46 d3n vss {cwire}
.ends rx_lane
