saptca bias start-up after a supply ramp, loaded by the core
.include startup_bench.spice
.save v(vbn) v(vbnc) v(vbpc) v(vbp) v(vicm)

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

* tools/measure.py reads the ramp and its references from one table
tran 10n 30u 0 10n
let ref_vbn = 0*time + op1.ref_vbn
let ref_vbnc = 0*time + op1.ref_vbnc
let ref_vbpc = 0*time + op1.ref_vbpc
let ref_vbp = 0*time + op1.ref_vbp
let ref_vicm = 0*time + op1.ref_vicm
wrdata startup.dat v(vbn) v(vbnc) v(vbpc) v(vbp) v(vicm) ref_vbn ref_vbnc ref_vbpc ref_vbp ref_vicm
.endc
.end
