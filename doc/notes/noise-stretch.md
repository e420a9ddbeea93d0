# Output noise and gain stretch rows

The stretch rows ask for 72 dB of DC gain and 250 uV rms of output noise (100 Hz to 100 MHz at 125 C, an estimate from `.noise`) at every corner. With the OTA and CMFB extracted, the design read 73.7 dB at tt and 71.99 dB at ff_hot, and 305 to 351 uV. The input pair was doubled in width, which meets the gain row at every corner and lowers the noise to 277 to 315 uV. The noise row stays out of reach within the supply current row and the loop's settling budget, for the reasons below.

## Where the noise comes from

The split comes from copies of the `noise` deck of `signoff sim signoff/saptca.toml noise --corner ff_hot --samples 0` (extracted OTA and CMFB, 125 C), run with ngspice's per-device noise (`noise ... 1`) and integrated device by device over 100 Hz to 100 MHz. Each extracted finger is assigned to its device by its gate net. The figures are the square root of each group's integrated power.

| Source | Total | Flicker | Channel thermal | Share of the power |
|---|---|---|---|---|
| input pair M1, M2 | 316.3 uV | 215.7 uV | 231.3 uV | 82.8 % |
| loads M7, M8 | 141.8 uV | 25.6 uV | 139.4 uV | 16.6 % |
| PMOS cascodes M5, M6 | 19.7 uV | 0.8 uV | 19.7 uV | 0.3 % |
| NMOS cascodes M3, M4 | 17.4 uV | 6.3 uV | 16.2 uV | 0.3 % |
| CMFB | 4.2 uV | 0 | 4.1 uV | 0 |
| bias, switches, input common-mode feedback, tail | under 0.3 uV | | | 0 |
| all | 347.7 uV | 217.3 uV | 271.3 uV | |

The bias, the tail and the switches reach the differential output only through mismatch, which `.noise` does not have, so the whole estimate is the OTA's differential half-circuits. The schematic's split at ff_hot is the same within 4 uV (351.0 uV in all).

## The term the load sets

The same copy was run with 3, 4 and 6 pF on each output in place of the bench's 2 pF:

| Load on each output | Total | Flicker | Thermal |
|---|---|---|---|
| 2 pF | 347.7 uV | 217.3 uV | 271.3 uV |
| 3 pF | 319.6 uV | 211.9 uV | 239.1 uV |
| 4 pF | 299.8 uV | 207.7 uV | 216.1 uV |
| 6 pF | 273.5 uV | 201.4 uV | 184.9 uV |

The thermal power follows A / (CL + C0) with C0 = 1.47 pF and A = 0.255 mV2 pF to within 0.1 uV at all four loads. C0 is the load that the OTA carries besides the bench's, mainly Cf in series with the input network, (1 - beta) Cf, the CMFB's sense capacitors and the outputs' own junctions and wiring. The hand formula of a single-pole loop gives the same constant,

    v_white^2 = 2 (4kT/3) (1 + gm7/gm1) / (beta (CL + C0))

where the factor 2 counts the two half-circuits. With kT at 125 C, gm7/gm1 = 0.67 and beta = 0.100 (ff_hot, capacitors low) this is 0.245 mV2 pF, and 266 uV at 2 pF against 271 uV simulated.

The flicker term hardly moves with the load, because it is integrated from 100 Hz and the load only moves its upper end, the loop's noise bandwidth. With the kit's NMOS flicker slope of 0.84,

    v_flicker^2 = 2 (1/beta)^2 (KF / (W1 L1)) (f_n^0.16 - 100^0.16) / 0.16

where f_n is the noise bandwidth, about pi/2 times the loop's crossover. The 2 pF run gives KF = 2.2e-10 V2 um2 at 1 Hz for one device (W1 L1 = 75 um2, f_n = 19 MHz), and the formula then predicts the fall from 217 to 202 uV at 6 pF, against 201 uV simulated. The 207 uV that the design review's fit left untouched by the load is this flicker term.

## Limits on the levers

The white term is kT/C noise of the load only while the loop's crossover may fall with it. The transfer phase is budgeted 30 loop time constants in its 480 ns, which needs a crossover of 9.95 MHz, and the loop bench reads 9.66 MHz at ss_cold and 9.95 MHz at ss_hot before any change (`signoff sim signoff/saptca.toml loop --corner C --samples 0`, extracted), so there is no room for more load. At a fixed crossover f_u the white term is

    v_white^2 = 2 (4kT/3) (1 + gm7/gm1) 2 pi f_u / (beta^2 gm1)

