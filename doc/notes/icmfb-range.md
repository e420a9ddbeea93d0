# Range of the input common-mode feedback's output

Figures are from `signoff sim signoff/saptca.toml transfer --samples 0`, with the OTA and the CMFB extracted, and `--at cs=...` for a sensor away from its nominal 2 pF arms.

## Failure

With the amplifier referenced to `vcm` and 0.5 pF of drive on each input, its output swung from 0.90 V down to 0.43 V at ff_hot, where the cancellation capacitors are 11.5 % low. That left 0.18 V of the 0.65 V below mid-rail (28 %), against 30 % asked of the range. A sensor 10 % above nominal at ff_hot drove the output to 0.08 V, where its sink leaves saturation, and the transfer read 0.83 % of error with 3.96 mV of input common-mode shift. A sensor 10 % below nominal at ss_cold took it up to 1.54 V with 4.13 mV of shift.

## Cause

The drive capacitors are small against the 9 pF on each input, so the output moves by about 18 times the shift that it corrects.

## Fix

Each drive capacitor is now 0.6 pF (17.2 um square), which divides the swing by 1.2 and lowers the transfer-phase feedback factor by about 1 %.

| Case | Output extreme | Shift | Error |
|---|---|---|---|
| ff_hot, nominal sensor | 0.51 V (40 % of the range left) | 0.85 mV | 0.47 % |
| ss_cold, nominal sensor | 1.21 V (52 % left) | 0.62 mV | 0.14 % |
| ff_hot, arms 10 % high | 0.18 V | 1.42 mV | 0.54 % |
| ss_cold, arms 10 % low | 1.47 V | 1.49 mV | 0.04 % |

The output noise at ff_hot and 125 C went from 345 to 348 uV, and the auto-zero loop's phase margin at ff_hot from 52.9 to 51.3 degrees. A sensor 10 % off nominal at the opposite capacitor corner still takes the amplifier to the end of its range, but the shift it leaves is under 1.5 mV.
