saptca input common-mode feedback amplifier in its auto-zero loop, open
.include ../spice/saptca_caps.spice
vsup vdd 0 {vdd}
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100

* vbn from the bias block, as in the channel
xbias vdd 0 vbn vbnc vbpc vbp vicm saptca_bias
.nodeset v(vbn)=0.68 v(vicm)=0.87 v(vbnc)=1.1 v(vbp)=0.7 v(vbpc)=0.4

* reset state: the loop runs through the auto-zero switch, opened between out and az
vrst rst 0 {vdd}
xicm vdd 0 sense out az vbn vcm rst saptca_icmfb

* the capacitor leaf with the inputs, outputs and exn held, so the sense capacitors load
* sense and the drive capacitors out
xcaps 0 0 0 0 0 0 sense out saptca_caps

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
print vbn_v
ac dec 40 10 10g
let gain_re = real(-v(out)/v(az))
let gain_im = imag(-v(out)/v(az))
wrdata icmfb_ac.dat gain_re gain_im
.endc
.end