so only more gm1, a lower gm7/gm1 or a larger beta lowers it. gm1 is set by the tail current and the supply current row (0.40 mA at tt, 0.341 mA before the change) leaves 59 uA, at most 25 % more gm1 in weak inversion. The loads' headroom limits gm7/gm1, because a lower gm7 at the same current needs a larger Vdsat7, and the `load_headroom` row has 57 mV against its 30 mV at the crossing ss, 1.62 V, -40 C with passives low.

The flicker term falls with the input pair's area, but the pair's gate capacitance adds to the input network, so beta falls by about 5 % each time 75 um2 a side is added, and both terms rise by that much at the same crossover.

For 250 uV at ff_hot with the doubled pair's flicker (171 uV), the white term has to fall from 264 to 182 uV, under half its power, which needs about 2.1 times the gm1 at the same crossover and about 260 uA more tail current. Even a pair of four times the area (about 120 uV of flicker, beta near 0.09) leaves room for 219 uV of white noise at most, against about 280 uV at that beta, which needs about 1.6 times the gm1. Neither fits the supply current row, and more current would also cost the gain row at ff_hot, so the noise row is out of reach without easing a binding row.

## Attempts

Figures at 125 C from `signoff sim signoff/saptca.toml noise --corner C --samples 0`, and the gain, headroom and crossover from `ota_ac` and `loop` at the configuration's corners. The baseline and attempt 1 are given both extracted and as schematics (`--schematic`), attempts 2 and 3 as schematics only, because they were not kept.

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| before, extracted, noise | 324.3 uV | 304.6 uV | 304.6 uV | 347.5 uV |
| before, extracted, DC gain | 73.69 dB | 73.25 dB | 72.54 dB | 71.99 dB |
| before, extracted, loop crossover | 11.00 MHz | 9.66 MHz | 9.95 MHz | 12.21 MHz |
| before, schematic, noise | 327.5 uV | 307.6 uV | 307.6 uV | 351.0 uV |
| 1, extracted, noise | 294.2 uV | 276.8 uV | 276.8 uV | 314.8 uV |
| 1, extracted, DC gain | 75.07 dB | 74.41 dB | 73.88 dB | 73.63 dB |
| 1, extracted, loop crossover | 11.30 MHz | 9.84 MHz | 10.18 MHz | 12.64 MHz |
| 1, schematic, noise | 297.2 uV | 279.6 uV | 279.6 uV | 318.0 uV |
| 2, schematic, noise | 282.0 uV | 263.9 uV | 263.9 uV | 303.3 uV |
| 2, schematic, loop crossover | 10.27 MHz | 8.83 MHz | 9.14 MHz | 11.61 MHz |
| 3, schematic, noise | 294.0 uV | 276.8 uV | 276.8 uV | 314.3 uV |
| 3, schematic, `load_headroom` | 59.5 mV | 44.6 mV | 81.2 mV | 80.3 mV |
| 3, schematic, DC gain | 74.80 dB | 74.05 dB | 73.66 dB | 73.51 dB |

1. The input pair doubled in width, from 150/0.5 to 300/0.5 um a side (kept). The area halves the flicker power, and gm/Id rises from 20 to 22 with the same current, which lowers gm7/gm1 from 0.69 to 0.64 at tt and adds 1.2 to 1.6 dB of gain. At ff_hot the pair's flicker fell from 215.7 to 169.2 uV, where the area and beta's loss of about 5 % predict 160 uV, and the white term from 271.3 to 264.4 uV (extracted). The noise fell by 9 % at every corner and stays 27 to 65 uV over 250 uV.
2. Attempt 1 with a 0.5 pF MIM capacitor from each output to `vss` inside the OTA (not kept). The noise fell by a further 5 %, but the loop's crossover at ss_cold fell to 8.83 MHz, which leaves 26.6 time constants in the transfer phase against the 30 budgeted. The extracted loop of attempt 1 already reads 9.84 MHz there, so the budget leaves no room for such a capacitor.
3. Attempt 1 with the loads lengthened from 300/1 to 300/1.5 um a side, and the `vbp` replica with them, for a lower gm7/gm1 (not kept). The noise fell by 1 %, while M7's headroom fell by 22 to 37 mV, to 44.6 mV at ss_cold, and the same fall would leave about 36 mV against 30 mV at the crossing with passives low. The gain fell by 0.15 to 0.35 dB, likely because the replica holds M7's VSD where it was while its Vdsat rose, so M7 sits nearer the edge of saturation.

