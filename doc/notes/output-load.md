# On-chip output loads

Each output carries an on-chip MIM load of 5 pF to `vss` in the leaf `saptca_loads`, on top of the 2 pF that the benches place off-chip. The white term of the output noise is the load's kT/C noise raised by 1/beta and by the loads' share,

    v_white^2 = 2 (4kT/3) (1 + gm7/gm1) / (beta (CL + C0))

so it falls only as the load grows, and the loop's crossover falls with it (note "Output noise and gain stretch rows"). The settling rule is now a crossover of at least 3 MHz at ss_cold with a later converter's array on the outputs, about 3.4 pF each in place of the bench's 2 pF, which leaves about 9 loop time constants in the 480 ns transfer phase. The load is drawn at 5 pF so that it is still 4.4 pF with the capacitors low at ff_hot, where the noise is highest, and the crossover with the capacitors high at ss_cold stays above 3 MHz. The OTA's tail current is unchanged, since the load alone meets both the noise stretch row and the crossover.

## Leaf

`saptca_loads` (spice/saptca_loads.spice, layout/saptca_loads.tcl) holds eight plates of the kit's `sky130_fd_pr__cap_mim_m3_1`, 21.2 by 29.1 um (1.25 pF each), four to an output, with the top plate on the output and the bottom plate on `vss`. The plates stand in two rows about a horizontal channel, the two loads in a cross-quad:

    d  P1 P2 | N1 N2  d      row 1
       channel: outp | outn on the upper track, outn | outp on the lower
    d  N3 N4 | P3 P4  d      row 2

A ring of dummy plates on `vss` (2 um strips under and over every column, and a dummy column at each end) surrounds the array. Each plate taps its top plate from the channel's side into the nearer metal4 track, and the tracks cross once at the axis (outn on metal4, outp under it on metal3). Both end in metal4 pins on the east edge. The bottom-plate strips of row 1 join the north ring and those of row 2 the south ring on metal4, and the south ring reaches the metal1 `vss` rail through its own strips. The loads keep the generator's narrowest top contact stripe (`ccov 1`), since Magic counts metal4 over the bottom plate as wiring between the two plates (note "MIM top-plate contact in the extraction"). That adds about 0.3 % to each extracted load (5016.8 fF at tt against 5001.6 fF on the schematic), the same on both.

| Port | Layer | Box, um from the lower left corner | Edge |
|---|---|---|---|
| vss | metal1 | 0, 0 to 104.46, 1.0 | south |
| outp | metal4 | 104.06, 35.1 to 104.46, 35.5 | east |
| outn | metal4 | 104.06, 36.1 to 104.46, 36.5 | east |

The leaf is 104.46 by 71.2 um (7,406 um2). Its configuration `signoff/saptca_loads.toml` judges DRC, LVS and the row `load_pair_mismatch` on the bench `loads_ratio`, which reads each load from the current into `vss` at 1 MHz with the other output grounded.

| Figure, extracted leaf | tt | ss_cold | ff_hot |
|---|---|---|---|
| outp to vss, outn to vss (fF) | 5016.8, 5016.9 | 5634.3, 5634.3 | 4433.1, 4433.1 |
| mismatch, `load_pair_mismatch` (at most 0.1 %) | 0.0003 % | 0.0003 % | 0.0004 % |
| outp to outn (fF) | 7.3 | | |

The figures come from `signoff run signoff/saptca_loads.toml` (SIGNOFF PASS) and `signoff extract signoff/saptca_loads.toml saptca_loads`.

## Place in the channel

The leaf stands above the core at (144.23, 129.8) um, clear of the `vbn` line that crosses the gap at 126.6 um, with its `vss` rail continuing the bias's rail. The outputs leave its east pins on metal4, turn down the 4 um strip between the core's east edge and the `vdd` trunk on metal3 (outp at x 251.03, outn at 252.03) and land on the channel's output lines at 70.8 and 70.0 um, far from the inputs. The outn riser passes under the outp line to reach its own. The channel keeps its size, 256.23 by 233.80 um, and `signoff run signoff/saptca_channel.toml --only drc,lvs` passes.

The joins' loads in `benches/channel_joins.spice` come from `signoff extract` of the channel flat, less the core's, the bias's, the switches', the amplifier's, the capacitor leaf's and the loads' own extractions on each net. The loads' joins add 12.3 fF to outp (60.0 fF) and 12.8 fF to outn (49.4 fF).

## Sense to output shield

What couples the input common-mode feedback's sense node `s` to its output `o` costs 1.03 to 1.14 mV of input common-mode shift per fF at ff_hot. The coupling was 0.51 fF in the capacitor leaf and 0.24 fF in the channel's joins, and is now 0.054 fF and 0.033 fF, 0.087 fF in all against the 0.3 fF allowed.

- In the capacitor leaf each sense plate's top contact leaves from its outer end (above the upper plate, below the lower one) to a landing beyond the plate, and both landings join a metal2 riser in the gap between the drive and sense columns. The riser runs under a 0.42 um `vss` metal3 line, the only metal3 that fits 1.34 um from both columns' capm, with a `vss` metal2 line on its west toward the drive plates' `o` edge.
- In the channel `o` runs on metal4 from `az` to the amplifier's `o` pin and `s` on metal2 at 94 um, 6.4 um below the amplifier. They cross once, under the amplifier's `s` pin, and a `vss` metal3 plate covers the crossing and the whole `s` line.

