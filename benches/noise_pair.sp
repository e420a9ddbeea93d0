saptca output noise in the transfer phase with the input pair's share, on the schematic
.include noise_bench.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ocm_mv = 1e3*((v(olp) + v(oln))/2 - 0.9)
print ocm_mv
* the summary argument (1) makes ngspice keep each device's spectrum, for the input pair's share
noise v(olp,oln) vsig dec 20 100 100meg 1
setplot noise1
* each half of the pair is two drawn units; their densities add in power
let pair_p = sqrt(onoise.m.xdut.xota.xm1a.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xota.xm1b.msky130_fd_pr__nfet_01v8^2)
let pair_n = sqrt(onoise.m.xdut.xota.xm2a.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xota.xm2b.msky130_fd_pr__nfet_01v8^2)
wrdata noise_pair.dat onoise_spectrum inoise_spectrum pair_p pair_n
echo "note: out_noise_uv is an estimate from .noise, because ngspice has no periodic noise analysis"
.endc
.end