The gain row needed no attempt of its own, since attempt 1 meets it at every corner with 1.6 dB to spare. `noise` stays 44.8 uV over the stretch row at ff_hot, 314.8 uV extracted.

## What changed

M1 and M2 are four units of 150/0.5 um (ten fingers of 15 um) in place of 75/0.5 um, in the same common-centroid row with its dummies. The `vicm` replica in the bias (`xm1r`) doubled with them, to stay 3/16 of M1 at 22.5 uA, so `vicm` follows the pair's lower VGS and sits 33 mV lower at tt (841.7 mV). The sink of the `vbp` replica (`xmnc`, 18.75/0.5 um at 7.5 uA) now runs at exactly M1's current density. The extracted OTA's wiring capacitance rose from 917.6 fF (with the end dummies) to 973.1 fF, and each X node's from 52 to 71.5 fF.

## Binding rows after the change

All from `signoff sim signoff/saptca.toml BENCH --corner C --samples 0`, extracted OTA and CMFB, with `.options method=gear reltol=1e-4` in the transfer and offset benches.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| `transfer_error` | 1.0 % | 0.207 % | 0.144 % | 0.167 % | 0.463 % |
| `icm_shift` | 30 mV | 0.27 mV | 0.66 mV | 0.78 mV | 0.76 mV |
| `supply_current` | 0.40 mA | 0.339 mA | | | |
| `dc_gain` | 64 dB | 75.07 dB | 74.41 dB | 73.88 dB | 73.63 dB |
| `phase_margin` | 60 deg | 88.0 deg | 88.7 deg | 88.6 deg | 88.1 deg |
| `cm_phase_margin` | 60 deg | 83.0 deg | 75.3 deg | 78.0 deg | 84.4 deg |
| `output_noise`, 125 C | 400 uV | 294.2 uV | 276.8 uV | 276.8 uV | 314.8 uV |
| `bias_settle` | 5 us | 0 us | 0.49 us | 0 us | 0 us |
| `input_pair_headroom` | 30 mV | 89.8 mV | 76.7 mV | 107.2 mV | 108.9 mV |
| `load_headroom` | 30 mV | 88.0 mV | 66.5 mV | 112.5 mV | 117.6 mV |
| `input_cm_room` | 30 mV | 57.7 mV | 47.8 mV | 73.6 mV | 73.4 mV |
| `icm_phase_margin` | 60 deg | 89.5 deg | 90.3 deg | 90.2 deg | 89.1 deg |
| `auto_zero_phase_margin` | 45 deg | 56.0 deg | 57.3 deg | 56.2 deg | 51.3 deg |
| `output_common_mode` | 10 mV | 1.91 mV | 0.05 mV | 1.91 mV | 2.41 mV |
| `icmfb_output_low`, `icmfb_output_high` | 0.25 to 1.55 V | 0.89 to 0.92 V | 0.88 to 1.21 V | 0.87 to 1.20 V | 0.51 to 0.92 V |
| `ac_output_cm` | 20 mV | 0.23 mV | 0.13 mV | 0.13 mV | 0.33 mV |
| `loop_output_cm` | 20 mV | 0.23 mV | 0.13 mV | 0.13 mV | 0.32 mV |
| `noise_output_cm`, 125 C | 20 mV | 0.22 mV | 0.13 mV | 0.13 mV | 0.32 mV |
| `output_offset_sigma`, 30 samples | 8 mV | 6.04 mV | | | |
| `ready_time` | 19 to 20 us | 19.00 us | 19.00 us | 19.00 us | 19.00 us |
| `held_transfers` | none | 0 | 0 | 0 | 0 |
| `first_transfer_error` | 1 % | 0.27 % | 0.44 % | 0.25 % | 0.26 % |
| `model_agreement` | 0.25 pp | 0.063 pp | 0.044 pp | 0.070 pp | 0.160 pp |

Before the change `input_cm_room` read 51.5, 43.8, 64.1 and 63.0 mV, the loop's crossover at ss_cold 9.66 MHz, `cm_phase_margin` there 76.4 deg and `model_agreement` 0.125 pp at ff_hot. The model's agreement at ff_hot lost 0.035 pp, since the model takes the gain at the balanced operating point and the transistors' error at the swing ends moved less than that gain did. The model's time constant at ss_cold is 16.2 ns, 29.7 of them in the transfer phase. The assembled core's own gain (`signoff run signoff/saptca_core.toml --only spec`, `core_ac`) reads 73.6 to 75.0 dB at tt, ss_cold and ff_hot, and DRC and LVS of the core pass. The crossings of `signoff/saptca_crossings.toml` read 72.5 to 75.5 dB of gain (72.54 dB at ff, 1.62 V, 125 C with passives low), 57.8 mV of `load_headroom` at ss, 1.62 V, -40 C with passives low, and a transfer error of 0.10 to 0.42 %, every row met. The planted faults on the bias still fail their rows (`dc_gain` 17.0 dB at ff_hot with the `vbnc` resistor short, `bias_settle` 30 us at tt without start-up).

