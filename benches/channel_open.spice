* the channel of saptca_channel.spice with its core opened: the ota's gates (gp, gn) and
.include ../spice/saptca_ota.spice
.include ../spice/saptca_cmfb.spice
* outputs (oap, oan) are separate from the nodes of the feedback network (inp, inn, olp, oln),
* so a bench can break the loops there or join them with zero-volt sources

.subckt saptca_channel_open vdd vss inp inn gp gn oap oan olp oln vcm ph1 ph2 preset
xota vdd vss gp gn oap oan vbn vcmfb vbnc vbpc vbp saptca_ota
xcmfb vdd vss olp oln vcm vbn vcmfb p1 p1b p2 p2b pre preb saptca_cmfb
xbias vdd vss vbn vbnc vbpc vbp vicm saptca_bias
xsw vdd vss ph1 ph2 ph1 ph2 preset inp inn olp oln vicm vcm exn p1 p1b p2 p2b pre preb saptca_switches
xcfp inp oln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfn inn olp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xccp inp exn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xccn inn exn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cw_exn exn vss 30f
cw_vicm vicm vss 20f
.ends
