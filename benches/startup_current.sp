saptca bias start-up branch current after a supply ramp, schematic only
.include startup_bench.spice
.save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]

* the device currents are read by name, which the extracted bias does not keep
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ref_iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 10n
let istart = @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
let ref_iref = 0*time + op1.ref_iref
wrdata startup_current.dat istart ref_iref
.endc
.end
