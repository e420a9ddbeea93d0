* wire loads of the channel's joins between its drawn leaves, for the benches that simulate
* the leaves extracted one by one (joins=1). The flat extraction of the whole channel holds
* these wires itself, so its bench sets joins=0. Estimates until the channel is drawn
.param joins=1
.subckt saptca_channel_joins inp inn outp outn exn vicm sense icmo vbn
cjoin_outp outp 0 {joins*40f}
cjoin_outn outn 0 {joins*40f}
cjoin_inp inp 0 {joins*10f}
cjoin_inn inn 0 {joins*10f}
cjoin_exn exn 0 {joins*30f}
cjoin_vicm vicm 0 {joins*20f}
cjoin_sense sense 0 {joins*5f}
cjoin_icmo icmo 0 {joins*10f}
cjoin_vbn vbn 0 {joins*20f}
.ends
