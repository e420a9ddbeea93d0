# Lowering the input pair's drain level

Figures are from the schematic, `ota_ac` and `transfer` at ff_hot and at the crossing `ff_hot_low_supply` (ff, 1.62 V, 125 C, resistors and capacitors low), with the bias resistor that sets `vbnc` at 180 um instead of 196 um. The change was run once and not kept.

## Aim

The swing budget, taken with `Cf` at its low corner (0.885 pF, 0.254 V a side), asks the low output end for 0.61 V against M3 leaving saturation at about 0.60 V. Lowering `vbnc` by 8 % would put X at 0.41 V at 125 C and give the low end 20 mV more. M1 can take the lower drain because the input common-mode feedback holds the input common mode within about 1 mV at the sampling instant.

## Result

| Figure | X at 0.44 V (kept) | X at 0.41 V |
|---|---|---|
| `ota_ac` `x_mv`, ff_hot | 453 | 417 |
| `ota_ac` `m1_margin_mv`, ff_hot | 91 | 56 |
| `ota_ac` `dc_gain_db`, ff_hot | 72.0 | 69.0 |
| `transfer` `error_pct`, ff_hot | 0.48 | 0.58 |
| `transfer` `error_pct`, `ff_hot_low_supply` | 0.52 | 0.68 |

The lower drain level cost M1 more output resistance than it gave M3, so the gain fell by 3 dB and the transfer error rose at both hot fast conditions, where the low output end is the tightest. The transfer error at dC = -0.5 pF, whose low output swings furthest, is the test of the low end, and it is better with X at 0.44 V. `vbnc` stays where it was. The low end's room is shown by the transfer rows at ff_hot and at the crossing, and by `input_pair_headroom` and `load_headroom` there.
