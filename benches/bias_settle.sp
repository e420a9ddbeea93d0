saptca bias alone, settling after a 10 us supply ramp into the channel's gate loads
.include ../spice/saptca_bias.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1
xbias vdd 0 vbn vbnc vbpc vbp vicm saptca_bias

* loads: the channel's gate capacitance on each output at its power-up operating point
* (preset and reset asserted), and on vicm the two inputs of 9 pF that reset holds on it
cvbn vbn 0 2.0p
cvbnc vbnc 0 0.5p
cvbpc vbpc 0 1.1p
cvbp vbp 0 3.1p
cvicm vicm 0 18p

.save v(vbn) v(vbnc) v(vbpc) v(vbp) v(vicm) i(vsupply)
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 5n 30u 0 5n

* last time outside a band of 1 % about the value at 30 us, per output
let last_out = 0
foreach out vbn vbnc vbpc vbp vicm
  let wave = v($out)
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let last_out = max(last_out, vecmax(outside*time))
end

* a bias that never started holds vbn near ground and reads the whole run
let final_vbn = v(vbn)[length(time) - 1]
let settle_us = 1e6*max(last_out - 10u, 0)
if final_vbn lt 0.3
  let settle_us = 30
end
meas tran isupply avg i(vsupply) from=25u to=30u
let idd_ua = -1e6*isupply
let vbn_v = final_vbn
print settle_us idd_ua vbn_v
.endc
.end
