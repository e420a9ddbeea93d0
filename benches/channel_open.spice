* saptca_channel with its core opened, so that a bench can break the loops at the ota's
* gates (gp, gn) and outputs (oap, oan) and at the input common-mode feedback's output
* (ia), or join them to their loads (inp, inn, olp, oln, il) with zero-volt sources
.include ../spice/saptca_ota.spice
.include ../spice/saptca_cmfb.spice
.include ../spice/saptca_bias.spice
.include ../spice/saptca_switches.spice
.include ../spice/saptca_icmfb.spice
.include ../spice/saptca_caps.spice
.include ../spice/saptca_loads.spice
.include channel_joins.spice

.subckt saptca_channel_open vdd vss inp inn gp gn oap oan olp oln ia il vcm ph1 ph2 rst xfer preset ready
xota vdd vss gp gn oap oan vbn vcmfb vbnc vbpc vbp saptca_ota
xcmfb vdd vss olp oln vcm vbn vcmfb p1 p1b p2 p2b pre preb saptca_cmfb
xbias vdd vss vbn vbnc vbpc vbp vicm saptca_bias
xsw vdd vss ph1 ph2 rst xfer preset ready inp inn olp oln vicm vcm exn p1 p1b p2 p2b pre preb saptca_switches
xicm vdd vss sense ia ia vbn vcm rst saptca_icmfb
xcaps vss inp inn olp oln exn sense il saptca_caps
xloads vss olp oln saptca_loads
xjoins inp inn olp oln exn vicm sense il vbn vbnc vbpc vbp vcm p1 p1b p2 p2b pre preb rst xfer ready
+ saptca_channel_joins
.ends
