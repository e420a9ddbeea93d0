# Start-up bench with free outputs

Figures are from `startup` on the schematic.

## Failure

Once M5 and M6 were widened to 360 um, `bias_settle` read 5.14 us at tt against its 5 us limit, and the planted start-up fault could no longer fail a row that already failed. `vbpc` was the output that left its 1 % band last, 15.1 us into the run.

## Cause

The bench held the core's control gate on `vbn` but left its outputs free, tied to `vcm` only through 1 TOhm. The OTA then ran open loop and its outputs slewed slowly to a rail after the ramp, kicking `vbpc` through the PMOS cascodes' gate overlap, which had tripled. In the channel the outputs never float at power-up, because `preset` ties them to `vcm`.

## Fix

The bench now loads the bias with the core and the switch block in the power-up state, `preset` and the reset phase asserted, so the outputs sit on `vcm` and the inputs on `vicm` through the real switches, with the channel's capacitors on each node. `bias_settle` reads 0 to 0.46 us at the four corners, and the planted fault fails it again.
