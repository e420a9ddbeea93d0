.subckt saptca_ota vdd vss inp inn outp outn vbn vcmfb vbnc vbpc vbp

* tail, split so the cmfb controls half of it
xm0a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=11.6 pd=84 ps=84 $ 120 uA with vdsat near 0.11 V; 5 um fingers as the bias unit, so it copies the unit's current
xm0b tail vcmfb vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=11.6 pd=84 ps=84 $ equal to m0a, so vcmfb settles near vbn

* input pair
xm1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=21.75 pd=159 ps=159 $ gm/id near 20 for low white noise, area for flicker
xm2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=21.75 pd=159 ps=159 $ matches m1

* nmos cascodes
xm3 outn vbnc xp vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=12 ad=21.75 as=21.75 pd=159 ps=159 $ wide for a low vdsat, so the gain holds at the 0.65 V output low end at 125 C
xm4 outp vbnc xn vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=12 ad=21.75 as=21.75 pd=159 ps=159 $ matches m3

* pmos cascodes
xm5 outn vbpc yp vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=24 ad=52.2 as=52.2 pd=384 ps=384 $ wide for a low vdsat, so the gain holds at the high output end at 1.62 V
xm6 outp vbpc yn vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=24 ad=52.2 as=52.2 pd=384 ps=384 $ matches m5

* pmos loads
xm7 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=16 ad=43.5 as=43.5 pd=318 ps=318 $ gm7/gm1 near 0.7 for noise; 18.75 um fingers as its replica
xm8 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=16 ad=43.5 as=43.5 pd=318 ps=318 $ matches m7

* estimated wire loads
cw_tail tail vss 20f
cw_xp xp vss 10f
cw_xn xn vss 10f
cw_yp yp vss 15f
cw_yn yn vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_inp inp vss 10f
cw_inn inn vss 10f
.ends
