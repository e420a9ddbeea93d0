.subckt saptca_icmfb vdd vss s o az vbn vcm rst

* first stage, sense node against vcm
xa0a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the bias unit, 7.5 uA
xa0b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second unit, 15 uA tail
* each input device in two fingers, interdigitated xa1a xa2a xa2b xa1b between end dummies
xa1a d1 s tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps the tail out of triode with the gates at vcm, wide for gm
xa1b d1 s tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger
xa2a d2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1a
xa2b d2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1b
xa3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, low threshold, since a regular one leaves d1 at 0.34 V at ss_cold
xa4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output

* second stage
xa5 o d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times xa4 at 30 uA, no systematic offset
xa6a o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
xa6b o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
xa6c o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
xa6d o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 30 uA sink
xcm d2 mz sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF miller, 45 deg or more in the auto-zero loop as drawn at every crossing
* The zero resistor is folded in four segments for the layout, 11.2 kohm in all. The
* extracted layout lost 5 degrees of the auto-zero margin at ss_cold, where the former
* 12.9 kohm then left 43 degrees against 52 at ff_hot.
xrza mz rz1 vss sky130_fd_pr__res_high_po w=1.41 l=11 $ above 1/gm of xa5, puts the miller zero in the left half-plane near the second pole
xrzb rz1 rz2 vss sky130_fd_pr__res_high_po w=1.41 l=11
xrzc rz2 rz3 vss sky130_fd_pr__res_high_po w=1.41 l=11
xrzd rz3 o vss sky130_fd_pr__res_high_po w=1.41 l=11

* auto-zero in reset: az is tied to o in the channel, so the amplifier runs at unity gain
* and the sense capacitors store its offset. The gate is series-shunt-series: the gate at s
* opens first, the gate at az parts far from o, and the shunt holds far at vcm for the
* whole transfer, so the gate's own capacitance from s to far sees no swing of o. The
* order reverses when the reset starts.
xzn s rstt far vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the input reset switches
xzp s rstb far vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries 0.9 V at ss_cold, where xzn is nearly off
xzdn s rstd s vss sky130_fd_pr__nfet_01v8_lvt w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ dummy, sized so that the input common-mode residue stays centred over the corners and crossings with the channel driven through the sequencer
xzdp s rstt s vdd sky130_fd_pr__pfet_01v8_lvt w=4.66 l=0.35 ad=1.3514 as=1.3514 pd=9.9 ps=9.9 $ dummy, as xzdn

* far end, o behind xri and the gate at az for the length of the gate's edge
xri far mid vss sky130_fd_pr__res_high_po w=2.85 l=4.4 $ 0.71 kohm at ss_cold, so under 1 kohm with the gate at az. Each further kohm costs the loop 6 deg
xcf far vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ with 20 fF of wiring, the least spread of charge on s over the corners

* gate at az, ten times the gate at s, 0.26 kohm at 0.9 V and ss_cold. It opens after
* the gate at s, so its charge lands on far and o and never on s
xon mid join az vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ fingers as xzn, az on the outer stripes
xop mid joinb az vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48 $ fingers as xzp

* shunt, far to vcm in transfer
xhn far hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the gate at s, 0.4 ns on far at ss_cold
xhp far holdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as the gate at s

* gate drive. The gate at s closes only once join is up and the shunt closes only once
* join is down, which the nand and the nor make certain at every corner. Each dummy turns
* on after the device that it follows has turned off
xibna rstb rst nand vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series, closes the gate at s, which is not timed
xibnb nand join vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series
xibpa rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast edges keep the charge split even
xibpb rstb join vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xibpa
xit rstt rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xzn and xzdp gates
xitp rstt rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n
xid rstd rstt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ xzdn gate alone
xidp rstd rstt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n

* joinb is the nand of rst, through a long-channel stage, and holdb, so the gate at az
* opens 0.5 ns or more after the gate at s and closes only once the shunt is open
xj1 delay1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 0.2 ns a stage
xj1p delay1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xj2 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjbna joinb holdb jnand vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series, 90 um of p gate, not timed
xjbnb jnand delay2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series
xjbpa joinb delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the gate at az opens as joinb passes 0.45 V
xjbpb joinb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjt join joinb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 um of n gate, the nand and the nor
xjtp join joinb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n

* hold is the nor of rst and join
xhna hold rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the shunt first when the reset starts
xhnb hold join vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpa nor join vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series, the shunt's closing is not timed
xhpb hold rst nor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series
xhb holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xhp gate
xhbp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n

.ends
