* saptca_channel with its core opened, so that a bench can break the loops at the ota's
* gates (gp, gn) and outputs (oap, oan) and at the input common-mode feedback's output
* (ia), or join them to their loads (inp, inn, olp, oln, il) with zero-volt sources
.include ../spice/saptca_ota.spice
.include ../spice/saptca_cmfb.spice

.subckt saptca_channel_open vdd vss inp inn gp gn oap oan olp oln ia il vcm ph1 ph2 preset
xota vdd vss gp gn oap oan vbn vcmfb vbnc vbpc vbp saptca_ota
xcmfb vdd vss olp oln vcm vbn vcmfb p1 p1b p2 p2b pre preb saptca_cmfb
xbias vdd vss vbn vbnc vbpc vbp vicm saptca_bias
xsw vdd vss ph1 ph2 ph1 ph2 preset inp inn olp oln vicm vcm exn p1 p1b p2 p2b pre preb saptca_switches
xcfp inp oln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfn inn olp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xccp inp exn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xccn inn exn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xicm vdd vss sense ia ia vbn vcm ph1 saptca_icmfb
xcsp sense inp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcsn sense inn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcip inp il sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcin inn il sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
cw_exn exn vss 30f
cw_vicm vicm vss 20f
cw_joinp olp vss 5.6f
cw_joinn oln vss 6.5f
cw_joinb vbn vss 0.7f
.ends
