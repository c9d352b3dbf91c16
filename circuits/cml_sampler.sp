* cml_sampler: candidate (header being written)
.subckt cml_sampler inp inn clkp clkn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ ths th0 th1 th2 th3 th4 th5 outp outn vbn vdd vss
R1P vdd ap {300*rscale}
R1N vdd an {300*rscale}
NA1 an inp sap vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NA2 ap inn san vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NA7P sap vbn vss vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NA7N san vbn vss vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
RSA sap san {250*rscale}
NF1P ap f1p sf1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NF1N an f1n sf1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NFL1 sf1 vbn df1 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=230e-9 pdej=230e-9
NF2P ap f2p sf2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NF2N an f2n sf2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NFL2 sf2 vbn df2 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=230e-9 pdej=230e-9
NF3P ap f3p sf3 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NF3N an f3n sf3 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NFL3 sf3 vbn df3 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=230e-9 pdej=230e-9
NFS0_1 df1 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NFS0_2 df2 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NFS0_3 df3 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NFT0 fm0 vbn fx0 vss nmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=149e-9 pdej=149e-9
NFW0 fx0 tap0 vss vss nmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=149e-9 pdej=149e-9
NFS1_1 df1 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NFS1_2 df2 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NFS1_3 df3 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NFT1 fm1 vbn fx1 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=230e-9 pdej=230e-9
NFW1 fx1 tap1 vss vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=230e-9 pdej=230e-9
NFS2_1 df1 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NFS2_2 df2 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NFS2_3 df3 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NFT2 fm2 vbn fx2 vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NFW2 fx2 tap2 vss vss nmos_lvt nfin=12 l=21n asej=11.016e-15 adej=11.016e-15 psej=392e-9 pdej=392e-9
NFS3_1 df1 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NFS3_2 df2 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NFS3_3 df3 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NFT3 fm3 vbn fx3 vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NFW3 fx3 tap3 vss vss nmos_lvt nfin=24 l=21n asej=22.032e-15 adej=22.032e-15 psej=716e-9 pdej=716e-9
NFS4_1 df1 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NFS4_2 df2 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NFS4_3 df3 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NFT4 fm4 vbn fx4 vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
NFW4 fx4 tap4 vss vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
NFS5_1 df1 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NFS5_2 df2 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NFS5_3 df3 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NFT5 fm5 vbn fx5 vss nmos_lvt nfin=96 l=21n asej=88.128e-15 adej=88.128e-15 psej=2.66e-6 pdej=2.66e-6
NFW5 fx5 tap5 vss vss nmos_lvt nfin=96 l=21n asej=88.128e-15 adej=88.128e-15 psej=2.66e-6 pdej=2.66e-6
NI1 thsb ths vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPI1 thsb ths vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTP ap ths st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NTN an thsb st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NTCP ap vdd sc vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NTCN an vdd sc vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NIB0 thb0 th0 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPB0 thb0 th0 vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTW0 st th0 tx0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTV0 sc thb0 tx0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTS0 tx0 vbn tm0 vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTT0 tm0 vbn vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NIB1 thb1 th1 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPB1 thb1 th1 vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTW1 st th1 tx1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NTV1 sc thb1 tx1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NTS1 tx1 vbn tm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=122e-9 pdej=122e-9
NTT1 tm1 vbn vss vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NIB2 thb2 th2 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPB2 thb2 th2 vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTW2 st th2 tx2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NTV2 sc thb2 tx2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NTS2 tx2 vbn tm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=176e-9 pdej=176e-9
NTT2 tm2 vbn vss vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NIB3 thb3 th3 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPB3 thb3 th3 vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTW3 st th3 tx3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NTV3 sc thb3 tx3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NTS3 tx3 vbn tm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=284e-9 pdej=284e-9
NTT3 tm3 vbn vss vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NIB4 thb4 th4 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPB4 thb4 th4 vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTW4 st th4 tx4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NTV4 sc thb4 tx4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NTS4 tx4 vbn tm4 vss nmos_lvt nfin=16 l=21n asej=14.688e-15 adej=14.688e-15 psej=500e-9 pdej=500e-9
NTT4 tm4 vbn vss vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NIB5 thb5 th5 vss vss nmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NPB5 thb5 th5 vdd vdd pmos_lvt nfin=1 l=21n asej=918e-18 adej=918e-18 psej=95e-9 pdej=95e-9
NTW5 st th5 tx5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NTV5 sc thb5 tx5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NTS5 tx5 vbn tm5 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
NTT5 tm5 vbn vss vss nmos_lvt nfin=64 l=21n asej=58.752e-15 adej=58.752e-15 psej=1.796e-6 pdej=1.796e-6
RLP vdd outp {1000*rscale}
RLN vdd outn {1000*rscale}
N1 outn ap s1 vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
N2 outp an s1 vss nmos_lvt nfin=48 l=21n asej=44.064e-15 adej=44.064e-15 psej=1.364e-6 pdej=1.364e-6
N3 outn outp s2 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
N4 outp outn s2 vss nmos_lvt nfin=32 l=21n asej=29.376e-15 adej=29.376e-15 psej=932e-9 pdej=932e-9
N5 s1 clkn t vss nmos_lvt nfin=40 l=21n asej=36.72e-15 adej=36.72e-15 psej=1.148e-6 pdej=1.148e-6
N6 s2 clkp t vss nmos_lvt nfin=40 l=21n asej=36.72e-15 adej=36.72e-15 psej=1.148e-6 pdej=1.148e-6
N7 t vbn vss vss nmos_lvt nfin=40 l=21n asej=36.72e-15 adej=36.72e-15 psej=1.148e-6 pdej=1.148e-6
CW1 ap vss {cwire}
CW2 an vss {cwire}
CW3 sap vss {cwire}
CW4 san vss {cwire}
CW5 sf1 vss {cwire}
CW6 sf2 vss {cwire}
CW7 sf3 vss {cwire}
CW8 st vss {cwire}
CW9 sc vss {cwire}
CW10 thsb vss {cwire}
CW11 outp vss {cwire}
CW12 outn vss {cwire}
CW13 s1 vss {cwire}
CW14 s2 vss {cwire}
CW15 t vss {cwire}
CW16 df1 vss {cwire}
CW17 df2 vss {cwire}
CW18 df3 vss {cwire}
CW19 fx0 vss {cwire}
CW20 fx1 vss {cwire}
CW21 fx2 vss {cwire}
CW22 fx3 vss {cwire}
CW23 fx4 vss {cwire}
CW24 fx5 vss {cwire}
CW25 tx0 vss {cwire}
CW26 tx1 vss {cwire}
CW27 tx2 vss {cwire}
CW28 tx3 vss {cwire}
CW29 tx4 vss {cwire}
CW30 tx5 vss {cwire}
CW31 tm0 vss {cwire}
CW32 tm1 vss {cwire}
CW33 tm2 vss {cwire}
CW34 tm3 vss {cwire}
CW35 tm4 vss {cwire}
CW36 tm5 vss {cwire}
CW37 fm0 vss {cwire}
CW38 fm1 vss {cwire}
CW39 fm2 vss {cwire}
CW40 fm3 vss {cwire}
CW41 fm4 vss {cwire}
CW42 fm5 vss {cwire}
.ends cml_sampler
