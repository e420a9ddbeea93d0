# Held far end of the auto-zero gate

The auto-zero gate of `saptca_icmfb` is series-shunt-series. In reset the gate at `s` (xzn, xzp) and the gate at `az` (xon, xop) are closed, and the amplifier's output reaches `s` through the gate at `az`, `xri` and the gate at `s`, so the loop runs at unity gain as before. When the reset ends, the gate at `s` opens first, then the gate at `az` parts the far end (`far`, with `xri` and `mid` behind it) from `o`, and then the shunt (xhn, xhp) holds `far` at `vcm` for the whole transfer. When the reset starts, the shunt opens first, then the gate at `az` closes, then the gate at `s`. The 2.7 fF from `s` to `far` (1.5 fF of it the gate's own) now sees a fixed level during the transfer in place of the swing of `o`, which took 0.3 V excursions at the capacitor corners.

The dummies xzdn and xzdp stay on `s`. The gate at `az` opens only after the gate at `s` is off, so its channel charge lands on `far` and `o`, where the shunt and the loop remove it, and never on `s`.

## Gate drive

The order comes from the leaf's own drive from `rst`, resolved with gear integration. Two nands and a nor take the place of inverters where a gate must wait for another, so that the order holds at every corner without relying on delays:

| Net | Logic | Drives |
|---|---|---|
| `rstb` | nand of `rst` and `join` | xzp, xit |
| `rstt`, `rstd` | inverters after `rstb` | xzn and xzdp, xzdn |
| `delay1`, `delay2` | `rst` through a long-channel stage and a short one | the nand for `joinb` |
| `joinb` | nand of `delay2` and `holdb` | xop, xjt |
| `join` | inverter after `joinb` | xon, the nand for `rstb`, the nor |
| `hold` | nor of `rst` and `join` | xhn, xhb |
| `holdb` | inverter after `hold` | xhp, the nand for `joinb` |

The gate at `s` can close only once `join` is up, the shunt can close only once `join` is down, and the gate at `az` can close only once `holdb` is up. Each dummy still turns on after the device that it follows has turned off (xzdp on `rstt`, xzdn on `rstd`).

Delays from the 50 % point of `rst` to the 50 % point of each net, on the extracted leaf alone with `rst` driven through 100 Ohm and 20 fF (a development bench, not kept):

| Edge | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reset ends: `rstb` up, `rstt` down | 0.16, 0.22 ns | 0.32, 0.40 ns | 0.18, 0.27 ns | 0.08, 0.13 ns |
| `joinb` up, `join` down | 0.89, 1.03 ns | 1.23, 1.43 ns | 1.15, 1.35 ns | 0.72, 0.84 ns |
| `hold` up, `holdb` down | 1.20, 1.33 ns | 1.72, 1.91 ns | 1.58, 1.77 ns | 0.96, 1.06 ns |
| reset starts: `hold` down, `holdb` up | 0.17, 0.31 ns | 0.25, 0.45 ns | 0.25, 0.44 ns | 0.13, 0.25 ns |
| `joinb` down, `join` up | 0.54, 0.68 ns | 0.75, 0.97 ns | 0.77, 0.97 ns | 0.43, 0.54 ns |
| `rstb` down, `rstt` up | 0.76, 0.82 ns | 1.08, 1.17 ns | 1.09, 1.17 ns | 0.60, 0.65 ns |

The p device of the gate at `az` passes 0.9 V, so it turns off as `joinb` passes about 0.45 V, early in its edge.

## Sizes

| Device | Size | Reason |
|---|---|---|
| xzn, xzp (gate at `s`) | 3/0.15 and 9/0.35 um, low threshold | unchanged, as the other mid-rail switches |
| xzdn, xzdp | 1.58/0.15 and 4.66/0.35 um | xzdp for the least spread of charge on `s` over the four corners and the seven crossings, extracted; xzdn then sized in the channel as the sequencer drives it (below) |
| xon, xop (gate at `az`) | 30/0.15 and 90/0.35 um in ten fingers | ten times the gate at `s`, 0.26 kOhm at 0.9 V and ss_cold |
| xri | res_high_po 2.85/4.4 um | 0.71 kOhm at ss_cold, so 0.97 kOhm with the gate at `az` (1.37 kOhm alone before) |
| xcf | 7 by 7 um MIM, 0.1 pF | with 20 fF of wiring on `far`, the least spread of charge on `s` |
| xhn, xhp (shunt) | 3/0.15 and 9/0.35 um | as the gate at `s`, 0.4 ns on `far` at ss_cold |
| xibpa, xibpb | 8/0.15 um | fast `rstb` edge at the reset's end, as the former inverter |
| xibna, xibnb, xjbna, xjbnb | 4/0.15 um in series | their edges close a gate, which is not timed |
| xj1 | 0.42/0.5 and 0.84/0.5 um | with the nand, 0.5 ns or more between the gate at `s` and the gate at `az` |

