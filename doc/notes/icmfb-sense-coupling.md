# Input common-mode feedback sense coupling

With every leaf of the channel extracted, the transfer read -1.023 % at ff_hot and the input common-mode shift 5.86 mV, against -0.446 % and 0.56 mV with the OTA and the CMFB extracted and the other leaves as schematics (`signoff sim` of copies of `signoff/saptca.toml` at ff_hot, each with some layout keys left out). Leaving out the extracted amplifier alone gave -0.735 % and 3.30 mV, the extracted capacitor leaf alone -0.624 % and 3.86 mV, and the extracted bias or switches made no difference.

## Cause

The input common-mode feedback returns its sense node `s` to the level that the auto-zero stored. Any capacitance from `s` to the amplifier's output `o`, or to the auto-zero gate's far end, which follows `o` through `xri`, feeds the output's swing straight back to `s`. At ff_hot the capacitors are low, so the cancellation capacitors remove 12 % less charge than the sensor adds, and `o` falls by about 0.31 V to correct it. With C(s, o) on 0.36 pF of sense node, the loop then settles with the inputs' common mode off by 0.31 V x C(s, o) / 0.36 pF, and each arm of the sensor sees that much less excitation, which is a gain error of dVi / Vex.

The extraction found 2.24 fF from `s` to `o` in the capacitor leaf, where the `o` strips of the drive plates faced the `s` riser across 1.8 um, 0.26 fF in the channel's joins, and 2.68 fF from `s` to the far end in the amplifier, of which 1.5 fF is the auto-zero gate's own source to drain capacitance (a lone 9/0.35 and 3/0.15 um pair of the kit's generators, extracted in Magic). Adding 5.2 fF from `s` to `o` to the schematic channel gave 6.35 mV and -1.097 % at ff_hot, so the coupling accounts for the whole shift.

## Fix

- The drive plates' `o` strips now face west, away from the `s` riser, which moved to 1.54 um from the drive plates' capm. C(s, o) in the capacitor leaf fell to 0.51 fF.
- In the channel the `o` and `s` lines run apart, with a vss line between them where they are parallel.

The amplifier's 2.68 fF remain. In the CI run at commit b2a3ad0, every leaf extracted, the input common-mode shift reads 0.52 mV at tt, 3.68 and 3.71 mV at ss_cold and ss_hot and 4.50 mV at ff_hot, and the transfer -0.162, +0.212, +0.176 and -0.870 %. Removing the rest needs the far end held still during the transfer, for example a second gate that parts `xri` from `o` after the auto-zero gate has opened, or a sense node several times larger. Both change the auto-zero loop, whose margin is 47.8 deg against 45, and neither was tried. The far end is now held at `vcm` through the transfer by a series-shunt-series gate (note "Held far end of the auto-zero gate").
