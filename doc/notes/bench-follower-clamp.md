# False operating point of the .ac bench at ff, 1.62 V, 125 C

Figures are from the schematic, in `signoff run signoff/saptca_crossings.toml` and a development copy of `ota_ac` that printed the bias currents (not kept).

## Failure

The crossing run at ff, 1.62 V and 125 C with resistors and capacitors low stopped in `ota_ac`: the outputs sat at 68 mV, `vbn` at 27 mV, and the measured gain never fell through 0 dB. The start-up injector was on and the multiplier core ran at 36 uA, yet no current reached the OTA.

## Cause

The bench's DC follower, which stands for the switched CMFB at DC, drove `vcmfb` to the output common mode less `vcm - vbn`, here -0.8 V. At that level the preset switch from `vcmfb` to `vbn` turns on (its source is 0.8 V below its grounded gate) and its junctions conduct, so the follower held `vbn` down and the operating point settled in a state that the circuit itself can't reach. Only capacitors and switches meet `vcmfb` in the channel.

## Fix

The follower in `ota_ac`, `loop` and `noise` is clamped to the rails. The crossing corners run in CI as `signoff/saptca_crossings.toml`, with the block rows (gain, headroom, output common mode, bias settling, switch resistance), so the case stays covered.