The drive draws no static current, so the leaf stays at 45 uA.

## Layout

The leaf grew by 27.1 um westwards to 105.55 by 23.0 um (2,428 um2), with the amplifier's rows, the gate at `s` and its dummy unchanged east of it. West to east: the drive of the gate at `az` and of the shunt, the gate at `az` (both rows of ten fingers, `mid` and `az` on metal3 across each row), `xri` under `xcf`, the shunt, the drive of the gate at `s`, then the gate at `s` beside its dummy. `vcm` reaches the shunt on metal4 over the amplifier's input rows, `rst` runs on metal3 along the north edge, and `far` on metal3 from `xri` to the shunt and the gate. In the channel only `amp_w` and the leaf's pin table changed (`az 18.25 s 58.18 o 81.13 rst 0.8 vbn 60.38 vcm 75.58`). `signoff run signoff/saptca_icmfb.toml --only drc,lvs` and `signoff run signoff/saptca_channel.toml --only drc,lvs` pass.

The extraction holds 0.02 fF from `s` to `o` in the leaf, and none from `s` to `az` or `mid`.

## Figures

Every figure below is extracted (every leaf from its layout), from `signoff sim` at commit 3f62949. The figures before are those of the CI run at commit b2a3ad0.

Auto-zero loop margin, `signoff sim signoff/saptca_icmfb.toml icmfb_leaf` and `signoff sim signoff/saptca.toml icmfb_ac`:

| Row | tt | ss_cold | ss_hot | ff_hot | Before |
|---|---|---|---|---|---|
| `icmfb_leaf_phase_margin` | 61.9 deg | 55.5 deg | | 54.5 deg | 51.1 deg worst |
| `auto_zero_phase_margin` | 61.2 deg | 61.7 deg | 62.1 deg | 56.4 deg | 51.7 deg worst |

At the seven crossings (`signoff sim signoff/saptca_crossings.toml icmfb_ac`) the margin is 51.5 deg at ss, 1.62 V, -40 C with the passives low (49.0 deg before) and 52.8 to 70.1 deg at the others. `signoff sim signoff/saptca.toml switches` reads 3.61 kOhm at worst (ss_cold, the switch leaf and the gate at `s` alike), and the gate at `az` 0.36 kOhm (`ron_az_o`).

Transfer, `signoff sim signoff/saptca.toml transfer --samples 0`:

| Corner | error_pct | icm_shift_mv (signed) | icm_peak_mv | ocm_mv | Shift before |
|---|---|---|---|---|---|
| tt | 0.162 | -0.53 | 12.3 | 0.29 | 0.52 |
| ss_cold | 0.044 | -1.39 | 21.0 | 1.10 | 3.68 |
| ss_hot | 0.077 | -1.42 | 21.0 | 1.64 | 3.71 |
| ff_hot | 0.621 | +2.29 | 21.7 | 0.40 | 4.50 |

At the crossings (`signoff sim signoff/saptca_crossings.toml transfer --samples 0`) the shift is 0.53 to 1.98 mV (4.25 mV before) and the error 0.02 to 0.61 %. The amplifier's output stays within 0.52 to 1.21 V. The row `icm_residue` (1.5 mV) is met at tt, ss_cold and ss_hot and missed at ff_hot, and at five of the seven crossings.

With eight mismatch samples at ff_hot (`signoff sim signoff/saptca.toml transfer --corner ff_hot --samples 8`) the error reads 0.55 to 0.69 % and the shift 1.40 to 2.72 mV. The transfer-phase loop's margin (`loop`, row `icm_phase_margin`) reads 89.6 to 90.6 deg, close to the schematic's, since `far` no longer feeds `o` back to `s`.

