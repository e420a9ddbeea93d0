saptca power-up of the channel under its sequencer, the sequencer as kit cells
.include ../spice/saptca_channel.spice
.include ../build/seq/saptca_seq.spice
.param cs=2e-12
.param dc=0.5e-12

* cf's two half plates in saptca_caps, for the kit's value of cf at this corner
.param cfw=11.01 cfl=22.21
.param cf_kit={2*sw_cap_mim_ca*(cfw+sw_cap_mim_dw*1e6)*(cfl+sw_cap_mim_dw*1e6)}

* supply ramp from 0 over 10 us
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1

* The clocks, vcm and the excitation come from circuits on the same rail, so each is
* scaled by the ramping supply. Driven at full level from the start, they would
* forward-bias the switches' wells while vdd is still low.
bvcm vcmsrc 0 v = 0.9*v(sup)/{vdd}
rvcm vcmsrc vcm 100

* phases, 1 MHz with 20 ns gaps, through the clock driver's impedance
vph1 ph1unit 0 pulse(1 0 480n 1n 1n 519n 1u)
vph2 ph2unit 0 pulse(0 1 500n 1n 1n 479n 1u)
bph1 ph1src 0 v = v(ph1unit)*v(sup)
bph2 ph2src 0 v = v(ph2unit)*v(sup)
rph1 ph1src ph1 100
rph2 ph2src ph2 100

* rst_n once the supply is final, in the middle of a ph1 pulse
vrstn rstnsrc 0 pwl(0 0 10.25u 0 10.251u {vdd})
rrstn rstnsrc rst_n 100

* excitation through 1 kOhm, up with ph2 and down with ph1
vex exunit 0 pulse(0 1 500n 1n 1n 499n 1u)
bex exsrc 0 v = 0.9*v(exunit)*v(sup)/{vdd}
rex exsrc plate 1k

* sensor arms, pad and wiring, output load
csa plate inp {cs-dc/2}
csb plate inn {cs+dc/2}
cpp inp 0 3p
cpn inn 0 3p
clp outp 0 2p
cln outn 0 2p
vcf cfkit 0 {cf_kit}

xseq vdd 0 ph1 ph2 rst_n rst xfer preset ready saptca_seq
xdut vdd 0 inp inn outp outn vcm ph1 ph2 rst xfer preset ready saptca_channel
.include channel_joins.spice
xjoins inp inn outp outn xdut.exn xdut.vicm xdut.sense xdut.icmo xdut.vbn xdut.vbnc xdut.vbpc xdut.vbp vcm xdut.p1 xdut.p1b xdut.p2 xdut.p2b xdut.pre xdut.preb rst xfer ready
+ saptca_channel_joins

* ready's wire to the digital side
cready ready 0 2f

* dc paths for nodes that only capacitors reach
rdp inp xdut.vicm 1e12 noisy=0
rdn inn xdut.vicm 1e12 noisy=0
rde xdut.exn vcm 1e12 noisy=0

* gear at reltol 1e-4 resolves the sequencer's clock tree and latches, which one default
* trapezoidal step of 0.28 ns crosses whole, miscounting at ff_hot (note "Time step of the
* transient benches")
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(ready) v(rst) v(xfer) v(preset) v(cfkit) v(inp) v(inn)

* tools/measure.py reads the run from one table
tran 0.5n 20.5u
wrdata powerup.dat v(vdd) v(outp) v(outn) v(ready) v(rst) v(xfer) v(preset) v(cfkit) v(inp) v(inn)
.endc
.end
