* rst, xfer and ready as the routed sequencer makes them once ready is high: the cells
* of build/flow/results/sky130hd/saptca_seq/base/6_final.v on those paths, each net with
* its total capacitance from the flow's 6_final.spef typed in. ready's register output
* stands at vdd, and the register clock tree is cut after its first buffer
.subckt saptca_sequencer_path vdd vss ph1 ph2 rst xfer ready

* rst = nand(ph1 through the clock tree, ready), then the output delay buffer
xclkbuf_0_ph1 ph1 vss vss vdd vdd clknet_0_ph1 sky130_fd_sc_hd__clkbuf_8
xclkbuf_1_0__f_ph1 clknet_0_ph1 vss vss vdd vdd clknet_1_0__leaf_ph1 sky130_fd_sc_hd__clkbuf_8
xn20 clknet_1_0__leaf_ph1 vdd vss vss vdd vdd net5 sky130_fd_sc_hd__nand2b_1
xoutput5 net5 vss vss vdd vdd rst sky130_fd_sc_hd__clkdlybuf4s15_1
xclkbuf_regs_0_ph1 ph1 vss vss vdd vdd ph1_regs sky130_fd_sc_hd__clkbuf_8
xclkbuf_0_ph1_regs ph1_regs vss vss vdd vdd clknet_0_ph1_regs sky130_fd_sc_hd__clkbuf_8

* xfer = ph2 through the input delay buffer, and ready, then the output delay buffer
xinput1 ph2 vss vss vdd vdd net1 sky130_fd_sc_hd__clkdlybuf4s15_1
xn19 vdd net1 vss vss vdd vdd net6 sky130_fd_sc_hd__and2_1
xoutput6 net6 vss vss vdd vdd xfer sky130_fd_sc_hd__clkdlybuf4s15_1

* ready through its output buffer
xoutput4 vdd vss vss vdd vdd ready sky130_fd_sc_hd__clkdlybuf4s15_1

* wiring
cph1 ph1 vss 7.44f
cph2 ph2 vss 1.95f
cclknet_0_ph1 clknet_0_ph1 vss 2.13f
cclknet_1_0 clknet_1_0__leaf_ph1 vss 0.79f
cph1_regs ph1_regs vss 1.72f
cnet1 net1 vss 0.20f
cnet5 net5 vss 1.31f
cnet6 net6 vss 0.39f
crst rst vss 1.11f
cxfer xfer vss 0.78f
cready ready vss 2.17f
.ends
