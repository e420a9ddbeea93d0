saptca extracted core open-loop dc gain, transfer phase held after the cmfb settles
.include ../spice/saptca_bias.spice
.param vid=40u
* gear as in the other transient benches, tolerances tight for the reading below
.options method=gear reltol=1e-5 vntol=1e-8

* the switched cmfb leaves vcmfb with no dc path, so the operating point alone rails the
* outputs (op_ocm_mv). The gain is read instead in a held transfer phase once the cmfb has
* settled, from a differential step of 40 uV each way, each held for 50 us (over ten of the
* output's time constants, settle_pct checks the last 10 us). Tight tolerances, because the
* reading is a 0.4 V swing of the outputs against 80 uV at the inputs

vsup vdd 0 {vdd}
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100

* phases: the operating point sees the transfer phase held, the run then presets the
* cmfb for one period, clocks it for 19 more and holds p2 from 20.61 us on
vclk1 c1 0 pulse(0 1 110n 2n 2n 476n 1u)
vclk2 c2 0 pulse(0 1 610n 2n 2n 476n 1u)
vrun run 0 pwl(0 1 20.099u 1 20.1u 0)
vhold hold 0 pwl(0 1 50n 1 52n 0 20.61u 0 20.612u 1)
bp1 p1 0 v={vdd}*v(c1)*v(run)
bp1b p1b 0 v={vdd}-v(p1)
bp2 p2 0 v={vdd}*max(v(c2), v(hold))
bp2b p2b 0 v={vdd}-v(p2)
vpre pre 0 pwl(0 0 60n 0 62n {vdd} 1.09u {vdd} 1.092u 0)
bpreb preb 0 v={vdd}-v(pre)

* differential step about the reset level, one sign and then the other
vip sp icmdc pwl(0 0 21u 0 21.01u {vid/2} 71u {vid/2} 71.01u {-vid/2})
vin sn icmdc pwl(0 0 21u 0 21.01u {-vid/2} 71u {-vid/2} 71.01u {vid/2})
vicmbuf icmdc vicm 0
rsp sp inp 100
rsn sn inn 100

xcore vdd 0 inp inn outp outn vbn vbnc vbpc vbp vcm p1 p1b p2 p2b pre preb saptca_core
xbias vdd 0 vbn vbnc vbpc vbp vicm saptca_bias
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
op
let op_ocm_mv = 1e3*((v(outp) + v(outn))/2 - 0.9)
let op_vcmfb_mv = 1e3*(v(xcore.vcmfb) - v(vbn))
print op_ocm_mv op_vcmfb_mv

save outp outn inp inn xcore.vcmfb vbn
tran 5n 121u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let ocm = (v(outp) + v(outn))/2 - 0.9
let cmfb = v(xcore.vcmfb) - v(vbn)
meas tran vod_high find vod at=70.9u
meas tran vod_early find vod at=60.9u
meas tran vod_low find vod at=120.9u
meas tran vid_high find vid at=70.9u
meas tran vid_low find vid at=120.9u
meas tran ocm_held find ocm at=20.5u
meas tran ocm_last find ocm at=120.9u
meas tran cmfb_last find cmfb at=120.9u
let core_dc_gain_db = db((vod_high - vod_low)/(vid_high - vid_low))
let settle_pct = 100*(vod_high - vod_early)/(vod_high - vod_low)
let ocm_mv = 1e3*ocm_held
let ocm_drift_mv = 1e3*(ocm_last - ocm_held)
let vcmfb_mv = 1e3*cmfb_last
print core_dc_gain_db settle_pct ocm_mv ocm_drift_mv vcmfb_mv
.endc
.end
