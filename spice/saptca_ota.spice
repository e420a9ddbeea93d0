.subckt saptca_ota vdd vss inp inn outp outn vbn vcmfb vbnc vbpc vbp

* each device is split into the units of its drawn row, so that lvs and the
* mismatch samples see the drawn devices; wiring loads come from the extraction

* tail, split so the cmfb controls three quarters of it; drawn M0a M0b M0b M0a
* 160/1 in all: 240 uA with vdsat near 0.11 V, fits 0.2 V of tail headroom, in 5 um
* fingers as the bias unit so that it copies its current. The output common mode sits
* off vcm by the current mismatch over gm0b, so m0b carries three quarters, which holds
* it to 10 mV over the mismatch samples at ff_hot
xm0a1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.2625 as=3.9875 pd=25.8 ps=34.6 $ half of m0a, 20/1 nf=4
xm0a2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.2625 as=3.9875 pd=25.8 ps=34.6 $ half of m0a, 20/1 nf=4
xm0b1 tail vcmfb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=9.7875 as=10.5125 pd=77.4 ps=86.2 $ half of m0b, 60/1 nf=12
xm0b2 tail vcmfb vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=9.7875 as=10.5125 pd=77.4 ps=86.2 $ half of m0b, 60/1 nf=12

* input pair, common centroid: dummy M1 M2 M2 M1 dummy (the dummies are on vss, not listed)
* m1 and m2 each 300/0.5 nf=20: 150 um2 a side halves the flicker power that sets the
* noise below the loop's bandwidth, and gm/id near 22 adds gain; the larger cin costs beta about 5 %
xm1a xp inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=23.925 pd=162.9 ps=179.2 $ half of m1, 150/0.5 nf=10
xm1b xp inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=23.925 pd=162.9 ps=179.2 $ half of m1, 150/0.5 nf=10
xm2a xn inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=23.925 pd=162.9 ps=179.2 $ half of m2, 150/0.5 nf=10
xm2b xn inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=23.925 pd=162.9 ps=179.2 $ half of m2, 150/0.5 nf=10

* nmos cascodes, drawn M3 M4 M4 M3
* m3 and m4 each 150/1 nf=12: wide for a low vdsat, so the gain holds at the 0.65 V output low end at 125 C
xm3a outn vbnc xp vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=6 ad=10.875 as=10.875 pd=79.5 ps=79.5 $ half of m3, 75/1 nf=6
xm3b outn vbnc xp vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=6 ad=10.875 as=10.875 pd=79.5 ps=79.5 $ half of m3, 75/1 nf=6
xm4a outp vbnc xn vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=6 ad=10.875 as=10.875 pd=79.5 ps=79.5 $ half of m4, 75/1 nf=6
xm4b outp vbnc xn vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=6 ad=10.875 as=10.875 pd=79.5 ps=79.5 $ half of m4, 75/1 nf=6

* pmos cascodes, drawn M5 M6 M6 M5
* m5 and m6 each 360/1 nf=24: wide for a low vdsat, so the gain holds at the high output end at 1.62 V
xm5a outn vbpc yp vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=12 ad=26.1 as=26.1 pd=192 ps=192 $ half of m5, 180/1 nf=12
xm5b outn vbpc yp vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=12 ad=26.1 as=26.1 pd=192 ps=192 $ half of m5, 180/1 nf=12
xm6a outp vbpc yn vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=12 ad=26.1 as=26.1 pd=192 ps=192 $ half of m6, 180/1 nf=12
xm6b outp vbpc yn vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=12 ad=26.1 as=26.1 pd=192 ps=192 $ half of m6, 180/1 nf=12

* pmos loads, drawn M7 M8 M8 M7
* m7 and m8 each 300/1: gm7/gm1 near 0.7 for noise, vdsat near 0.12 V, in 18.75 um
* fingers as their replica
xm7a yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=8 ad=21.75 as=24.47 pd=160.3 ps=180.3 $ half of m7, 150/1 nf=8
xm7b yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=8 ad=21.75 as=24.47 pd=160.3 ps=180.3 $ half of m7, 150/1 nf=8
xm8a yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=8 ad=21.75 as=24.47 pd=160.3 ps=180.3 $ half of m8, 150/1 nf=8
xm8b yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=8 ad=21.75 as=24.47 pd=160.3 ps=180.3 $ half of m8, 150/1 nf=8
.ends
