# Where the loop bench breaks the loops

The differential loop and the CMFB loop are both broken at the OTA's outputs, between the OTA's drains and everything that they drive (the CMFB capacitors, `Cf`, the load and the shorting switches). Both loops pass that point, and the double injection (voltage and current, combined as in Tian's method) makes the figure exact whatever the impedances on the two sides.

The input common-mode feedback's loop is broken the same way at its amplifier's output, between the amplifier and its two drive capacitors. Its unity-gain loop in reset runs inside `saptca_icmfb`, so `icmfb_ac` opens it between the amplifier's output and the auto-zero switch, which is why the block brings that switch's far end out as the port `az`.

This needs the OTA and the CMFB as two instances, so `benches/channel_open.spice` rebuilds the channel from `saptca_ota` and `saptca_cmfb` with the break points as ports. The `loop` and `noise` benches therefore simulate the schematic of the OTA and CMFB even where an extracted `saptca_core` exists. When the core is drawn, the CMFB loop must be broken inside the extracted netlist instead, for example at the net `vcmfb`.
