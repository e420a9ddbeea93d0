saptca output noise in the transfer phase, an estimate from .noise
.include noise_bench.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ocm_mv = 1e3*((v(olp) + v(oln))/2 - 0.9)
print ocm_mv
noise v(olp,oln) vsig dec 20 100 100meg
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
echo "note: out_noise_uv is an estimate from .noise, because ngspice has no periodic noise analysis"
.endc
.end
