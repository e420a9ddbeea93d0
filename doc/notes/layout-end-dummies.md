# End dummies on the OTA's rows

The OTA's layout had dummies only at the ends of the input pair's row. The tail row (M0a M0b M0b M0a), the two cascode rows and the load row (M7 M8 M8 M7) ended on a unit of the outer device, so M0a, M3, M5 and M7 took both row ends and their partners neither. The edge of a row changes a unit's stress, well proximity and etch surroundings, and that systematic difference between M7 and M8 reaches the output offset through gm7/gm1 (0.69), as the cascodes' and the tail's do in smaller measure.

## Fix

Every matched row now ends in a one-finger dummy of the row's own finger width and length at each side, placed at the row's unit spacing of 0.5 um, with all its terminals joined in metal1 and tied to the row's own tap, so the NMOS dummies sit on `vss` and the PMOS dummies on `vdd`. The dummies are not in the schematic, and netgen drops them as devices whose terminals are all on one net, as it already did for the input pair's.

The dummies widen the tap rings, so the OTA grew from 71.0 to 75.2 um, with the rows unmoved in height and every pin at its former height. The core script takes the CMFB's position and its join tracks from the OTA's width, so the core is now 105.05 by 106.65 um (11,204 um2). The planted fault's patch was regenerated for the new script with the same one-word slip in the input row.

## Result

| Check | Before | After |
|---|---|---|
| `signoff run signoff/saptca_core.toml --only drc` (Magic and KLayout) | pass | pass |
| `signoff run signoff/saptca_core.toml --only lvs` (netgen) | pass | pass, 49 devices |
| `signoff run signoff/saptca_core.toml --only faults`, `ota_input_gate` | caught by LVS | caught by LVS (7 nfet_01v8 against 6) |
| `output_offset_sigma`, 30 samples at tt, extracted OTA and CMFB | 6.18 mV | 5.82 mV |

The offset figures come from `signoff sim signoff/saptca.toml offset --corner tt`, with `.options method=gear reltol=1e-4` in the offset bench, before and after the change. The kit's mismatch model draws each device's parameters by Pelgrom's law and has no term for a unit's position in its row, so the simulation cannot show the systematic part that the dummies remove. The difference of 0.36 mV comes from the draws themselves, which follow the extracted netlist's device order, and lies inside the 13 % spread of a sigma taken from 30 samples. The row is met either way, and the dummies remove an error that the samples do not model.
