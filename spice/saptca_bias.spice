.subckt saptca_bias vdd vss vbn vbnc vbpc vbp vicm

* beta multiplier, 7.5 ua
xmp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for matching and supply rejection
xmp2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as xmp1
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ unit, weak inversion at 7.5 ua
xmn2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2 $ eight units, k = 8
xr1 degen vss vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 9.5 kohm takes n ut ln 8 at 7.5 ua

* start-up
xms1 start vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, weaker still once vbn is up
xms2 start vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns xms1 as soon as vbn passes vt
xms3 pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, sinks tens of ua into the mirror
xcs start vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, bottom plate on vdd

* the supply ramp lifts start through xcs. Without it the channel charge of xms1
* drags start below ground at ss -40 c and start-up waits for the pull-up.

* vbn
xmpa vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
xm0r vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/16 of m0a

* vicm = tail level + vgs of the pair
xmpb1 vicm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three units, lower output resistance for the reset charge
xmpb2 vicm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
xmpb3 vicm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
xm1r vicm vicm tail vss sky130_fd_pr__nfet_01v8 w=56.25 l=0.5 nf=6 ad=8.161 as=10.881 pd=58.02 ps=77.36 $ 3/16 of m1 at 22.5 ua
xrt tail vss vss sky130_fd_pr__res_high_po w=1.41 l=37 $ 8.8 kohm, 0.19 v tail at 27 c, ptat

* vbnc = vgs of the cascode + drain level of the pair
xmpc vbnc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
xm3r vbnc vbnc pair_drain vss sky130_fd_pr__nfet_01v8 w=9.375 l=1 nf=1 ad=2.72 as=2.72 pd=19.34 ps=19.34 $ 1/16 of m3
xrx pair_drain vss vss sky130_fd_pr__res_high_po w=1.41 l=196 $ 45 kohm, x at 0.34 v at 27 c and 0.44 v at 125 c

* vbpc = vdd - vsd of the load - vsg of the cascode
xrp vdd load_drain vss sky130_fd_pr__res_high_po w=1.41 l=114 $ 27 kohm, m7 vsd of 0.19 v at 27 c
xm5r vbpc vbpc load_drain vdd sky130_fd_pr__pfet_01v8 w=22.5 l=1 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ 1/16 of m5
xmnd vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xm0r

* vbp, load replica with its gate on the cascode drain
xm7r cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=1 nf=1 ad=5.438 as=5.438 pd=38.08 ps=38.08 $ 1/16 of m7
xm5s vbp vbpc cascode vdd sky130_fd_pr__pfet_01v8 w=22.5 l=1 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ 1/16 of m5
xmne sink_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xm0r
xmnc vbp vicm sink_drain vss sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 nf=1 ad=5.438 as=5.438 pd=38.08 ps=38.08 $ m1 density, holds the sink at the tail level

* decoupling
xcn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ about 7 pf to vss
xci vss vicm vss vss sky130_fd_pr__nfet_01v8 w=200 l=12 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 $ about 18 pf, takes the reset charge
xcc vss vbnc vss vss sky130_fd_pr__nfet_01v8 w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ about 4 pf to vss
xcpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ about 3 pf to vdd
xcp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ about 3 pf to vdd, m7 and m8 gates add 3 pf more
.ends
