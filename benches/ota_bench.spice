* core and bias, open loop in the transfer-phase load, for the ota decks
.include ../spice/saptca_core.spice
.param cfw=22.21

vsup vdd 0 {vdd}

* the core's own supply, so its current (the tail's, the cmfb draws none at dc) can be read
vcore vdd vddcore 0
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100

* transfer phase held: p2 closed, p1 and preset open
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vpre pre 0 0
vpreb preb 0 {vdd}

* differential drive about the reset level, through the sensor's source impedance
vip sp icmdc dc 0 ac 0.5
vin sn icmdc dc 0 ac -0.5
vicmbuf icmdc vicm 0
rsp sp inp 100
rsn sn inn 100

xcore vddcore 0 inp inn outp outn vbn vbnc vbpc vbp vcm p1 p1b p2 p2b pre preb saptca_core
xbias vdd 0 vbn vbnc vbpc vbp vicm saptca_bias

* transfer-phase load: 2 pF, and cf into the input network (sensor, pad, cancellation and
* the input common-mode feedback's capacitors)
clp outp 0 2p
cln outn 0 2p
xcfp fbn outn sky130_fd_pr__cap_mim_m3_1 w={cfw} l={cfw}
xcfn fbp outp sky130_fd_pr__cap_mim_m3_1 w={cfw} l={cfw}
cfbp fbp 0 7.65p
cfbn fbn 0 7.65p
rfbp fbp vicm 1e12 noisy=0
rfbn fbn vicm 1e12 noisy=0

* cmfb at dc only: the control gate follows the output common mode less (vcm - vbn). The
* path is an inductor, not 1 TOhm, because the cmfb switches' junction leakage at 125 C
* drags a 1 TOhm node to ground and rails the outputs. The follower stays within the
* rails, so it can never forward-bias the switches on vcmfb and pull vbn down with it
bcm cmdc 0 v=max(0, min(v(vdd), (v(outp)+v(outn))/2-v(vcm)+v(vbn)))
lcm cmdc xcore.vcmfb 1e9
rrp xcore.xcmfb.rpt vbn 1e12 noisy=0
rrn xcore.xcmfb.rnt vbn 1e12 noisy=0

* saturation probes: single fingers of m0a, m1 and m7 driven to the ota's own node
* voltages, so that the margins come from node voltages and run on an extracted ota too
emg0 g0 0 vbn 0 1
emd0 d0 0 xcore.xota.tail 0 1
xprobe0 d0 g0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
emg1 g1 0 inp 0 1
emd1 d1 0 xcore.xota.xp 0 1
ems1 s1 0 xcore.xota.tail 0 1
xprobe1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
emg7 g7 0 vbp 0 1
emd7 d7 0 xcore.xota.yp 0 1
emv7 s7 0 vdd 0 1
xprobe7 d7 g7 s7 s7 sky130_fd_pr__pfet_01v8 w=18.75 l=1 ad=5.438 as=5.438 pd=38.08 ps=38.08
