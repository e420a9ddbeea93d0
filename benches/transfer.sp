saptca channel charge transfer
.param dc=0.5e-12
.include channel_bench.spice

.include transfer_run.spice
.end
