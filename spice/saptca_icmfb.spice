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
* and the sense capacitors store its offset
xzn s rstt far vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the input reset switches
xzp s rstb far vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries 0.9 V at ss_cold, where xzn is nearly off
xzdn s rstd s vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ dummy, sized for the least charge on s over the corners
xzdp s rstt s vdd sky130_fd_pr__pfet_01v8_lvt w=4.3 l=0.35 ad=1.247 as=1.247 pd=9.16 ps=9.16 $ dummy, as xzdn

* The gate's far end sees about the sense node's capacitance for the length of the
* edge, because o lies behind xri. Its channel charge then splits evenly between
* s and far at every corner, and dummies of about half size take it back.
xri far az vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ about 1 kohm, 0.3 ns with xcf, as long as the gate edges
xcf1 far vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ matches xcsp
xcf2 far vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ matches xcsn

* gate drive. Each dummy turns on after the device that it follows has turned off
xib rstb rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges keep the charge split even
xibp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice n
xit rstt rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xzn and xzdp gates
xitp rstt rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n
xid rstd rstt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ xzdn gate alone
xidp rstd rstt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n

.ends
