.include saptca_core.spice

.subckt saptca_channel vdd vss inp inn outp outn vcm ph1 ph2 rst xfer preset
xcore vdd vss inp inn outp outn vbn vbnc vbpc vbp vcm p1 p1b p2 p2b pre preb saptca_core
xbias vdd vss vbn vbnc vbpc vbp vicm saptca_bias

* the cmfb runs from the ungated phases, the input and output switches from the
* sequencer's rst and xfer
xsw vdd vss ph1 ph2 rst xfer preset inp inn outp outn vicm vcm exn p1 p1b p2 p2b pre preb saptca_switches

* feedback, 1 pF each, one plate so the edge term dw moves it least
xcfp inp outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfn inn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* cancellation, 2 pF each against the sensor's nominal arm
xccp inp exn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xccn inn exn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* input common-mode feedback: senses the inputs through 0.15 pF each and drives them
* through 0.6 pF each, so the transfer leaves the input common mode where reset put it. The
* drive is 0.6 pF rather than 0.5 pF so that the amplifier keeps 30 % of its range in
* reserve at the capacitor corners
xicm vdd vss sense icmo icmo vbn vcm rst saptca_icmfb
xcsp sense inp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcsn sense inn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcip inp icmo sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcin inn icmo sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* estimated wire loads
cw_exn exn vss 30f
cw_vicm vicm vss 20f

* the drawn core's joins between its two leaves, from the extraction of the assembled
* core less the leaves' own. They stand here because an ideal element in the core's own
* netlist would fail its lvs. vcmfb's join (0.7 fF against about 470 fF on that node) has
* no net at this level and is left out
cw_joinp outp vss 5.6f
cw_joinn outn vss 6.5f
cw_joinb vbn vss 0.7f
.ends
