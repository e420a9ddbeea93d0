* channel in the transfer phase with its loops closed, for the noise decks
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

* rst, xfer and ready as the sequencer holds them in the transfer phase. Its cells take
* no part in a .noise run, and with them in place the operating point at ss and 125 C
* did not converge
vrst rst 0 0
vxfer xfer 0 {vdd}
vready ready 0 {vdd}

csa plate inp {cs}
csb plate inn {cs}
cpp inp 0 3p
cpn inn 0 3p
clp olp 0 2p
cln oln 0 2p

* the loops are closed; vsig at the positive gate refers the noise to the ota input
xdut vdd 0 inp inn gp inn oap oan olp oln ia il vcm ph1 ph2 rst xfer preset ready saptca_channel_open
vsig gp inp dc 0 ac 1
vjp olp oap 0
vjn oln oan 0
vji il ia 0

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
