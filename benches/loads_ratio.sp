saptca output loads, plate values from the currents into a grounded vss at 1 MHz
.include ../spice/saptca_loads.spice

* one copy of the leaf for each driven output, with the other output held at 0 V and vss
* read through a source
* ports: vss outp outn
vdp dp 0 dc 0 ac 1
vsp sp 0 0
xdp sp dp 0 saptca_loads

vdn dn 0 dc 0 ac 1
vsn sn 0 0
xdn sn 0 dn saptca_loads

.control
set num_threads=1
ac lin 1 1meg 1meg
let farad = 1e15/(2*pi*1e6)
let clp_ff = farad*imag(i(vsp))
let cln_ff = farad*imag(i(vsn))
let cl_mismatch_pct = 100*abs(clp_ff/cln_ff - 1)
print clp_ff cln_ff cl_mismatch_pct
.endc
.end
