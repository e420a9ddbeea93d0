# Output common mode, schematic against extracted CMFB

The figures come from `signoff sim signoff/saptca_crossings.toml transfer --corner ff_hot_low_supply --samples 0`, with `--schematic` where the table says so, at ff, 1.62 V, 125 C with passives low. The transfer bench ran for 11 us (ten transfer periods after the preset period). The runs with other solver settings, and with one leaf extracted and the other on its schematic, used copies of the bench and of the configuration that differed only there (not kept). The runs marked "before" had the exn drive of commit 9a9f723, and the others the drive of commit 19001da. The output common mode is given from `vcm`, in the first period and in the tenth.

## Failure

On the schematic the output common mode read 11.8 mV in the first transfer period and fell only to 9.95 mV by the sixth, against the 10 mV of `output_common_mode`. The extracted OTA and CMFB read 2.7 mV at the same crossing. The case was listed as `crossing_ocm_schematic` in `signoff/pending`.

## Attempt 1: the netlists

`signoff extract signoff/saptca.toml saptca_cmfb` gives the schematic's 22 transistors with the same sizes, and junction areas within 1.5 % of the schematic's (0.1218 against 0.12 um2). It adds 114 capacitances, the largest 5.0 fF from `vcmfb` to each output (beside the 100 fF sense capacitors), 5.0 fF across each refresh capacitor, 2 to 3.3 fF from the floating plates and `vcmfb` to ground, 2.0 fF from `vcmfb` to `vbn`, and under 0.3 fF from each clock to `vcmfb`. The loads are symmetric between the two sides. In the steady state the refresh and sense capacitors hold the same voltage, and the steady output common mode is the offset of `vcmfb` from `vbn` that the OTA's tail needs. The plates' loads then share charge only in proportion to that offset of a few millivolts, at a ratio of a few percent. Only the clocks' feedthrough remains, 0.1 fF net from `p2` and `p2b`, a fraction of a millivolt on `vcmfb` against its 0.43 pF gate load. Nothing in the netlists accounts for 7 mV.

## Attempt 2: the time step

The bench then ran with the simulator's defaults, the trapezoidal method at a relative tolerance of 1e-3. The same schematic run with tighter settings:

| Netlists | Solver | Positive run, periods 1 and 10 | Negative run, periods 1 and 10 |
|---|---|---|---|
| schematic, before | trapezoidal, reltol 1e-3 | 11.84, 9.90 mV | |
| schematic, before | trapezoidal, reltol 1e-4 | 11.46, 3.64 mV | 11.37, 3.72 mV |
| schematic, before | gear, reltol 1e-4 | 11.50, 3.79 mV | |
| extracted, before | gear, reltol 1e-4 | 8.71, 3.51 mV | |
| schematic | trapezoidal, reltol 1e-3 | 11.69, 4.92 mV | 13.03, 9.78 mV |
| schematic | gear, reltol 1e-4 | 11.49, 3.79 mV | |
| schematic | gear, reltol 1e-5 | 11.46, 3.69 mV | 11.47, 3.69 mV |
| extracted | gear, reltol 1e-4 | 8.73, 3.57 mV | |

With the tolerance at 1e-4, either method, the schematic halves its error each period as the CMFB should, and settles at 3.7 to 3.8 mV, within 0.3 mV of the extracted leaves. A tenfold tighter tolerance moves it by 0.1 mV. At the default tolerance the schematic's common mode stalls on a plateau near 9.8 mV, and the two runs, which differ only in the sign of dC, land 4.9 mV apart.

## Attempt 3: one leaf at a time

At the default tolerance, with one leaf extracted and the other on its schematic:

| Netlists | Positive run, periods 1 to 10 | Negative run, periods 1 to 10 |
|---|---|---|
| CMFB extracted, OTA schematic | 11.69 8.88 5.80 5.24 4.73 4.53 4.46 4.42 4.40 4.40 | 12.76 10.65 5.10 5.72 5.71 5.73 5.70 5.73 5.70 5.73 |
| OTA extracted, CMFB schematic | 6.38 7.45 3.79 2.00 0.98 0.31 -0.02 -0.17 -0.29 -0.36 | 8.04 8.45 8.60 8.20 8.50 4.83 3.09 2.09 1.57 1.31 |
| both schematic | 11.69 10.30 9.60 9.24 9.06 8.97 8.92 7.37 8.00 4.92 | 13.03 11.44 10.61 10.19 9.98 9.88 9.83 9.80 9.79 9.78 |

The common mode steps up and down between periods and plateaus at levels that change with the netlist and with the sign of dC, which no circuit does. The default steps span the CMFB's switch edges, and the charge that each `p2` phase moves onto `vcmfb` then depends on where the steps fall, so the loop stops correcting at an arbitrary level. The extracted netlist's few femtofarads slow its nodes enough that its figure landed nearer, but it moved too (2.7 mV then, 3.5 mV resolved).

## Outcome

The difference was a time-step artefact of the bench, not of the schematic, so the schematic gets no estimated loads. The transfer bench resolves its edges with `.options method=gear reltol=1e-4`, and reads the output common mode once it moves by under 0.2 mV a period. On the schematic with those settings the crossings read, for `ocm_mv`:

| Crossing | Schematic | Extracted |
|---|---|---|
| tt | 1.01 mV | 2.23 mV |
| ss_cold_passives_low | -0.39 mV | 3.36 mV |
| ss_cold_high_supply | -0.54 mV | 1.56 mV |
| ss_hot_passives_low | 1.22 mV | 4.04 mV |
| ff_hot_low_supply | 3.94 mV | 3.72 mV |
| ff_hot_low_supply_passives_high | 3.45 mV | 2.78 mV |
| ff_cold | 2.23 mV | 1.73 mV |

Every figure is within the 10 mV of `output_common_mode`, so `crossing_ocm_schematic` was removed from `signoff/pending`. The two views still differ by up to 3.8 mV, at ss, -40 C with passives low, which was not traced further.
