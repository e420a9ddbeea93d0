saptca input common-mode feedback amplifier in its auto-zero loop, open
vsup vdd 0 {vdd}
vbias vbnsrc 0 0.68
rbias vbnsrc vbn 10k
cbias vbn 0 7p

* reset state: the loop runs through the auto-zero switch, opened between out and az
vrst rst 0 {vdd}
xicm vdd 0 sense out az vbn vcm rst saptca_icmfb
vvcm vcm 0 0.9

* the sense node's capacitors to the held inputs, and the output's to the inputs
xcsp sense 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcsn sense 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcip 0 out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin 0 out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* the loop stays closed at dc through the inductor and is driven at ac
lfb out fb 1e9
cfb fb 0 1
vac az fb dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 10 10g
let gain_re = real(-v(out)/v(az))
let gain_im = imag(-v(out)/v(az))
wrdata icmfb_ac.dat gain_re gain_im
.endc
.end
