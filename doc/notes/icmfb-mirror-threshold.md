# Input common-mode feedback amplifier at ss_cold with the reference at vcm

Figures are from the schematic, in `signoff sim signoff/saptca.toml icmfb_ac` at each corner and a development copy of `icmfb_ac` that printed the operating point (not kept).

## Failure

With the amplifier's reference moved from `vbn` to `vcm`, the first version kept its regular-threshold PMOS mirror and second stage. Its gain in `icmfb_ac` was 71.1 dB at tt but 50.8 dB at ss_cold, which would leave about 1.5 mV of the 27 mV input common-mode shift at the capacitor corners.

## Cause

At ss, 1.62 V and -40 C the regular PMOS has a threshold of 1.13 V, so the mirror diode put `d1` at 0.34 V. With its gates at 0.9 V the low-threshold input pair had its sources at 0.23 V, which left it 0.11 V of drain-source voltage against a Vdsat of 0.085 V. The pair was at the edge of triode and its output conductance set the gain.

## Fix

The mirror (`xa3`, `xa4`) and the second stage (`xa5`) are now low-threshold PMOS of the same sizes. With that change alone, `d1` sat at 0.78 V at ss_cold and the pair had 0.54 V across it. With the final sizes the gain is 63.9 to 66.5 dB at the four corners.

The old amplifier, with its pair's gates at `vbn`, had its tail at 93 mV at tt, so the tail devices ran in triode at 12 uA instead of 15 uA and the block drew 41 uA. It now draws the intended 45 uA, which raised the channel's supply current at tt from 0.355 to 0.358 mA (`transfer`).
