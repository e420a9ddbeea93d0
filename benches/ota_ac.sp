saptca ota open-loop response in the transfer-phase load
.include ota_bench.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ocm_mv = 1e3*((v(outp) + v(outn))/2 - 0.9)
let tail_mv = 1e3*v(xcore.xota.tail)
let x_mv = 1e3*v(xcore.xota.xp)
let y_mv = 1e3*v(xcore.xota.yp)
let m0_margin_mv = 1e3*(v(xcore.xota.tail) - @m.xprobe0.msky130_fd_pr__nfet_01v8[vdsat])
let m1_margin_mv = 1e3*(v(xcore.xota.xp) - v(xcore.xota.tail) - @m.xprobe1.msky130_fd_pr__nfet_01v8[vdsat])
let m7_margin_mv = 1e3*(v(vdd) - v(xcore.xota.yp) - abs(@m.xprobe7.msky130_fd_pr__pfet_01v8[vdsat]))
let itail_ua = 1e6*i(vcore)
print ocm_mv tail_mv x_mv y_mv m0_margin_mv m1_margin_mv m7_margin_mv itail_ua

ac dec 40 1 10g
let vod_re = real(v(outp) - v(outn))
let vod_im = imag(v(outp) - v(outn))
let iin_re = real(i(vip))
let iin_im = imag(i(vip))
wrdata ota_ac.dat vod_re vod_im iin_re iin_im
.endc
.end
