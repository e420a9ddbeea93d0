* bias start-up after a supply ramp, loaded by the core, switches, input common-mode
* feedback and capacitors in the power-up state; shared by startup.sp and startup_current.sp
.include ../spice/saptca_core.spice
.include ../spice/saptca_caps.spice
.include ../spice/saptca_loads.spice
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
xsw vdd 0 ph1 ph2 ph1 ph2 preset 0 inp inn outp outn vicm vcm exn p1 p1b p2 p2b pre preb saptca_switches
xicm vdd 0 sense icmo icmo vbn vcm ph1 saptca_icmfb
xcaps 0 inp inn outp outn exn sense icmo saptca_caps
xloads 0 outp outn saptca_loads

* the sensor arm and pad on each input, and the output loads
cinp inp 0 5p
cinn inn 0 5p
cloadp outp 0 2p
cloadn outn 0 2p

.nodeset v(vbn)=0.68 v(vicm)=0.87 v(vbnc)=1.1 v(vbp)=0.7 v(vbpc)=0.4

* integration as in the other transient benches
.options method=gear reltol=1e-4

