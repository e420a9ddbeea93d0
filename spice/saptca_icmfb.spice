.subckt saptca_icmfb vdd vss s o az vbn rst

* first stage, sense node against vbn
xa0a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the bias unit, 7.5 uA
xa0b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second unit, 15 uA tail
xa1 d1 s tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps the tail saturated with the gates at vbn
xa2 d2 vbn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
xa3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xa4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output

* second stage
xa5 o d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times xa4 at 30 uA, no systematic offset
xa6a o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
xa6b o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
xa6c o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit
xa6d o vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bias unit, 30 uA sink
xcm d2 mz sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF miller, near 60 deg in the auto-zero loop
xrz mz o vss sky130_fd_pr__res_high_po w=1.41 l=42 $ about 10 kohm, well above 1/gm of xa5, puts the miller zero in the left half-plane near the second pole

* auto-zero in reset: az is tied to o in the channel, so the amplifier runs at unity gain
* and the sense capacitors store its offset
xzn s rstt az vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes vbn at every corner, its resistance a pole above the loop's crossover
xzd s rstb s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy takes back the charge that xzn leaves on s
xib rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter
xibp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n
xit rstt rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum inverter
xitp rstt rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n

* estimated wire loads
cw_s s vss 5f
cw_o o vss 10f
cw_d2 d2 vss 3f
.ends
