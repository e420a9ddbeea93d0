saptca switch on-resistance over the passed voltage
vdds vdd 0 {vdd}
vhi hi 0 {vdd}
vlevel level 0 0.65

* reset closed: input, shorting and exn switches
iina 0 inpa dc 0 ac 1
iouta 0 outpa dc 0 ac 1
iexa 0 exna dc 0 ac 1
rinna inna level 1e12 noisy=0
xsta vdd 0 hi 0 hi 0 0 hi inpa inna outpa level level level exna p1a p1ba p2a p2ba prea preba saptca_switches

* preset closed
ioutb 0 outpb dc 0 ac 1
rinpb inpb level 1e12 noisy=0
rinnb innb level 1e12 noisy=0
rexnb exnb level 1e12 noisy=0
xstb vdd 0 0 0 0 0 hi 0 inpb innb outpb level level level exnb p1b p1bb p2b p2bb preb prebb saptca_switches

* auto-zero gates of the input common-mode feedback closed and its amplifier unbiased.
* Each gate is read alone: the gate at s from s to far, and the gate at az from mid to az,
* which the level holds
isc 0 sc dc 0 ac 1
xicm vdd 0 sc level level 0 level hi saptca_icmfb

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1 A at 1 kHz into each switch's far node while a source holds the near one, so the
* far node's voltage is the on-resistance. tools/measure.py takes the worst level
let levels = vector(15)*0.05 + 0.5
let ron_in = vector(15)
let ron_short = vector(15)
let ron_exn = vector(15)
let ron_pre = vector(15)
let ron_az = vector(15)
let ron_az_o = vector(15)
let k = 0
while k < 15
  alter vlevel dc = levels[k]
  ac lin 1 1k 1k
  let ron_in[k] = abs(ac1.v(inpa))
  let ron_short[k] = abs(ac1.v(outpa))
  let ron_exn[k] = abs(ac1.v(exna))
  let ron_pre[k] = abs(ac1.v(outpb))
  let ron_az[k] = abs(ac1.v(sc) - ac1.v(xicm.far))
  let ron_az_o[k] = abs(ac1.v(xicm.mid))
  destroy
  let k = k + 1
end
setscale levels
wrdata switches.dat ron_in ron_short ron_exn ron_pre ron_az ron_az_o
.endc
.end
