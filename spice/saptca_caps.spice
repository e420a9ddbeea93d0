.subckt saptca_caps vss inp inn outp outn exn s o

* feedback, 1 pF a side as two half plates, so that each pair is common-centroid. Each half
* keeps the whole plate's length, and the kit's edge term dw moves it 0.4 % further than a
* whole plate at the capacitor corners
xcfp1 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.01 l=22.21
xcfp2 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.01 l=22.21
xcfn1 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.01 l=22.21
xcfn2 inn outp sky130_fd_pr__cap_mim_m3_1 w=11.01 l=22.21

* cancellation, 2 pF a side against the sensor's nominal arm, two plates of the feedback's length
xccp1 inp exn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xccp2 inp exn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xccn1 inn exn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xccn2 inn exn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* input common-mode feedback, sense 0.15 pF and drive 0.6 pF a side. The drive is 0.6 pF
* rather than 0.5 pF so that the amplifier keeps 30 % of its range in reserve at the
* capacitor corners
xcsp s inp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcsn s inn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcip inp o sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcin inn o sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ends
