saptca channel charge transfer
.param dc=0.5e-12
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

* the figures come from tools/measure.py, which reads these two tables; each run is the
* preset period and ten transfer periods, for the output common mode to settle
alterparam dc = 0.5e-12
reset
tran 0.5n 11u
wrdata transfer_pos.dat v(inp) v(inn) v(outp) v(outn) i(vsup) v(cfkit) v(xdut.exn) v(vcm) v(xdut.icmo)
alterparam dc = -0.5e-12
reset
tran 0.5n 11u
wrdata transfer_neg.dat v(inp) v(inn) v(outp) v(outn) i(vsup) v(cfkit) v(xdut.exn) v(vcm) v(xdut.icmo)
.endc
.end
