# exn against the excitation

The figures come from `signoff sim signoff/saptca.toml transfer --corner CORNER --samples 0` and `signoff sim signoff/saptca_crossings.toml transfer --corner CORNER --samples 0`, with the OTA and the CMFB extracted and the switches on their schematic. The transfer bench ran for 11 us with `.options method=gear reltol=1e-4`. The waveforms and the trials come from a copy of the transfer bench at dC = +0.5 pF that ran 3.1 us and saved the sensor's plate, `exn`, `exd` and the gate chain (not kept). Its peak is read in the second transfer period against the reset level 30 ns before `ph2` rises, as `icm_peak_mv` reads it.

## Failure

At ss_cold the inputs' common mode rose 39.0 mV above its reset level 0.9 ns into the transfer phase and dipped 21.2 mV at 19 ns, against the 30 mV that the input pair's common-mode room has to carry. `icm_peak_mv` read 28.0 mV at tt and 30.0 mV at ff, 1.62 V, 125 C with passives low. No row read it, because `icm_shift` reads only the residue 10 ns before `ph2` falls.

## Cause

The excitation and `xfer` start together, but the pull-down's gate `xfert` sat two inverters behind `xfer`. At ss_cold `xfert` crossed mid-supply 0.36 ns after `xfer` did, and `exd` fell at 0.90 ns into the phase. Until then `exn` floated and followed the inputs up through `Ccan`, while the plate rose by 0.14 V. With `exn` floating the inputs take about 0.3 of the plate's step, so the delay alone made the 39 mV.

The dip is the cancellation's charge error and does not depend on the timing. At ss_cold `Ccan` is 2.23 pF against the sensor's 2 pF, so 0.21 pC too much leaves each input, which the input common-mode feedback returns in about 200 ns. With the capacitors low the same error is a rise of the same size.

## Fix

The pull-down has to conduct before `xfer` has crossed mid-supply, which no gate chain behind `xfer` can do. The trials, in the short copy of the bench:

| exn drive | `exd` at 0.45 V after `ph2` starts, ss_cold | peak at ss_cold (rise, dip) | peak at tt |
|---|---|---|---|
| two inverters, 1.5/4 um into the 40 um pull-down (before) | 0.90 ns | 39.0, 21.2 mV | 28.0 mV |
| skewed inverters, 1/0.42 um and 1/8 um | 0.82 ns | 33.0, 21.0 mV | 24.3 mV |
| the same with an lvt input stage | 0.75 ns | 27.6, 20.9 mV | 19.7 mV |
| the 40 um pull-down on `xfer` itself | 0.55 ns | 14.0, 20.5 mV | 9.6 mV |
| lvt chain and an 8 um finger on `xfer` | 0.66 ns | 18.2, 20.7 mV | 12.9 mV |

The 40 um pull-down on `xfer` would load the port with about 70 fF, over the 20 fF that the sequencer's flow assumes on each output. The last row is the design. An 8 um finger on `xfer` (97 to 152 ohm) starts the fall as `xfer` passes its threshold, and the chain turns on the four 10 um fingers 0.2 ns later, which set the resistance as before (19 to 30 ohm against the resistor's 1 kOhm). The chain's input stage is an lvt NMOS of 1 um against a minimum PMOS and trips at 0.67 to 0.71 V of `xfer`, and its second stage drives the 40 um with 8 um of PMOS at a fanout of 5, so `xfert` rises in 0.15 ns. `xfer` now sees 8 fF with the finger off and 14 fF with it on, against 2 and 4 fF before (`.ac` at tt). The resistor and the four fingers are unchanged, so the time constant is too.

The order of the switches holds at ss_cold and ff_hot: the `exn` reset switch opens 0.9 to 1.5 ns after `rst` crosses mid-supply, 18 ns before the pull-down conducts, and after the transfer `xfert` falls 0.7 to 1.1 ns after `xfer`, 20 ns before the `exn` switch closes. The output short and the `exn` switch still open after the input switches, since their chain did not change.

## Runs

Transfer rows after the fix (commit 19001da, with the transfer bench at 11 us as above), and `switch_resistance` from the `switches` bench:

| Corner | `icm_peak_mv` | `error_pct` | `icm_shift_mv` | `ocm_mv` | `exn_err_mv` | `icmfb_out` min to max | `ron_max_kohm` |
|---|---|---|---|---|---|---|---|
| tt | 12.9 | 0.201 | 0.25 | 2.23 | 0.0007 | 0.89 to 0.91 V | 0.90 |
| ss_cold | 20.6 | 0.141 | 0.64 | 2.48 | 0.0067 | 0.88 to 1.21 V | 3.61 |
| ss_hot | 20.8 | 0.163 | 0.77 | 3.18 | 0.0015 | 0.87 to 1.21 V | 1.48 |
| ff_hot | 21.7 | 0.456 | 0.76 | 2.71 | 0.0004 | 0.51 to 0.91 V | 0.56 |
| ss_cold_passives_low | 20.7 | 0.271 | 0.11 | 3.36 | 0.0086 | 0.50 to 0.91 V | 3.61 |
| ss_cold_high_supply | 20.4 | 0.098 | 0.82 | 1.56 | 0.0012 | 0.89 to 1.21 V | 0.92 |
| ss_hot_passives_low | 20.8 | 0.405 | 0.03 | 4.04 | 0.0020 | 0.50 to 0.91 V | 1.48 |
| ff_hot_low_supply | 21.6 | 0.425 | 0.15 | 3.72 | 0.0003 | 0.49 to 0.90 V | 0.92 |
| ff_hot_low_supply_passives_high | 20.6 | 0.146 | 0.97 | 2.78 | 0.0014 | 0.87 to 1.20 V | 0.92 |
| ff_cold | 21.6 | 0.288 | 0.29 | 1.73 | 0.0004 | 0.51 to 0.92 V | 0.52 |

The supply current at tt reads 0.341 mA, as before. Every peak left is the cancellation's charge error at the capacitor corners. At tt, where the capacitors match, the 12.9 mV is the rise before the four fingers turn on.

The first finger later moved from `xfer` to `ph2`, behind an enable on `ready`, once the benches drove the channel through the sequencer's cells (note "exn's edge in the product's path").
