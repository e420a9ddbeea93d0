saptca bias start-up after a supply ramp, loaded by the core
.include ../spice/saptca_core.spice
.include ../spice/saptca_caps.spice
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1
xbias vdd 0 vbn vbnc vbpc vbp vicm saptca_bias

* core, switches and input common-mode feedback in the power-up state: preset and reset asserted, so the outputs sit
* on vcm, the inputs on vicm and the cmfb's control gate on vbn, as in the channel
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100
rph1 ph1 vdd 1k
rph2 ph2 0 1k
rpre preset vdd 1k
xcore vdd 0 inp inn outp outn vbn vbnc vbpc vbp vcm p1 p1b p2 p2b pre preb saptca_core
xsw vdd 0 ph1 ph2 ph1 ph2 preset inp inn outp outn vicm vcm exn p1 p1b p2 p2b pre preb saptca_switches
xicm vdd 0 sense icmo icmo vbn vcm ph1 saptca_icmfb
xcaps 0 inp inn outp outn exn sense icmo saptca_caps

* the sensor arm and pad on each input, and the output loads
cinp inp 0 5p
cinn inn 0 5p
cloadp outp 0 2p
cloadn outn 0 2p

.nodeset v(vbn)=0.68 v(vicm)=0.87 v(vbnc)=1.1 v(vbp)=0.7 v(vbpc)=0.4
.save v(vbn) v(vbnc) v(vbpc) v(vbp) v(vicm)
.save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]

* integration as in the other transient benches
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference at full supply, solved from the intended state
op
let ref_vbn = v(vbn)
let ref_vbnc = v(vbnc)
let ref_vbpc = v(vbpc)
let ref_vbp = v(vbp)
let ref_vicm = v(vicm)
let ref_iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

* tools/measure.py reads the ramp and its references from one table
tran 10n 30u 0 10n
let ref_vbn = 0*time + op1.ref_vbn
let ref_vbnc = 0*time + op1.ref_vbnc
let ref_vbpc = 0*time + op1.ref_vbpc
let ref_vbp = 0*time + op1.ref_vbp
let ref_vicm = 0*time + op1.ref_vicm
let istart = @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
let ref_iref = 0*time + op1.ref_iref
wrdata startup.dat v(vbn) v(vbnc) v(vbpc) v(vbp) v(vicm) ref_vbn ref_vbnc ref_vbpc ref_vbp ref_vicm istart ref_iref
.endc
.end
