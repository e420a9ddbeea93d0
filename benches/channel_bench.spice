* channel testbench shared by transfer and offset: sensor of two arms cs -+ dc/2
.include ../spice/saptca_channel.spice
.param cs=2e-12

* gear at reltol 1e-4 resolves the auto-zero's gate edges, 40 ps apart, which the default
* trapezoidal steps of 0.2 ns take out of order in alternate periods (note "Time step of
* the transient benches")
.options method=gear reltol=1e-4

* cf's two half plates in saptca_caps, for the kit's value of cf at this corner
.param cfw=11.01 cfl=22.21
.param cf_kit={2*sw_cap_mim_ca*(cfw+sw_cap_mim_dw*1e6)*(cfl+sw_cap_mim_dw*1e6)}

* supply and references
vsup sup 0 {vdd}
rsup sup vdd 1
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100

* phases, 1 MHz with 20 ns gaps, through the clock driver's impedance
vph1 ph1src 0 pulse({vdd} 0 480n 1n 1n 519n 1u)
vph2 ph2src 0 pulse(0 {vdd} 500n 1n 1n 479n 1u)
vpre presrc 0 pwl(0 {vdd} 990n {vdd} 991n 0)
rph1 ph1src ph1 100
rph2 ph2src ph2 100
rpre presrc preset 100

* excitation through 1 kOhm, up with ph2 and down with ph1
vex exsrc 0 pulse(0 0.9 500n 1n 1n 499n 1u)
rex exsrc plate 1k

* sensor arms, pad and wiring, output load
csa plate inp {cs-dc/2}
csb plate inn {cs+dc/2}
cpp inp 0 3p
cpn inn 0 3p
clp outp 0 2p
cln outn 0 2p
vcf cfkit 0 {cf_kit}

* rst, xfer and ready through the sequencer's own cells, as once ready
.include sequencer_path.spice
xpath vdd 0 ph1 ph2 rst xfer ready saptca_sequencer_path
xdut vdd 0 inp inn outp outn vcm ph1 ph2 rst xfer preset ready saptca_channel
.include channel_joins.spice
xjoins inp inn outp outn xdut.exn xdut.vicm xdut.sense xdut.icmo xdut.vbn xdut.vbnc xdut.vbpc xdut.vbp vcm xdut.p1 xdut.p1b xdut.p2 xdut.p2b xdut.pre xdut.preb rst xfer ready
+ saptca_channel_joins

* dc paths for nodes that only capacitors reach; the cmfb needs none, because preset
* and p1 hold its control gate and plates at the start of the run
rdp inp xdut.vicm 1e12 noisy=0
rdn inn xdut.vicm 1e12 noisy=0
rde xdut.exn vcm 1e12 noisy=0
