# A 1 TOhm DC path cannot hold the CMFB control node

## Failure

In the first `ota_ac` run at ss_hot, on the schematic with an early bias made of ideal sources, the outputs sat 0.65 V above `vcm` and the PMOS loads were in triode, so the DC gain read 4 dB. The control gate `vcmfb`, tied to `vbn` through 1 TOhm as the plan asks for nodes that only capacitors reach, had fallen to 42 mV.

## Cause

In the transfer state `vcmfb` is joined to the refresh capacitors' top plates, whose switch junctions leak to the substrate. At 125 C that current is in the nanoampere range, so across 1 TOhm it moves the node by volts. In the switched circuit the refresh restores the charge every period, so the leakage only matters in a DC operating point.

The same happened to the inputs in the `loop` and `noise` benches, where the reset switches are open. At 125 C their junctions pulled the inputs away from `vicm` until the input pair turned off, and the `noise` bench read 39 uV with its outputs at the rail.

## Fix

The `.ac` and `.noise` benches hold the inputs at `vicm` through 1 GH inductors, and drive `vcmfb` from a bench follower of the output common mode less `vcm - vbn`, through a 1 GH inductor. The inductor is a short at DC and open above a few hertz, and it makes no noise. The follower is the DC behaviour of the switched-capacitor CMFB, which settles `vcmfb - (outp + outn)/2` at `vbn - vcm`. Each bench prints `ocm_mv` so that a railed operating point shows.
