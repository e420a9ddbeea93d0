* wire loads of the channel's joins between its drawn leaves, for the benches that simulate
* the leaves extracted one by one (joins=1): each is the net's capacitance in the flat
* extraction of the drawn channel less the leaves' own extractions on that net (signoff
* extract of saptca_channel and of each leaf). sense to icmo is the one coupling of the
* joins kept as such, because the input common-mode feedback feeds it straight back. The
* flat extraction holds these wires itself, so its bench sets joins=0
.param joins=1
.subckt saptca_channel_joins inp inn outp outn exn vicm sense icmo vbn vbnc vbpc vbp vcm
+ p1 p1b p2 p2b pre preb rst xfer ready
cjoin_inp inp 0 {joins*6.5f}
cjoin_inn inn 0 {joins*6.6f}
cjoin_outp outp 0 {joins*60.0f}
cjoin_outn outn 0 {joins*49.4f}
cjoin_exn exn 0 {joins*2.4f}
cjoin_vicm vicm 0 {joins*14.3f}
cjoin_sense sense 0 {joins*10.7f}
cjoin_icmo icmo 0 {joins*12.7f}
cjoin_sense_icmo sense icmo {joins*0.03f}
cjoin_vbn vbn 0 {joins*26.8f}
cjoin_vbnc vbnc 0 {joins*21.4f}
cjoin_vbpc vbpc 0 {joins*18.6f}
cjoin_vbp vbp 0 {joins*15.6f}
cjoin_vcm vcm 0 {joins*47.9f}
cjoin_p1 p1 0 {joins*32.8f}
cjoin_p1b p1b 0 {joins*34.4f}
cjoin_p2 p2 0 {joins*33.3f}
cjoin_p2b p2b 0 {joins*33.1f}
cjoin_pre pre 0 {joins*35.7f}
cjoin_preb preb 0 {joins*29.9f}
cjoin_rst rst 0 {joins*13.2f}
cjoin_xfer xfer 0 {joins*1.4f}
cjoin_ready ready 0 {joins*4.6f}
.ends
