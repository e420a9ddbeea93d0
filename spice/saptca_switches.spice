.subckt saptca_switches vdd vss ph1 ph2 rst xfer preset ready inp inn outp outn vicm vcm exn p1 p1b p2 p2b pre preb

* cmfb phases
xb1n p1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 0.5 ns edges into 100 fF
xb1p p1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xb2n p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 0.5 ns edges into 100 fF
xb2p p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xb3n p2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as ph1
xb3p p2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as ph1
xb4n p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as ph1
xb4p p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as ph1

* preset
xb5n preb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two 9 um p gates plus the cmfb port
xb5p preb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xb6n pre preb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two 3 um n gates plus the cmfb port
xb6p pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice n

* reset, input gates first
xb7n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two 9 um p gates
xb7p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xb8n rstt rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two 3 um n gates
xb8p rstt rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice n

* The output short and the exn switch take their gates four stages after the
* input switches, so they open only once the inputs float. Opened the other
* way round, the unshorted outputs would slew onto cf, and the exn switch's
* charge would reach the inputs.
xd1n rstd1 rstt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 0.2 ns a stage
xd1p rstd1 rstt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xd2n rstd2 rstd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, 0.2 ns a stage
xd2p rstd2 rstd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xb9n rstb2 rstd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two 9 um p gates
xb9p rstb2 rstd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xb10n rstt2 rstb2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two 3 um n gates
xb10p rstt2 rstb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice n

* transfer, skewed for the rising edge of xfer
xb11n xferb xfer vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt against a minimum p: trips at 0.7 v of xfer
xb11p xferb xfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only restores xferb after the transfer
xb12n xfert xferb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum, xfert falls in 0.6 ns after the transfer
xb12p xfert xferb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 4 into the 30 um pull-down, 0.15 ns rise

* input reset to vicm
xsipn inp rstt vicm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with p, under 4 kohm from 0.5 to 1.0 v at ss_cold
xsipp inp rstb vicm vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ covers 0.75 to 0.85 v where the n has body effect
xsinn inn rstt vicm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as on inp
xsinp inn rstb vicm vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as on inp

* output short
xsshn outp rstt2 outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ conducts at tt and ff, nearly off at ss_cold
xsshp outp rstb2 outn vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries 0.9 v at ss_cold, 2.7 kohm

* output preset to vcm
xsppn outp pre vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the short
xsppp outp preb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as the short
xspnn outn pre vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the short
xspnp outn preb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as the short

* exn to vcm in reset
xsexn exn rstt2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the short
xsexp exn rstb2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 4 pF within 0.2 mV in about 100 ns at ss_cold

* exn to vss in transfer, resistor on the exn side keeps the drain junctions off exn.
* The excitation follows ph2, while xfer comes from the sequencer's gates up to a
* nanosecond later, so the first finger takes its edge from ph2 itself, through an enable
* on ready, which changes only while ph1 is high. The chain behind xfer then turns on
* the other three, which set the resistance.
xrex exn exd vss sky130_fd_pr__res_high_po w=2.85 l=7.34 $ sets tau to the excitation's 1 kohm x 4 pF at tt
xdex0 exd ph2 exr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ first finger: 100 to 150 ohm, 14 fF on ph2
xdexr exr ready vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ enable, in the slot of a fourth finger
xdex1 exd xfert vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three of these: 25 to 40 ohm over corners
xdex2 exd xfert vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second finger
xdex3 exd xfert vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ third finger

.ends saptca_switches
