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

| View | Samples | Sigma | Range |
|---|---|---|---|
| OTA and CMFB extracted | 30 | 6.18 mV | -14.6 to 14.0 mV |
| schematic | 30 | 8.75 mV | -20.8 to 20.3 mV |
| OTA and CMFB extracted | 300 | 6.93 mV | -20.6 to 19.7 mV |
| schematic | 300 | 6.67 mV | -20.8 to 20.3 mV |

The 30-sample runs are `signoff sim ... offset --corner tt --samples 30`, the 300-sample runs the same with `--samples 300`, each run once. The two views draw different random numbers for the same seed, because their netlists differ, so their samples are not paired. The 30-sample schematic figure missed the 8 mV bound, and the 300-sample runs show it was the spread of a short run: both views agree within 4 % at 300 samples, 15 % above the estimate, which leaves out the cancellation capacitors, the cascodes and the switches. Only the 30-sample extracted run is judged in CI.

With the input pair doubled to 300/0.5 um a side (`doc/notes/noise-stretch.md`), W1 L1 is 150 um2 and the noise gain 9.73, so the same estimate gives 0.49 mV at the input and 4.8 mV at the output. The extracted OTA with its end dummies reads 6.04 mV over 30 samples at tt.
