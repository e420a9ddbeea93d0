saptca channel charge transfer, the whole channel extracted flat
.param dc=0.5e-12
.include channel_bench.spice

* the flat extraction holds the joins' wires
.param joins=0
.include transfer_run.spice
.end
