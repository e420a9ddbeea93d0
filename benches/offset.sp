saptca channel output offset at dc = 0
.param dc=0
.include channel_bench.spice

* Gear integration and a tenfold tighter reltol than the default resolve the switches'
* gate edges, about 40 ps apart in the input common-mode feedback's auto-zero, that the
* trapezoidal method steps over at its default 0.2 ns; without them the residue alternates
* between two states from one period to the next (doc/notes/step-convergence.md)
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