The held far end took 2.2 mV off the shift at ff_hot and 2.3 mV at ss_cold and ss_hot. What remains at the capacitor corners is mostly the 0.51 fF from `s` to `o` in the capacitor leaf and the 0.24 fF in the channel's joins. With both set to zero in copies of the run decks of the table above, ff_hot reads 1.31 mV (error 0.512 %) and ss_hot 0.83 mV (0.143 %). Of the 1.31 mV, about 0.7 mV is the charge of the gate at `s` (below), and about 0.3 mV by hand the amplifier's finite gain (64 dB) against its 0.37 V swing.

The same runs with `.options method=gear reltol=1e-5` read 2.26 mV at ff_hot and 0.54 mV at tt, within 0.03 mV of the committed decks.

## Failure met with a lower resistance behind the far end

The first version kept the former far end (two 0.15 pF capacitors) behind 0.41 kOhm of `xri` and a gate at `az` of five times the gate at `s`. On the schematic leaf, with the other leaves extracted, the transfer read 3.69 mV at ff_hot against 1.48 mV for the former gate (`signoff sim` of copies of `signoff/saptca.toml` without the leaf's layout key).

The charge that the gate at `s` leaves on `s` depends on how fast its far end can drain to `o` while the gate turns off. The former 1.13 to 1.47 kOhm became 0.42 to 0.93 kOhm, and at ff_hot, where the edges are fastest and the resistor low, the step on `s` went from +0.02 to -1.98 mV. A development bench that opens the schematic gate with the inputs held by a source (not kept) read the step on `s` over a sweep of the far end:

| Far end at ff_hot | Step on s |
|---|---|
| 0.42 kOhm, 0.3 pF | -1.98 mV |
| 0.62 kOhm, 0.3 pF | -1.17 mV |
| 1.03 kOhm, 0.3 pF | -0.31 mV |
| 0.42 kOhm, 0.15 pF | -0.33 mV |
| 0.42 kOhm, none | +1.32 mV |

More of the 1 kOhm now goes to the resistor and less to the gate at `az` (ten times the gate at `s` in place of five), and the far-end capacitor fell to 0.1 pF. The dummies were then fitted to the extracted leaf over the four corners and the seven crossings, which leaves the step on `s` between -0.63 mV (ff_hot) and +0.66 mV (ss, 1.98 V, -40 C, passives high), against +0.25 to +0.85 mV for the former gate extracted. A larger far-end capacitor (up to 0.9 pF), a smaller one, and a faster `rstb` did not narrow it. A gate at `az` of sixteen times with 0.84 kOhm of resistor narrows it to 0.54 mV either way.

## Planted fault

`tests/faults/icmfb_shunt_phase.patch` takes the shunt's gates from `join` and `joinb`, in the netlist and the layout alike, so the shunt closes in reset and the far end floats in the transfer. `signoff sim signoff/saptca.toml transfer --samples 0` of a patched copy in /tmp then read 1.22, 1.54, 1.47 and 7.87 mV at tt, ss_cold, ss_hot and ff_hot, and 1.25 % of error at ff_hot. `icm_residue` catches it.

## Dummy in the channel as driven

With the output loads, the shield between `s` and `o` and the sequencer's cells driving `rst` in the channel, the residue read -0.92, -0.88, -0.93 and -0.69 mV at tt, ss_cold, ss_hot and ff_hot and -1.82 to +0.88 mV at the crossings, over the row at ff, 1.62 V, 125 C with the passives high (`signoff sim` at commit 2822c0e, every leaf extracted). The whole set sat about 0.5 mV negative, so the n dummy was trimmed, first in copies of those run decks with only the dummy's width edited in the extracted amplifier (not kept), then in the netlist and the layout:

| xzdn width | tt | ff_hot | ff, 1.62 V, 125 C, passives high | ss, 1.62 V, 125 C, passives low | ff, 1.62 V, 125 C, passives low |
|---|---|---|---|---|---|
| 1.69 um | -0.92 | -0.69 | -1.82 | +0.88 | +0.31 |
| 1.30 um | +0.72 | +1.90 | -0.46 | not run | +2.15 |
| 1.58 um | -0.46 | +0.03 | -1.44 | +1.32 | +0.81 |

The p dummy moves the residue further per micron and more unevenly over the corners (4.66 to 5.4 um moved ff_hot by 3.8 mV and tt by 1.6 mV), so it stayed. At 1.58 um the row holds at every corner and crossing, 1.45 mV at worst at ff, 1.62 V, 125 C with the passives high, which leaves that crossing 0.05 mV of margin (the figures of the run at commit d8a5bbd are in the README).

