* cml_sampler (draft)
.subckt cml_sampler inp inn clkp clkn f1p f1n f2p f2n f3p f3n tap0 tap1 tap2 tap3 tap4 tap5
+ ths th0 th1 th2 th3 th4 th5 outp outn vbn vdd vss
* stage 1: continuous summing stage (input pair, FIR pairs, threshold pair into R1)
R1P vdd ap {800*rscale}
R1N vdd an {800*rscale}
NA1 an inp sa vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NA2 ap inn sa vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NA7 sa vbn vss vss nmos_lvt nfin=28 l=21n asej=2.57e-14 adej=2.57e-14 psej=8.24e-07 pdej=8.24e-07
* FIR: three pairs, each on its own tail sf1..sf3; half of each side's fins drain to vdd
NF1P ap f1p sf1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF1N an f1n sf1 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFL1 sf1 vbn df1 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NF2P ap f2p sf2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF2N an f2n sf2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFL2 sf2 vbn df2 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NF3P ap f3p sf3 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NF3N an f3n sf3 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFL3 sf3 vbn df3 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
* tap DAC: per bit b, three sources of 2^b fins at vbn (one per FIR tail) over one switch of 3 x 2^b fins
NFS0_1 df1 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFS0_2 df2 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFS0_3 df3 vbn fm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NFT0 fm0 vbn fx0 vss nmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
NFW0 fx0 tap0 vss vss nmos_lvt nfin=3 l=21n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
NFS1_1 df1 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFS1_2 df2 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFS1_3 df3 vbn fm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NFT1 fm1 vbn fx1 vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NFW1 fx1 tap1 vss vss nmos_lvt nfin=6 l=21n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
NFS2_1 df1 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFS2_2 df2 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFS2_3 df3 vbn fm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NFT2 fm2 vbn fx2 vss nmos_lvt nfin=12 l=21n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
NFW2 fx2 tap2 vss vss nmos_lvt nfin=12 l=21n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
NFS3_1 df1 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFS3_2 df2 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFS3_3 df3 vbn fm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NFT3 fm3 vbn fx3 vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NFW3 fx3 tap3 vss vss nmos_lvt nfin=24 l=21n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
NFS4_1 df1 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFS4_2 df2 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFS4_3 df3 vbn fm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NFT4 fm4 vbn fx4 vss nmos_lvt nfin=48 l=21n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
NFW4 fx4 tap4 vss vss nmos_lvt nfin=48 l=21n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
NFS5_1 df1 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NFS5_2 df2 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NFS5_3 df3 vbn fm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NFT5 fm5 vbn fx5 vss nmos_lvt nfin=96 l=21n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06
NFW5 fx5 tap5 vss vss nmos_lvt nfin=96 l=21n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06
* threshold DAC: the sign bit steers the magnitude current to one side
NI1 thsb ths vss vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NPI1 thsb ths vdd vdd pmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTP ap ths st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTN an thsb st vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTS0 st vbn tm0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTT0 tm0 vbn tx0 vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTW0 tx0 th0 vss vss nmos_lvt nfin=1 l=21n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NTS1 st vbn tm1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTT1 tm1 vbn tx1 vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTW1 tx1 th1 vss vss nmos_lvt nfin=2 l=21n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
NTS2 st vbn tm2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTT2 tm2 vbn tx2 vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTW2 tx2 th2 vss vss nmos_lvt nfin=4 l=21n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTS3 st vbn tm3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTT3 tm3 vbn tx3 vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTW3 tx3 th3 vss vss nmos_lvt nfin=8 l=21n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
NTS4 st vbn tm4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTT4 tm4 vbn tx4 vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTW4 tx4 th4 vss vss nmos_lvt nfin=16 l=21n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
NTS5 st vbn tm5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NTT5 tm5 vbn tx5 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
NTW5 tx5 th5 vss vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
* stage 2: track-and-latch
RLP vdd outp {1000*rscale}
RLN vdd outn {1000*rscale}
N1 outn ap s1 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N2 outp an s1 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N3 outn outp s2 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N4 outp outn s2 vss nmos_lvt nfin=32 l=21n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
N5 s1 clkn t vss nmos_lvt nfin=40 l=21n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
N6 s2 clkp t vss nmos_lvt nfin=40 l=21n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
N7 t vbn vss vss nmos_lvt nfin=40 l=21n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06
* wire loads
CW1 ap vss {cwire}
CW2 an vss {cwire}
CW3 sa vss {cwire}
CW4 sf1 vss {cwire}
CW5 sf2 vss {cwire}
CW6 sf3 vss {cwire}
CW7 st vss {cwire}
CW8 thsb vss {cwire}
CW9 outp vss {cwire}
CW10 outn vss {cwire}
CW11 s1 vss {cwire}
CW12 s2 vss {cwire}
CW13 t vss {cwire}
CW14 df1 vss {cwire}
CW15 df2 vss {cwire}
CW16 df3 vss {cwire}
CW17 fx0 vss {cwire}
CW18 fx1 vss {cwire}
CW19 fx2 vss {cwire}
CW20 fx3 vss {cwire}
CW21 fx4 vss {cwire}
CW22 fx5 vss {cwire}
CW23 tx0 vss {cwire}
CW24 tx1 vss {cwire}
CW25 tx2 vss {cwire}
CW26 tx3 vss {cwire}
CW27 tx4 vss {cwire}
CW28 tx5 vss {cwire}
CW29 tm0 vss {cwire}
CW30 tm1 vss {cwire}
CW31 tm2 vss {cwire}
CW32 tm3 vss {cwire}
CW33 tm4 vss {cwire}
CW34 tm5 vss {cwire}
CW35 fm0 vss {cwire}
CW36 fm1 vss {cwire}
CW37 fm2 vss {cwire}
CW38 fm3 vss {cwire}
CW39 fm4 vss {cwire}
CW40 fm5 vss {cwire}
.ends cml_sampler
