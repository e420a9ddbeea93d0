# exn's edge in the product's path

## Failure

The transfer bench tied `rst` and `xfer` to the phases, while in the product they come through the routed sequencer. Its `xfer` path is an input delay buffer, an and2 and an output delay buffer (`input1`, `_19_` and `output6` of the flow's netlist), and its `rst` path two clock-tree buffers, a nand2b and an output delay buffer. The excitation follows `ph2`, but the first finger of the `exn` pull-down sat on `xfer`, so `exn` started to fall about a nanosecond late and floated while the plate rose. With `rst` and `xfer` driven through those cells, the old switch leaf read `icm_peak_mv` 72.5 mV at ss_cold against 21.2 mV with the phases straight (`signoff sim signoff/saptca.toml transfer --corner ss_cold --schematic --samples 0`, a copy of the switch leaf with only the `ready` port added). No bench saw it, because the power-up bench, the only one with the sequencer, read no input node.

## Fix

The first finger `xdex0` now takes its gate from `ph2`, the edge that the excitation follows, and its source reaches `vss` through an enable `xdexr` whose gate is the sequencer's `ready`. `ready` changes only on a rising edge of `ph1`, while `ph2` is low, so the enable never cuts an edge. Before `ready` the sequencer holds `rst` high and the `exn` reset switch holds `exn` at `vcm`, and the enable keeps the first finger from fighting it. The enable is a 10 um finger in the slot of the former fourth pull-down finger, so three 10 um fingers behind the chain on `xfer` now set the resistance (25 to 40 ohm against the resistor's 1 kOhm), about 8 ohm more than four. The channel gained the `ready` port, which the layout brings to the west edge beside the phases.

The transfer, offset, loop and noise benches now drive `rst`, `xfer` and `ready` through `benches/sequencer_path.spice`, the routed sequencer's own cells on those paths with each net's capacitance from the flow's extraction, and `ready`'s register output at `vdd`. The power-up bench runs the whole routed sequencer and now also reads the input common-mode peak in the transfers after `ready` (`powerup_icm_peak`).

## Runs

Every leaf extracted, the capacitor leaf and the input common-mode feedback amplifier as they were drawn before their own changes (`signoff sim signoff/saptca.toml transfer --samples 0`, and the crossings' configuration):

| Corner | `icm_peak_mv` | `error_pct` | `icm_shift_mv` | `exn_err_mv` |
|---|---|---|---|---|
| tt | 12.8 | 0.141 | 0.71 | 0.0003 |
| ss_cold | 22.9 | 0.214 | 3.69 | 0.013 |
| ff_hot | 21.2 | 0.766 | 3.57 | 0.0002 |
| ss_cold_passives_low | 20.5 | 0.714 | 3.92 | 0.012 |
| ff_hot_low_supply | 21.5 | 0.830 | 3.88 | 0.0001 |

The power-up bench at tt reads `icm_peak_mv` 13.3 mV in the first transfer after `ready`, with `ready` at 19.0 us and the first transfer 0.11 % from ideal. The switch leaf's on-resistance is unchanged, 0.90, 3.61 and 0.56 kOhm at tt, ss_cold and ff_hot (`switches_leaf`), and the loop and noise figures at tt are as before (88.1 deg, 293.0 uV).

## With the held far end and the output loads

In the CI run at commit d8a5bbd, with the held far end of the auto-zero gate, the output loads and the shield, `icm_peak_mv` reads 12.2, 22.5, 27.3 and 20.9 mV at tt, ss_cold, ss_hot and ff_hot, 20.7 to 23.0 mV at the seven crossings, and `powerup_icm_peak` 12.7, 22.8, 27.5 and 21.0 mV. In the run at commit 2822c0e, whose `exn` drive and sequencer path are the same, the peak at ss_hot is a rise 1.9 ns into the transfer phase, while the first finger and its enable pull `exn` down alone, before the chain behind the sequencer's `xfer` turns on the other three fingers. At ss_cold and tt it is a rise of the same kind at 1.4 and 0.6 ns, and at ff_hot the cancellation capacitors' charge error 16 ns in, which the input common-mode feedback returns. A first finger of lower resistance, or the chain started from `ph2` and `ready` as well, would take the rise off, and neither was tried.
