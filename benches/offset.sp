saptca channel output offset at dc = 0
.param dc=0
.include channel_bench.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) i(vsup) v(cfkit) v(xdut.exn) v(vcm) v(xdut.icmo)
tran 0.5n 7u
wrdata offset.dat v(inp) v(inn) v(outp) v(outn) i(vsup) v(cfkit) v(xdut.exn) v(vcm) v(xdut.icmo)
.endc
.end