## Datasheet entries

Hand values from `signoff sim signoff/saptca_schematic.toml ota_op` (schematic) with CL = 3.1 pF, the extracted wiring on X (71.5 fF) for the non-dominant pole, and the measured entries from `ota_ac`, `ota_slew` and `noise` (extracted), all after the change.

| Entry | Hand formula | Hand, tt | Measured, tt | Hand, ff_hot | Measured, ff_hot |
|---|---|---|---|---|---|
| DC gain | gm1 ((gm3 + gmb3) ro3 ro1 \|\| (gm5 + gmb5) ro5 ro7) | 75.1 dB | 75.1 dB | 73.6 dB | 73.6 dB |
| unity-gain frequency | gm1 / (2 pi CL) | 125.5 MHz | 110.1 MHz | 145.3 MHz | 131.6 MHz |
| non-dominant pole | (gm3 + gmb3) / (2 pi Cx) | 454 MHz | 200 MHz | 541 MHz | 231 MHz |
| Y pole | gm5 / (2 pi Cy), with gmb5 | 158 MHz, 196 MHz | | 186 MHz, 232 MHz | |
| input noise, white, 125 C | sqrt(16 kT / (3 gm1) (1 + gm7/gm1)) | 4.4 nV/rtHz | 9.37 nV/rtHz at 1 MHz | 4.1 nV/rtHz | 9.07 nV/rtHz at 1 MHz |
| input capacitance | Cgg of M1 | 677 fF | 969 fF | 660 fF | 957 fF |
| slew rate, differential | Itail / CL | 72.9 V/us | 61.2 V/us | 108.0 V/us | 91.7 V/us |
| input offset sigma | sqrt(2) sqrt(AVTn^2 / (W1 L1) + (gm7/gm1)^2 AVTp^2 / (W7 L7)) | 0.49 mV | 0.62 mV | | |

| Value | tt | ff_hot |
|---|---|---|
| gm1, gds1 (each side) | 2445 uS, 73.4 uS | 2831 uS, 79.7 uS |
| gm3, gmb3, gds3 | 2101 uS, 416 uS, 12.6 uS | 2391 uS, 454 uS, 18.3 uS |
| gm5, gmb5, gds5 | 1674 uS, 407 uS, 5.05 uS | 1876 uS, 465 uS, 7.00 uS |
| gm7, gds7, gm7/gm1 | 1568 uS, 26.4 uS, 0.64 | 1748 uS, 26.1 uS, 0.62 |
| Cx, Cy (without wiring) | 811 fF, 1686 fF | 765 fF, 1605 fF |
| Itail | 226 uA | 335 uA |
| VGS1, Vdsat1 | 645 mV, 58 mV | 599 mV, 84 mV |

The offset's measured entry is the output sigma of 30 samples (`offset`, extracted, 6.04 mV) over a noise gain of 9.73, which Cin raised from 9.25, and the formula now takes W1 L1 = 150 um2. The noise bench's `in_noise_nv` is read at 1 MHz, where the pair's flicker and the loads still add to the white term, so it lies about twice above the formula. The input noise fell from 10.86 and 10.57 nV/rtHz. The non-dominant pole is read where the open-loop phase reaches -135 degrees, which the Y pole's pole and zero pull below (gm3 + gmb3)/Cx. Cx grew with the wider pair's drain junctions, so the pole moved from 259 to 200 MHz at tt, and the phase margin stays above 88 degrees. The input noise at 1 MHz from the schematic's `noise_pair` at ff_hot is 9.03 nV/rtHz, with the pair's share of the output noise power at 79.6 %.

## Met with an on-chip load

The attempts above held the loop's crossover at the 9.95 MHz that 30 time constants in the transfer phase asked for. A 0.05 % settling error needs only about 8, and slewing takes no part of the settling, so the crossover may fall to 3 MHz at ss_cold with the later converter's array attached. An on-chip MIM load of 5 pF on each output then lowers the white term, and `output_noise_stretch` is met at every corner, 236.7 uV at ff_hot in the CI run at commit d8a5bbd (note "On-chip output loads").
