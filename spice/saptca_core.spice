.include saptca_ota.spice
.include saptca_cmfb.spice

.subckt saptca_core vdd vss inp inn outp outn vbn vbnc vbpc vbp vcm p1 p1b p2 p2b pre preb
xota vdd vss inp inn outp outn vbn vcmfb vbnc vbpc vbp saptca_ota
xcmfb vdd vss outp outn vcm vbn vcmfb p1 p1b p2 p2b pre preb saptca_cmfb
.ends
