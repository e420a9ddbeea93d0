saptca input common-mode feedback amplifier alone in its auto-zero loop, open
vsup vdd 0 {vdd}
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100

* vbn from a bench current into a diode-connected bias unit
ibias vdd vbn 7.5u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reset state: the loop runs through the auto-zero switch, opened between out and az
vrst rst 0 {vdd}
xicm vdd 0 sense out az vbn vcm rst saptca_icmfb

* the capacitor leaf's sense pair, here to ground, and its drive pair on the output
xcsp sense 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcsn sense 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcip 0 out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcin 0 out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* the loop stays closed at dc through the inductor and is driven at ac
lfb out fb 1e9
cfb fb 0 1
vac az fb dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vbn_v = v(vbn)
let out_v = v(out)
print vbn_v out_v
ac dec 40 10 10g
let gain_re = real(-v(out)/v(az))
let gain_im = imag(-v(out)/v(az))
wrdata icmfb_ac.dat gain_re gain_im
.endc
.end
