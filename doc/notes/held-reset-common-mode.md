# Output common mode after a held reset

Figures are from `signoff sim signoff/saptca.toml powerup --corner ss_cold --samples 0`, with the OTA and the CMFB extracted, and from two copies of that run's deck, one extended to 23.5 us and one that also saves `vcmfb`, the inputs and `icmo`.

## Failure

The first transfer after `ready` reads an output common mode of 13.8 mV from `vcm` at ss_cold (9.8 to 13.8 mV over the corners), against 1.7 to 3.3 mV in the transfer bench once it has settled. No row holds the first transfer's common mode, and its differential figure, 0.42 % at ss_cold, is not affected. The next two transfers read 3.3 and 1.8 mV.

## Cause

The excitation keeps running while the sequencer holds the reset, and with `exn` held on `vcm` the sensor's whole charge, about 1.8 pC on each input at each edge, goes through the input switches into `vicm`. Its 18 pF decoupling takes it back with a time constant of a few hundred nanoseconds, so at the end of each `ph2` half the inputs still sit 60 mV above `vicm` (0.901 V against 0.840 V). The CMFB refreshes in `p2`, so it trims `vcmfb` (0.7166 V against 0.7157 V under preset) for the raised input common mode of that half. In the `ph1` halves the inputs are back on `vicm` and the outputs sit 21 mV high. The first transfer starts from that charge, and two normal periods remove it.

## Fix

None is applied, since no figure misses its limit. The excitation driver could be enabled by `ready`, or `vicm` made stiffer, if the first transfer's common mode is to be held to the 10 mV of `output_common_mode`.
