saptca ota operating point from its device parameters, on the schematic
.include ota_bench.spice

.control
set num_threads=1
op
let ocm_mv = 1e3*((v(outp) + v(outn))/2 - 0.9)
let m0_margin_mv = 1e3*(@m.xcore.xota.xm0a1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm0a1.msky130_fd_pr__nfet_01v8[vdsat])
let m1_margin_mv = 1e3*(@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[vdsat])
let m3_margin_mv = 1e3*(@m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[vdsat])
let m5_margin_mv = 1e3*(abs(@m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[vdsat]))
let m7_margin_mv = 1e3*(abs(@m.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[vdsat]))

* each device is two drawn units in parallel
let id1_ua = 1e6*(@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xota.xm1b.msky130_fd_pr__nfet_01v8[id])
let gm1_us = 1e6*(@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xota.xm1b.msky130_fd_pr__nfet_01v8[gm])
let gds1_us = 1e6*(@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xota.xm1b.msky130_fd_pr__nfet_01v8[gds])
let gm3_us = 1e6*(@m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xota.xm3b.msky130_fd_pr__nfet_01v8[gm])
let gmb3_us = 1e6*(@m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[gmbs] + @m.xcore.xota.xm3b.msky130_fd_pr__nfet_01v8[gmbs])
let gds3_us = 1e6*(@m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xota.xm3b.msky130_fd_pr__nfet_01v8[gds])
let gm5_us = 1e6*(@m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[gm] + @m.xcore.xota.xm5b.msky130_fd_pr__pfet_01v8[gm])
let gmb5_us = 1e6*(@m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[gmbs] + @m.xcore.xota.xm5b.msky130_fd_pr__pfet_01v8[gmbs])
let gds5_us = 1e6*(@m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xota.xm5b.msky130_fd_pr__pfet_01v8[gds])
let gm7_us = 1e6*(@m.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[gm] + @m.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[gm])
let gds7_us = 1e6*(@m.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[gds])
let cgg1_ff = 1e15*(@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[cgg] + @m.xcore.xota.xm1b.msky130_fd_pr__nfet_01v8[cgg])
let gm7_over_gm1 = gm7_us/gm1_us

* node x: m3's source side, m1's drain side; ngspice gives the gate charge's partial
* derivatives, so -cgs is the gate-to-source capacitance
let cx_ff = 1e15*(-@m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[cgs] - @m.xcore.xota.xm3b.msky130_fd_pr__nfet_01v8[cgs] + @m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[capbs] + @m.xcore.xota.xm3b.msky130_fd_pr__nfet_01v8[capbs] + @m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[capbd] + @m.xcore.xota.xm1b.msky130_fd_pr__nfet_01v8[capbd] - @m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[cgd] - @m.xcore.xota.xm1b.msky130_fd_pr__nfet_01v8[cgd])
let cy_ff = 1e15*(-@m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[cgs] - @m.xcore.xota.xm5b.msky130_fd_pr__pfet_01v8[cgs] + @m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[capbs] + @m.xcore.xota.xm5b.msky130_fd_pr__pfet_01v8[capbs] + @m.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[capbd] + @m.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[capbd] - @m.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[cgd] - @m.xcore.xota.xm7b.msky130_fd_pr__pfet_01v8[cgd])
let id0_ua = 1e6*(@m.xcore.xota.xm0a1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xota.xm0a2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xota.xm0b1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xota.xm0b2.msky130_fd_pr__nfet_01v8[id])
let vth1_mv = 1e3*@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[vth]
let vdsat1_mv = 1e3*@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat3_mv = 1e3*@m.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat5_mv = 1e3*abs(@m.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat7_mv = 1e3*abs(@m.xcore.xota.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat0_mv = 1e3*@m.xcore.xota.xm0a1.msky130_fd_pr__nfet_01v8[vdsat]
let vgs1_mv = 1e3*@m.xcore.xota.xm1a.msky130_fd_pr__nfet_01v8[vgs]
let x_mv = 1e3*v(xcore.xota.xp)
let tail_mv = 1e3*v(xcore.xota.tail)
let y_mv = 1e3*v(xcore.xota.yp)
let vicm_mv = 1e3*v(vicm)
print ocm_mv m0_margin_mv m1_margin_mv m3_margin_mv m5_margin_mv m7_margin_mv
print cx_ff cy_ff id0_ua vth1_mv vdsat0_mv vdsat1_mv vdsat3_mv vdsat5_mv vdsat7_mv vgs1_mv x_mv tail_mv y_mv vicm_mv
print id1_ua gm1_us gds1_us gm3_us gmb3_us gds3_us gm5_us gmb5_us gds5_us gm7_us gds7_us cgg1_ff gm7_over_gm1
.endc
.end
