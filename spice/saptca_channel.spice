.include saptca_core.spice
.include saptca_bias.spice
.include saptca_switches.spice
.include saptca_icmfb.spice
.include saptca_caps.spice
.include saptca_loads.spice

.subckt saptca_channel vdd vss inp inn outp outn vcm ph1 ph2 rst xfer preset ready
xcore vdd vss inp inn outp outn vbn vbnc vbpc vbp vcm p1 p1b p2 p2b pre preb saptca_core
xbias vdd vss vbn vbnc vbpc vbp vicm saptca_bias

* the cmfb runs from the ungated phases, the input and output switches from the
* sequencer's rst and xfer
xsw vdd vss ph1 ph2 rst xfer preset ready inp inn outp outn vicm vcm exn p1 p1b p2 p2b pre preb saptca_switches

* input common-mode feedback, and the feedback, cancellation, sense and drive capacitors
xicm vdd vss sense icmo icmo vbn vcm rst saptca_icmfb
xcaps vss inp inn outp outn exn sense icmo saptca_caps

* on-chip output loads, 5 pF each
xloads vss outp outn saptca_loads
.ends
