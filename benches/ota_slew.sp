saptca ota slew rate, open loop in the transfer-phase load, large differential step
.include ota_bench.spice

* integration as in the other transient benches
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vip[pulse] = [ 0 0.1 20n 1n 1n 300n 600n ]
alter @vin[pulse] = [ 0 -0.1 20n 1n 1n 300n 600n ]
tran 0.1n 400n
let vod = v(outp) - v(outn)
wrdata ota_slew.dat v(outp) v(outn)
.endc
.end
