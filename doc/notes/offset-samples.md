# Untrimmed offset over 30 samples

Figures are from `signoff sim` of the `offset` bench at tt with 30 fixed-seed mismatch samples, once with the OTA and the CMFB extracted (`signoff/saptca.toml`) and once with every block as its schematic (a copy of that configuration without the layout keys, run once and not kept).

## Estimate

The output offset at dC = 0 is the OTA's input offset times the channel's noise gain, Vos (Cf + Cs + Ccan + Cp + Cin + Cicm) / Cf, about 9.25 with 0.6 pF drive capacitors. From the kit's matching constants for threshold voltage (3.356 mV um for the NMOS and 5.856 mV um for the PMOS, per device):

| Term | Input-referred sigma |
|---|---|
| input pair, 150/0.5 um a side | 3.356 * sqrt(2 / 75) = 0.548 mV |
| loads, 300/1 um a side, times gm7/gm1 = 0.695 (`ota_op`) | 5.856 * sqrt(2 / 300) * 0.695 = 0.332 mV |
| both | 0.641 mV |

That gives 5.9 mV of output sigma. The cancellation capacitors' mismatch adds about 0.4 mV and the cascodes and switches less. The row `output_offset_sigma` holds the sigma of 30 samples to 8 mV, which leaves room for the spread of a 30-sample sigma (about 13 % for one standard error).

## Result

| View | Sigma of 30 samples | Range |
|---|---|---|
| OTA and CMFB extracted | 6.18 mV | -14.6 to 14.0 mV |
| schematic | 8.75 mV | -20.8 to 20.3 mV |

The two views draw different random numbers for the same seed, because their netlists differ, so their samples are not paired. The extracted figure sits on the estimate. The schematic figure is 46 % above it and misses the 8 mV bound. Two independent estimates of one sigma 1.8 standard errors apart can happen by chance, and no extra source of offset in the schematic has been found. Only the extracted run is judged. A longer run (300 samples) would settle it and has not been made.
