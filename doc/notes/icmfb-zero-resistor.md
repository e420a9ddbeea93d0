# Zero resistor of the drawn amplifier

Figures come from the extracted layout in `signoff run signoff/saptca_icmfb.toml` (bench `icmfb_leaf`, vbn from 7.5 uA into a bench bias unit) unless marked otherwise. The sweep below comes from ngspice runs of that bench's own decks with the first extraction's zero resistor segments changed in length (not kept).

## Failure

The first drawn amplifier read 54.5, 39.9 and 53.2 degrees in `icmfb_leaf_phase_margin` at tt, ss_cold and ff_hot, against a minimum of 45. With the bench's bias unit vbn is 0.733 V at ss_cold, and the loop crosses over at 43.5 MHz there.

## Cause

Two things took the margin at ss_cold. The 55 um zero resistor was folded into four segments of 13.75 um, and the three extra heads raised it from 12.94 to 13.78 kOhm, and the schematic fell from 46.4 to 44.9 degrees, the former still with its estimated wire loads. The extracted wiring cost 4.9 degrees more, spread over d1 (7 fF), d2 and mz (27 fF between them at the Miller capacitor's edge, on top of the kit's own perimeter term) and o (8 fF to vss). Removing each group from the netlist in turn gave back 1.1 to 1.7 degrees.

A larger zero resistor lowers the zero and raises the crossover, so the margin falls at ss_cold and rises at ff_hot:

| Segment length | Total at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 8 um | 8.5 kOhm | 46.3 deg | 47.2 deg | 39.7 deg |
| 10 um | 10.3 kOhm | 51.7 deg | 49.0 deg | 45.2 deg |
| 11 um | 11.2 kOhm | 53.5 deg | 47.9 deg | 47.7 deg |
| 12 um | 12.2 kOhm | 54.5 deg | 45.8 deg | 49.9 deg |
| 12.85 um | 12.9 kOhm | 54.8 deg | 43.2 deg | 51.6 deg |
| 13.75 um | 13.8 kOhm | 54.5 deg | 39.9 deg | 53.2 deg |

## Fix

Each segment is now 11 um, 11.2 kOhm in all, which balances the two extremes. The schematic carries the same four segments (`xrza` to `xrzd`). The signed-off leaf reads 53.4, 47.8 and 47.7 degrees at tt, ss_cold and ff_hot.

On the schematic in the channel's own bench, `signoff sim signoff/saptca.toml icmfb_ac --corner CORNER` now reads 55.0, 56.6 and 50.1 degrees at tt, ss_cold and ff_hot (row `auto_zero_phase_margin`, 51.3 degrees worst before). The transfer-phase loop crosses over near 2 MHz, a decade below the zero, so its margin moves by well under a degree.

## Crossing with the passives low

With every leaf of the channel extracted, `signoff run signoff/saptca_crossings.toml` read 44.87 degrees in `auto_zero_phase_margin` at ss, 1.62 V, -40 C with the resistors and capacitors low, against 45. That crossing takes the cold devices of ss_cold and the low zero resistor of ff_hot together, which the balance above does not cover. The Miller capacitor went from 17.2 to 18 um a side (0.6 to 0.66 pF at tt), which lowers the crossover. `signoff sim signoff/saptca_crossings.toml icmfb_ac --corner ss_cold_passives_low` then read 49.0 degrees, `signoff sim signoff/saptca.toml icmfb_ac --corner ff_hot` 51.7 degrees, and the leaf's own row 51.1 degrees at worst (`signoff run signoff/saptca_icmfb.toml`).
