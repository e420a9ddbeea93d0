.subckt saptca_cmfb vdd vss outp outn vcm vbn vcmfb p1 p1b p2 p2b pre preb

* sense capacitors, 100 fF each, a light load beside the outputs' 3 pF
xcsp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* refresh capacitors, equal to the sense ones: each period removes half of the error
xcrp rpt rpb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcrn rnt rnb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* refresh in p1: bottom plates to vcm, top plates to vbn
xs1p rpb p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs1pp rpb p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2p rpt p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2pp rpt p1b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs1n rnb p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs1np rnb p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2n rnt p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2np rnt p1b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4

* sense in p2: refresh capacitors across the sense capacitors
xs3p rpb p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs3pp rpb p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4p rpt p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4pp rpt p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs3n rnb p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs3np rnb p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4n rnt p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4np rnt p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4

* preset: control gate to vbn while the outputs are held at vcm
xs5 vcmfb pre vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs5p vcmfb preb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends
