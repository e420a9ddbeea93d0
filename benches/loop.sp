* saptca loop gain in the transfer phase, double injection at the ota outputs
.include channel_open.spice
.param cs=2e-12

vsup sup 0 {vdd}
rsup sup vdd 1
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100

* transfer phase held
vph1 ph1 0 0
vph2 ph2 0 {vdd}
vpre preset 0 0
vex plate 0 0

* rst, xfer and ready through the sequencer's own cells
.include sequencer_path.spice
xpath vdd 0 ph1 ph2 rst xfer ready saptca_sequencer_path

csa plate inp {cs}
csb plate inn {cs}
cpp inp 0 3p
cpn inn 0 3p
.param cload=2p
clp olp 0 {cload}
cln oln 0 {cload}

xdut vdd 0 inp inn inp inn oap oan olp oln ia il vcm ph1 ph2 rst xfer preset ready saptca_channel_open

* injection: series sources from each driver (a) to its load (b), and currents into a
vinjp olp oap dc 0 ac 0
vinjn oln oan dc 0 ac 0
iinjp 0 oap dc 0 ac 0
iinjn 0 oan dc 0 ac 0
vinji il ia dc 0 ac 0
iinji 0 ia dc 0 ac 0

* dc paths for nodes that only capacitors reach. They are inductors, not 1 TOhm, because
* junction leakage at 125 C drags a 1 TOhm node away. The cmfb's comes from a follower of
* the output common mode less (vcm - vbn), as the switched cmfb settles, clamped to the
* rails so that it never forward-biases the switches on vcmfb. The input common-mode
* feedback's sense node follows its output, as the auto-zero leaves it
ldp inp xdut.vicm 1e9
ldn inn xdut.vicm 1e9
bcm cmdc 0 v=max(0, min(v(vdd), (v(olp)+v(oln))/2-v(vcm)+v(xdut.vbn)))
lcm cmdc xdut.vcmfb 1e9
lsn ia xdut.sense 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ocm_mv = 1e3*((v(olp) + v(oln))/2 - 0.9)
let icm_mv = 1e3*(v(inp) + v(inn))/2
print ocm_mv icm_mv

* tools/measure.py combines the voltage and current injections (tian) for each mode
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=180
ac dec 40 1k 2g
let tv = -(v(oap) - v(oan))/(v(olp) - v(oln))
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 40 1k 2g
let ib = -(i(vinjp) - i(vinjn))
let ti = (2 - ib)/ib
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_dm.dat tv_re tv_im ti_re ti_im

alter iinjp acmag=0
alter iinjn acmag=0
alter vinjp acmag=1
alter vinjn acmag=1
alter vinjn acphase=0
ac dec 40 1k 2g
let tv = -(v(oap) + v(oan))/(v(olp) + v(oln))
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=0
ac dec 40 1k 2g
let ib = -(i(vinjp) + i(vinjn))
let ti = (2 - ib)/ib
let tv_re = real(ac3.tv)
let tv_im = imag(ac3.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_cm.dat tv_re tv_im ti_re ti_im

* input common-mode feedback, single-ended; plots ac5 and ac6
alter iinjp acmag=0
alter iinjn acmag=0
alter vinji acmag=1
ac dec 40 1k 2g
let tv = -v(ia)/v(il)
alter vinji acmag=0
alter iinji acmag=1
ac dec 40 1k 2g
let ib = -i(vinji)
let ti = (1 - ib)/ib
let tv_re = real(ac5.tv)
let tv_im = imag(ac5.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_icm.dat tv_re tv_im ti_re ti_im
.endc
.end
