.subckt saptca_loads vss outp outn

* 5 pF on each output, four plates of 1.25 pF a side in a cross-quad about the channel:
* outp upper west and lower east, outn upper east and lower west. The load lowers the
* loop's white noise, which falls only as the load grows. Drawn at 5 pF, it is still
* 4.4 pF with the capacitors low, and 5.6 pF with them high leaves the loop above 3 MHz
* at ss_cold with the later converter's array on the outputs
xlp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
xlp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
xlp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
xlp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
xln1 outn vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
xln2 outn vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
xln3 outn vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
xln4 outn vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=29.1
.ends
