saptca capacitor leaf, plate values from the currents into grounded plates at 1 MHz
.include ../spice/saptca_caps.spice

* one copy of the leaf for each driven net (outn, outp, exn, o, s); every other port is
* held at 0 V, the inputs through sources that read their currents
* ports: vss inp inn outp outn exn s o
vdn dn 0 dc 0 ac 1
vipn ipn 0 0
vinn inn_n 0 0
xdn 0 ipn inn_n 0 dn 0 0 0 saptca_caps

vdp dp 0 dc 0 ac 1
vipp ipp 0 0
vinp inn_p 0 0
xdp 0 ipp inn_p dp 0 0 0 0 saptca_caps

vde de 0 dc 0 ac 1
vipe ipe 0 0
vine inn_e 0 0
xde 0 ipe inn_e 0 0 de 0 0 saptca_caps

vdo do 0 dc 0 ac 1
vipo ipo 0 0
vino inn_o 0 0
xdo 0 ipo inn_o 0 0 0 0 do saptca_caps

vds ds 0 dc 0 ac 1
vips ips 0 0
vins inn_s 0 0
xds 0 ips inn_s 0 0 0 ds 0 saptca_caps

.control
set num_threads=1
ac lin 1 1meg 1meg
let farad = 1e15/(2*pi*1e6)
let cfp_ff = farad*imag(i(vipn))
let cfn_ff = farad*imag(i(vinp))
let stray_inn_outn_ff = farad*imag(i(vinn))
let stray_inp_outp_ff = farad*imag(i(vipp))
let ccp_ff = farad*imag(i(vipe))
let ccn_ff = farad*imag(i(vine))
let cip_ff = farad*imag(i(vipo))
let cin_ff = farad*imag(i(vino))
let csp_ff = farad*imag(i(vips))
let csn_ff = farad*imag(i(vins))
let cf_mismatch_pct = 100*abs(cfp_ff/cfn_ff - 1)
let ccan_mismatch_pct = 100*abs(ccp_ff/ccn_ff - 1)
let ci_mismatch_pct = 100*abs(cip_ff/cin_ff - 1)
let cs_mismatch_pct = 100*abs(csp_ff/csn_ff - 1)
print cfp_ff cfn_ff cf_mismatch_pct stray_inp_outp_ff stray_inn_outn_ff
print ccp_ff ccn_ff ccan_mismatch_pct cip_ff cin_ff ci_mismatch_pct csp_ff csn_ff cs_mismatch_pct
.endc
.end
