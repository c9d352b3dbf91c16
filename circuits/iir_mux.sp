* iir_mux: full-rate current-mode 4:1 mux of the twelve data decisions into a tunable RC load,
* the IIR (long-tail) tap of the decision-feedback equaliser.
*
* COMMENT_BLOCK_PLACEHOLDER
.subckt iir_mux a1p a1n a2p a2n a3p a3n b1p b1n b2p b2n b3p b3n c1p c1n c2p c2n c3p c3n
+ d1p d1n d2p d2n d3p d3n ckap ckan ckbp ckbn ckcp ckcn ckdp ckdn outp outn m0 m1 m2 m3 m4 m5
+ r0 r1 r2 c0 c1 c2 vbn vdd vss

* ---- data pairs: three equal pairs per slice, common source s<slice> ---------------------------
* x<k>p high pulls outn down, so outp is high when the decisions are high.
NPA1P outn a1p sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA1N outp a1n sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA2P outn a2p sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA2N outp a2n sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA3P outn a3p sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPA3N outp a3n sa vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB1P outn b1p sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB1N outp b1n sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB2P outn b2p sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB2N outp b2n sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB3P outn b3p sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPB3N outp b3n sb vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC1P outn c1p sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC1N outp c1n sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC2P outn c2p sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC2N outp c2n sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC3P outn c3p sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPC3N outp c3n sc vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD1P outn d1p sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD1N outp d1n sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD2P outn d2p sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD2N outp d2n sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD3P outn d3p sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NPD3N outp d3n sd vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9

* ---- window switches: a two-level tree, two switches in series on every slice's path ----------
* second level (slice node to kb / kd): gate = the slice's own data clock
NWA sa ckap kb vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NWB sb ckcp kb vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NWC sc ckan kd vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NWD sd ckcn kd vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
* first level (kb / kd to the tail): ckb for slices a and b, ckd for slices c and d, each as two
* 24-fin halves driven by the two clock lines that carry the same phase
NKBP kb ckbp tail vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NKBN kb ckdn tail vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NKDP kd ckdp tail vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NKDN kd ckbn tail vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9

* ---- tail current DAC: 2^k fins at vbn over a switch of the same fin count (gate = bit) -------
NM0 tail vbn xm0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NMS0 xm0 m0 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NM1 tail vbn xm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NMS1 xm1 m1 vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NM2 tail vbn xm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NMS2 xm2 m2 vss vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NM3 tail vbn xm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NMS3 xm3 m3 vss vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NM4 tail vbn xm4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NMS4 xm4 m4 vss vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NM5 tail vbn xm5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NMS5 xm5 m5 vss vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9

* ---- R DAC, each side: a fixed 1150 ohm and three branches switched in by pmos_lvt -----------
* (bit low: pmos on, branch in, R lower; the branches weigh 1 : 2 : 4 in conductance)
RL0P vdd outp {1150*rscale}
NR0P rb0p r0 vdd vdd pmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
RL1P rb0p outp {4700*rscale}
NR1P rb1p r1 vdd vdd pmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
RL2P rb1p outp {2350*rscale}
NR2P rb2p r2 vdd vdd pmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
RL3P rb2p outp {1175*rscale}
RL0N vdd outn {1150*rscale}
NR0N rb0n r0 vdd vdd pmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
RL1N rb0n outn {4700*rscale}
NR1N rb1n r1 vdd vdd pmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
RL2N rb1n outn {2350*rscale}
NR2N rb2n r2 vdd vdd pmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
RL3N rb2n outn {1175*rscale}

* ---- C DAC, each side: a fixed 29 fF and 28 / 56 / 112 fF switched to vss by nmos_lvt --------
* (bit high: switch on, capacitor in)
CL0P outp vss {29e-15*cscale}
CL1P outp cb0p {28e-15*cscale}
NC0P cb0p c0 vss vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
CL2P outp cb1p {56e-15*cscale}
NC1P cb1p c1 vss vss nmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
CL3P outp cb2p {112e-15*cscale}
NC2P cb2p c2 vss vss nmos_lvt nfin=128 l=21n asej=117.504e-15 adej=117.504e-15 psej=3.524e-6 pdej=3.524e-6
CL0N outn vss {29e-15*cscale}
CL1N outn cb0n {28e-15*cscale}
NC0N cb0n c0 vss vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
CL2N outn cb1n {56e-15*cscale}
NC1N cb1n c1 vss vss nmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
CL3N outn cb2n {112e-15*cscale}
NC2N cb2n c2 vss vss nmos_lvt nfin=128 l=21n asej=117.504e-15 adej=117.504e-15 psej=3.524e-6 pdej=3.524e-6

* ---- wire loads: every local net, and the two outputs -----------------------------------------
CWSA sa vss {cwire}
CWSB sb vss {cwire}
CWSC sc vss {cwire}
CWSD sd vss {cwire}
CWKB kb vss {cwire}
CWKD kd vss {cwire}
CWTAIL tail vss {cwire}
CWXM0 xm0 vss {cwire}
CWXM1 xm1 vss {cwire}
CWXM2 xm2 vss {cwire}
CWXM3 xm3 vss {cwire}
CWXM4 xm4 vss {cwire}
CWXM5 xm5 vss {cwire}
CWRB0P rb0p vss {cwire}
CWRB1P rb1p vss {cwire}
CWRB2P rb2p vss {cwire}
CWRB0N rb0n vss {cwire}
CWRB1N rb1n vss {cwire}
CWRB2N rb2n vss {cwire}
CWCB0P cb0p vss {cwire}
CWCB1P cb1p vss {cwire}
CWCB2P cb2p vss {cwire}
CWCB0N cb0n vss {cwire}
CWCB1N cb1n vss {cwire}
CWCB2N cb2n vss {cwire}
CWOUTP outp vss {cwire}
CWOUTN outn vss {cwire}

.ends iir_mux
