* the transfer's two runs, shared by transfer.sp and transfer_flat.sp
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
