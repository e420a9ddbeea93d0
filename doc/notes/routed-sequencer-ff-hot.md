# Routed sequencer at ff_hot

Figures are from the power-up bench (`signoff run signoff/saptca.toml` in CI with `SEQ_NETLIST` at the flow's routed netlist) and from a copy of it that saved the sequencer's count bits and clock leaf at ff_hot, run once to 13 us and not kept.

## Failure

With the flow's routed netlist of the sequencer (41 cells, with three clkbuf_8 stages in the clock tree and twelve hold-fixing delay cells), the power-up bench at ff_hot (ff, 1.98 V, 125 C) read `preset` falling at 14.0 us and `ready` rising at 15.0 us, against 17.0 and 19.0 us. tt, ss_cold and ss_hot read 17.0 and 19.0 us with the same netlist, and the plain Yosys synthesis (18 cells, no clock tree) reads them at all four corners.

## What was seen

`rst_n` is released at 10.25 us while `ph1` is high. The lowest count bit then rises at 10.4806 us, as `ph1` falls, and 0.2 ns before the clock leaf that drives its flop falls, with an overshoot to 2.1 V. At the rising edge at 12 us the count steps from 2 to 6. With `rst_n` released during `ph2` instead (10.75 us, a second copy run once), the count steps correctly at 11 and 12 us but its lowest bit rises again as `ph1` falls at 12.48 us, so the release's timing is not the cause. In both runs the bit that moves on a falling edge is one whose input is high and whose output is low. The flow's timing at its fast Liberty corner (ff, 1.95 V, -40 C) showed 0.20 ns of hold slack, and the kit has no Liberty corner at ff and 125 C.

## State

The cause has not been traced: a race through the flops as the clock falls, and supply bounce from the three clkbuf_8 stages, are both consistent with what was seen and neither has been shown. The power-up bench runs the plain synthesis until it is, and the case is listed in `signoff/pending`.
