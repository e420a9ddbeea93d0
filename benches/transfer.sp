saptca channel charge transfer
.param dc=0.5e-12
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
