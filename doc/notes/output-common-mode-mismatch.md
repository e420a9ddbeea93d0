# Output common mode over the mismatch samples

## Failure

With every leaf extracted, the output common mode at the transfer's reading lay within 10 mV of `vcm` at every corner without mismatch, but over eight fixed-seed mismatch samples at ff_hot it read -10.55 to +6.00 mV (sigma 5.1 mV), one sample outside (`signoff sim signoff/saptca.toml transfer --corner ff_hot --samples 8`, at the commit that took the new limits). No row read it, because `output_common_mode` had no samples.

## Cause

The switched-capacitor CMFB settles with `vcmfb - vbn` equal to the output common mode's distance from `vcm`, and `vcmfb` moves until M0b's current makes up whatever the tail and the loads disagree by. The distance is therefore the current mismatch between the loads and the tail over gm0b. The same eight samples read the output common mode equally in the runs at +0.5 and -0.5 pF (within 0.5 mV), so the sense capacitors' mismatch, which would weigh the outputs' difference, is not the cause. On the schematic at ff_hot, eight samples read -7.35 to +7.70 mV (sigma 4.87 mV) with M0b at half the tail, and -5.15 to +5.19 mV (sigma 3.36 mV) with a copy that moved one of M0a's units onto `vcmfb`, 1.45 times less, as the ratio of gm0b predicts.

## Fix

M0b now carries three quarters of the tail. The tail row keeps its width and its order M0a M0b M0b M0a, with 4, 12, 12 and 4 fingers of 5/1 um where it had four units of 8, so it stays common-centroid and the total of 32 fingers, and with it the tail current at `vcmfb` equal to `vbn`, does not change. A row `output_common_mode_mismatch` now holds the output common mode within 10 mV over eight samples at tt and ff_hot, on the same runs as the locked mismatch row.

The CMFB's control gate carries 1.5 times M0b's gate capacitance, so over the eight samples at ff_hot the output common mode now takes four to eight periods after preset to settle within 0.2 mV a period, against two to seven before. The common-mode loop's phase margin fell by 1.3 to 3.0 degrees, to 72.7 deg at ss_cold.

## Runs

Every leaf extracted (`signoff sim signoff/saptca.toml transfer --corner ff_hot --samples 8` and `loop --corner tt,ss_cold,ss_hot,ff_hot`), before the output loads and the held far end were added:

| Figure | M0b half the tail | M0b three quarters |
|---|---|---|
| `ocm_mv`, eight samples at ff_hot | -10.55 to +6.00 mV, sigma 5.1 | -4.31 to +4.53 mV, sigma 3.33 |
| `error_pct`, eight samples at ff_hot | 0.79 to 0.95 % | 0.75 to 0.83 % |
| `cm_pm_deg` at tt, ss_cold, ss_hot, ff_hot | 83.1, 75.3, 78.1, 84.5 deg | 81.4, 72.7, 75.1, 83.2 deg |
| `dc_gain_db` at tt and ff_hot | 75.1, 73.6 dB | 75.1, 73.6 dB |

The mismatch transfer at ff_hot in the first column ran with the phases straight, the second with the sequencer's cells in the path.
