# Bias layout

`layout/saptca_bias.tcl` draws `saptca_bias` as a rectangle of 126.0 by 104.0 um (13,104 um2) with its lower left corner at the origin. The devices lie in bands between tap strips, and every tap strip is tied to its supply through metal1 columns along the east and west edges.

| Band | y (um) | Contents |
|---|---|---|
| vss rail | 0 to 2.0 | metal1 rail over a substrate tap |
| vicm decoupling | 2.5 to 22.9 | `xci` |
| vbn decoupling | 24.6 to 35.0 | `xcn` |
| nmos row | 36.7 to 59.5 | `xcc`, `xm3r`, `xm1r` `xmnc`, `xmne` `xm0r` `xmnd`, `xms2` `xms3`, `xmn1` `xmn2` |
| resistors | 61.3 to 72.2 | `xr1` with its dummies and `xrt`, the two halves of `xrx`, `xrp` |
| nwell | 74.2 to 103.8 | `xcp`, `xcpc`, `xms1`, the mirror row, `xm7r` `xm5s` `xm5r`, `xcs` over `xcp` |
| vdd rail | 102.0 to 104.0 | metal1 rail over an nwell tap |

Sources and drains meet on metal2 straps, the bands are joined by metal3 risers, and the start node runs on metal4 from the top plate of `xcs`, whose bottom plate is on vdd.

## Matching

The seven 16/4 mirror units share one row, in the order dummy, `xmpb1`, `xmpa`, `xmp1`, `xmpb2`, `xmp2`, `xmpc`, `xmpb3`, dummy. `xmp1` and `xmp2` lie symmetric about `xmpb2`, and the three `vicm` units have their centroid at the row's centre. `xmn1` and `xmn2` sit side by side between one-finger dummies of their own finger widths (10/1 and 20/1), and so do `xmne` `xm0r` `xmnd` (5/1), `xm1r` `xmnc`, `xm3r`, and `xm7r` `xm5s` `xm5r` in the nwell. Every unit of a group has its source on the same side. The dummies have all their terminals on the row's supply and are not in the schematic, so netgen drops them.

`xr1` is the middle stripe of a three-stripe resistor generator. The outer stripes have both ends on vss, and netgen drops them as well.

## Resistors

`xr1` (40 um), `xrt` (37 um) and `xrp` (114 um) are single stripes. `xrx` (196 um) is two stripes of one generator, 97.4 um each, joined at their east ends. Each stripe carries the model's head resistance, so the two halves are drawn 0.6 % shorter in total than the schematic's one piece. netgen merges them to 194.8 um, within its 1 % tolerance. In an operating point of the kit's model at tt with 0.34 V across, the halves read 45.42 kOhm against 45.42 kOhm for the one piece at 27 C (+0.003 %) and 44.14 against 44.13 kOhm at -40 C (+0.018 %).

## Drawn junctions

The schematic's junction areas and perimeters follow the extracted netlist. Three devices changed.

| Device | Before | Drawn |
|---|---|---|
| `xm1r` | ad=as=10.876, pd=ps=77.32 | drain on the three inner stripes: ad=8.161, pd=58.02, as=10.881, ps=77.36 |
| `xm3r` | ad=as=2.719, pd=ps=19.33 | ad=as=2.72, pd=ps=19.34 (the generator centres a 9.375 um finger on the 5 nm grid at 9.38 um) |
| `xmnc` | pd=ps=38.58 | pd=ps=38.08 |

## Pins

| Pin | Layer | Box (um) | Edge |
|---|---|---|---|
| `vdd` | metal1 | 0, 102.0 to 126.0, 104.0 | north |
| `vss` | metal1 | 0, 0 to 126.0, 2.0 | south |
| `vbn` | metal3 | 67.565, 0 to 68.065, 0.6 | south |
| `vbnc` | metal3 | 43.75, 0 to 44.25, 0.6 | south |
| `vbpc` | metal3 | 69.0, 0 to 69.5, 0.6 | south |
| `vbp` | metal3 | 58.6, 0 to 59.1, 0.6 | south |
| `vicm` | metal3 | 55.85, 0 to 56.35, 0.6 | south |

## Settling testbench

`benches/bias_settle.sp` holds the bias alone. The supply ramps from 0 to vdd in 10 us through 1 Ohm, and the run lasts 30 us. Each output carries a capacitor for the channel's load on it.

| Output | Load | Origin |
|---|---|---|
| `vbn` | 2.0 pF | 1.94 pF |
| `vbnc` | 0.5 pF | 0.51 pF |
| `vbpc` | 1.1 pF | 1.08 pF |
| `vbp` | 3.1 pF | 3.08 pF |
| `vicm` | 18 pF | two inputs of 9 pF held on `vicm` by the reset switches |

The gate loads come from an AC analysis at 10 kHz, in a development deck (not kept), of the schematic core, switches and input common-mode feedback in their power-up state (preset and reset asserted, as in the `startup` testbench), at tt, with each bias net driven from a DC source at the bias's operating point. The imaginary part of that source's current gives the capacitance.

`settle_us` is the last time at which any output lies outside 1 % of its value at 30 us, less the 10 us of the ramp. A bias that has not started holds `vbn` near ground, and the testbench then reads the run's length, 30 us. Without that test a dead bias would read 15.4 us at tt, because its outputs still drift with leakage. `idd_ua` is the mean supply current over the last 5 us.

## Results

From `signoff run signoff/saptca_bias.toml` at commit 530baff, on the extracted layout (capacitance only), which ended in SIGNOFF PASS with 930.8 fF of wiring capacitance:

| Corner | `settle_us` | `idd_ua` |
|---|---|---|
| tt | 0.1625 | 67.32 |
| ss_cold | 0.3475 | 48.22 |
| ff_hot | 0.0575 | 98.20 |

The extracted wiring capacitance of each output is 60.4 fF (`vbn`), 28.2 fF (`vbnc`), 5.0 fF (`vbpc`), 5.3 fF (`vbp`) and 82.4 fF (`vicm`) to vss, and 9.8, 3.2, 26.5, 27.5 and 8.8 fF to vdd.

Running the same decks on a copy of the extracted netlist without the injector `xms3` shows the start-up check at work. The bias never starts at tt and ss_cold, which read 30 us. At ff_hot leakage starts it 6.06 us after the ramp, so the row fails there too. With the gate loads raised to at least the full oxide capacitance of the gates on each net (4, 2.5, 6 and 5 pF), the extracted bias reads 1.08 us at ss_cold.
