# Joins of the drawn channel

Two joins of the first drawing of `layout/saptca_channel.tcl` failed LVS in `signoff run signoff/saptca_channel.toml --only drc,lvs`, with DRC clean.

`vbn` first came down the core's gap between the OTA and the CMFB on metal3, straight to the core's own `vbn` riser. On the way it crossed the core's metal3 join from the OTA's `outp` to the CMFB at 30.4 um, and netgen found `outp` and `vbn` one net. The channel's `vbn` now steps up to metal4 over that join and back to metal3 under the metal4 `vcmfb` join, at 35 and 27 um.

After the capacitor leaf grew by 0.7 um (its sense riser moved east, see "Input common-mode feedback sense coupling"), the channel's `vdd` strap to the amplifier's rail still started at the capacitor leaf's east edge, which had been the amplifier's east edge too. The 0.7 um gap left the amplifier's whole supply net on its own, which netgen reported as an unmatched well. The strap now starts at the amplifier's own east edge.
