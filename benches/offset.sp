saptca channel output offset at dc = 0
.param dc=0
.include channel_bench.spice

* gear at reltol 1e-4 resolves the auto-zero's gate edges, 40 ps apart, which the default
* trapezoidal steps of 0.2 ns take out of order in alternate periods (note "Time step of
* the transient benches")
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) i(vsup) v(cfkit) v(xdut.exn) v(vcm) v(xdut.icmo)
tran 0.5n 7u
wrdata offset.dat v(inp) v(inn) v(outp) v(outn) i(vsup) v(cfkit) v(xdut.exn) v(vcm) v(xdut.icmo)
.endc
.end