| Figure | Before | Now | Source |
|---|---|---|---|
| C(s, o), capacitor leaf | 0.508 fF | 0.054 fF | `signoff extract signoff/saptca_caps.toml saptca_caps` |
| C(sense, icmo), flat channel | 0.768 fF | 0.109 fF | `signoff extract signoff/saptca_channel.toml saptca_channel` |
| of which the amplifier's own | 0.022 fF | 0.022 fF | `signoff extract signoff/saptca_icmfb.toml saptca_icmfb` |
| of which the joins (`cjoin_sense_icmo`) | 0.24 fF | 0.033 fF | flat less the two leaves |
| Csp, Csn, extracted, tt | 150.45 fF | 150.60 fF | `caps_ratio` |
| `cf_pair_mismatch` | 0 % | 0 % at tt, ss_cold and ff_hot | `signoff run signoff/saptca_caps.toml --only spec,drc,lvs` |

The amplifier's own 2.68 fF from `s` to its auto-zero gate's far end is untouched and still leaves 3.65 mV of input common-mode shift at ff_hot.

## Figures

Every leaf extracted, from `signoff sim signoff/saptca.toml BENCH --corner C` (the transfer, the model and the power-up bench with `--samples 0`), and the flat channel from `signoff sim signoff/saptca_channel.toml transfer --corner tt`. The noise runs at 125 C at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `output_noise_stretch`, `output_noise` | 250 uV, 400 uV | 216.1 uV | 198.7 uV | 198.7 uV | 236.7 uV |
| `phase_margin` | 60 deg | 89.3 deg | 89.4 deg | | 89.3 deg |
| `cm_phase_margin` | 60 deg | 87.6 deg | 82.7 deg | | 88.0 deg |
| `icm_phase_margin` | 60 deg | 97.3 deg | 96.6 deg | | 99.1 deg |
| loop crossover, `loop_ugf_mhz` | | 4.47 MHz | 3.71 MHz | | 5.22 MHz |
| `loop_crossover_array`, 3.4 pF on each output | 3 MHz | | 3.23 MHz, 89.5 deg | | |
| `transfer_error` | 1 % | 0.155 % | 0.178 % | 0.145 % | 0.777 % |
| `icm_shift`, `icm_peak` | 30 mV | 0.59, 11.9 mV | 3.25, 21.6 mV | 3.31, 21.8 mV | 3.65, 21.6 mV |
| `supply_current` | 0.40 mA | 0.339 mA | | | |
| `transfer_error_flat_channel` | 1 % | 0.157 % | | | |
| `model_agreement` | 0.25 pp | 0.105 pp | | | 0.021 pp |
| `first_transfer_error`, `ready_time` (`powerup`) | 1 %, 19 to 20 us | | | | 0.617 %, 19.00 us |

Before the loads the noise read 293.0, 275.0, 275.0 and 314.4 uV and the loop crossed over at 11.3, 9.84 and 12.6 MHz at tt, ss_cold and ff_hot. The transfer error at ff_hot fell from 0.870 to 0.777 %, and the input common-mode shift from 4.50 to 3.65 mV. A copy of the ff_hot transfer deck with its step halved reads 0.7774 % against 0.7767 %, so the figure does not depend on the step. At the crossover of 3.71 MHz the transfer phase holds 11 loop time constants at ss_cold with the bench's load, and 9.7 with the converter's array. `model/saptca_tt.params` now holds the model bench's parameters of the tt run above, whose `cload` is the bench's 2 pF and the kit's load of 5.0 pF.

## Failures on the way

The shield took four drawings, each judged by `signoff extract` of the leaf or the channel.

1. A `vss` metal2 line beside the old `s` riser in the capacitor leaf brought C(s, o) from 0.51 only to 0.21 fF. Cutting a copy of the extracted layout into pieces showed 76 aF on the riser's two metal3 landings, which faced the drive plates' metal3 across 1.14 um, and 112 aF on the riser itself, whose fringe Magic still finds past a line on its own level. The landings moved beyond the plates' ends and the riser went under a `vss` metal3 line.
2. Joining the two sense plates on metal5 over the sense column raised it to 0.27 fF and made C(s, inp) 1.57 fF against C(s, inn) 1.27 fF. The kit's extraction gives the capm no coupling and no shielding, so metal5 faced the drive plates' bottom plates within Magic's 8 um side halo. Metal5 was dropped.
3. In the channel the `s` line ran 0.65 um under the amplifier's south edge, and 225 aF of the joins' 0.24 fF was to the amplifier's own `o` devices there, not to the `o` line beside it. The `s` line moved down to 94 um under a `vss` plate.
4. That plate, 8 um tall, is wide metal3 to Magic (met3.3d, 0.4 um), and the first landings of the two pins stood 0.3 um from it and too near the amplifier's pins. They moved to 99.8 um, with the plate's top at 99.2 um.
