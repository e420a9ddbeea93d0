# Output common-mode residue after preset

Figures are from the schematic: `transfer` and a copy of it that saved `vcmfb` and `vbn` (run once at each corner, not kept), and a copy of `ota_ac` that printed the tail and load currents (not kept).

## Failure

After preset the output common mode sat 39 mV below 0.9 V in the first transfer period at ss_cold and 41 mV above it at ff_hot, and it took the transfer bench four to five periods to read a settled period. The steady offset that the CMFB leaves was only -5.6 mV at ss_cold and +8.8 mV at ff_hot.

## Cause

The tail did not copy the bias unit's current. With `vcmfb` at `vbn`, the tail carried 3 % more than the loads at ss_cold and 5 % less at ff_hot, so the CMFB had to hold `vcmfb` 5.6 mV below `vbn` and 8.8 mV above it. Two replica errors made that difference:
- M0a had 20 um fingers and the bias unit 5 um fingers, and M7 15 um fingers against its replica's 18.75 um. The kit's continuous models move the current by a few percent between such widths, differently at each corner.
- The sink under the `vbp` replica ran at 0.7 V of drain voltage, and the tail at 0.15 to 0.26 V. At L = 1 um that is about 7 % of current.

Preset multiplies that offset by four to five. It ties `vcmfb` to `vbn` while the outputs are held at `vcm`, so the OTA's unbalanced current flows through the preset switches and pulls the outputs 13 to 23 mV from `vcm` while the sense capacitors take their charge. When `vcmfb` then moves to its steady level, the charge for M0b's gate (0.43 pF, against 0.2 pF of sense capacitance) comes from the sense capacitors as well.

## Fix

The tail halves and the loads now have the finger widths of their replicas (M0a and M0b at 16 fingers of 5 um, M7 and M8 at 16 fingers of 18.75 um), and the `vbp` replica's sink sits under a copy of the input pair at the input pair's current density, with its gate on `vicm`, so its drain is held at the tail level. The steady offset is now +1.3, -0.4, -0.2 and +3.3 mV at tt, ss_cold, ss_hot and ff_hot (`ota_ac` `ocm_mv`), the first period after preset reads -12 mV at ss_cold and +17 mV at ff_hot, and the bench reads the second or third period. The row `output_common_mode` holds `ocm_mv` within 10 mV of 0.9 V at every corner, and `transfer` prints the output common mode of each period after preset.

The tail current fell by 7 % with the sink's drain level, to 225 uA at tt, which lowered the supply current at tt from 0.355 to 0.338 mA and left the gain and noise as they were (73.7 dB and 325 uV at tt, 348 uV at ff_hot at 125 C).

The 12 mV left at ss_cold in the first period comes from preset overlapping the transfer phase of the bench's first period, where the OTA drives the differential step into the held outputs. With the sequencer the transfer is gated during preset.
