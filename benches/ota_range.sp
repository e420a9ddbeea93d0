saptca ota input and output common-mode ranges, open loop in the transfer-phase load
.include ota_bench.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let shift = vector(61)*0.01 - 0.3
let icm_gain = vector(61)
let vid = vector(81)*10e-6 - 400e-6
let outp_v = vector(81)
let outn_v = vector(81)
let out_gain = vector(81)

op
let ocm_mv = 1e3*((v(outp) + v(outn))/2 - 0.9)
print ocm_mv
setplot const
let icm = op1.v(vicm) + shift
destroy op1

* input common mode: the gain at 10 Hz with the inputs moved together from the reset level
let k = 0
while k < 61
  alter vicmbuf dc = shift[k]
  ac lin 1 10 10
  let icm_gain[k] = abs(v(outp) - v(outn))
  destroy
  let k = k + 1
end
alter vicmbuf dc = 0

* output swing: the gain at 10 Hz along a differential input that drives the outputs apart
let k = 0
while k < 81
  alter vip dc = vid[k]/2
  alter vin dc = -vid[k]/2
  ac lin 1 10 10
  let out_gain[k] = abs(v(outp) - v(outn))
  destroy
  op
  let outp_v[k] = v(outp)
  let outn_v[k] = v(outn)
  destroy
  let k = k + 1
end

setscale icm
wrdata ota_icm_range.dat icm_gain
setscale vid
wrdata ota_out_range.dat outp_v outn_v out_gain
.endc
.end
