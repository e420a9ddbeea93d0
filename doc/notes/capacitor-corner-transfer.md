# Transfer error at the capacitor corners

## Failure

The transfer row is met at tt (0.20 %) but missed at ss_cold (2.48 %), ss_hot (2.50 %) and ff_hot (3.27 %), all from `signoff run signoff/saptca.toml` on the schematic. The error is negative at ff_hot and positive at the ss corners.

## Cause

The cancellation capacitors are MIM, 11.5 % above their nominal 2 pF at the ss corners and 11.5 % below at ff_hot, while the sensor's arms are exactly 2 pF. The charge `Ccan * 0.9 V` then no longer matches the sensor's, and the input common mode moves by dVi during the transfer (24 to 26 mV, `icm_shift_mv`). Each arm sees `Vex - dVi`, so the output is `-dC * (Vex - dVi) / Cf`, a gain error of dVi/Vex that the end-point slope keeps because it has the same sign at both ends of dC. From the measured shifts, dVi/Vex alone is +2.7 % at the ss corners and -2.9 % at ff_hot. The remaining -0.2 % to -0.4 % is mostly the OTA's finite gain, and has not been split further.

## Fix

An input common-mode feedback, `saptca_icmfb`, now holds the transfer-phase shift near 1 mV or less at every corner (attempt 3 below). The three attempts are recorded here.

## Attempt 1: auto-zeroed input common-mode feedback

A first input common-mode feedback was simulated in the channel, before the cascodes were widened, and not kept. A two-stage Miller amplifier (15 uA first stage, 30 uA second stage, 0.8 pF Miller capacitor) sensed the inputs through 0.15 pF on each and drove them through 0.5 pF on each. In reset a minimum low-threshold gate tied its output to its sense node, so the sense capacitors stored the pair's offset against `vcm`. From `transfer` on the schematic at the four corners:

| Corner | Transfer error | Input common-mode shift | Supply current |
|---|---|---|---|
| tt | 0.29 % | 0.06 mV | 0.357 mA |
| ss_cold | 1.21 % | 13.0 mV | 0.251 mA |
| ss_hot | 0.35 % | 6.7 mV | 0.380 mA |
| ff_hot | 0.87 % | 0.75 mV | 0.528 mA |

Three faults kept it from the row:
- The minimum auto-zero gate is nearly off at 0.9 V at ss_cold, so the output was still 17 mV from the sense node at the end of reset. A gate large enough to settle injects several femtocoulombs onto a 0.3 pF sense node, which is millivolts of input common mode. The sense capacitors, a dummy switch or a lower sense level must change with it.
- The loop through 0.5 pF in 9.5 pF has a feedback factor of 0.05, so with a 30 MHz amplifier it settles with a time constant of about 110 ns and was still moving when the transfer was read. A faster amplifier needs more second-stage current, and the supply current at tt was already 0.357 mA.
- At ff_hot 0.85 % of error remains with no input common-mode shift at all. There the OTA's gain across the transfer's output swing is about 1,500 (63.7 dB, from the input differential voltage 10 ns before `ph2` falls), against 2,600 at the balanced operating point in `ota_ac`. The row therefore also needs more OTA gain at the hot corners. The cascodes were widened afterwards for that reason, and 0.41 % remains there (`gain-at-swing-ends.md`).

The extra 0.65 pF on each input also lowers the feedback factor from 0.118 to 0.108, which would raise the output noise at 125 C by about 9 %, to about 365 uV at ff_hot. That figure is scaled from the `noise` run by the feedback factors and was not simulated.

## Attempt 2: reference at vbn

The second attempt keeps the structure of the first and mends its three faults:
- The input pair is low-threshold and its reference is `vbn` instead of `vcm`, so the sense node sits near 0.7 V, where an NMOS switch conducts well at every corner. The auto-zero switch is a 2/0.15 um low-threshold NMOS with a half-size dummy on the sense node, driven by the complement, which takes back most of the channel charge.
- The Miller capacitor is 0.5 pF with 10 kOhm in series, which puts its zero in the left half-plane near the second pole. With the switch's resistance in the loop, the first sizes (0.35 pF and 2.5 kOhm, a minimum switch) gave the amplifier only 20 to 26 degrees at unity gain in reset (`icmfb_ac`). It now has 58 to 67 degrees, and the transfer-phase loop has 89 degrees at 1.2 to 1.6 MHz (`loop`).
- The sense capacitors stay at 0.15 pF and the drive capacitors at 0.5 pF on each input, which lowers the feedback factor by about 7 % and raises the output noise at 125 C to 305 to 348 uV (`noise`).

From `signoff run` on the schematic:

| Corner | Transfer error | Input common-mode shift | Supply current |
|---|---|---|---|
| tt | 0.31 % | 0.96 mV | 0.355 mA |
| ss_cold | 0.19 % | 0.39 mV | 0.250 mA |
| ss_hot | 0.17 % | 0.67 mV | 0.377 mA |
| ff_hot | 0.48 % | 0.99 mV | 0.523 mA |

The eight mismatch samples at tt read 0.23 % to 0.31 %, and the six crossing corners of `signoff/saptca_crossings.toml` 0.20 % to 0.54 %. The amplifier's output must swing by up to 0.45 V from its auto-zero level, down to 0.21 V at ff_hot and up to 1.08 V at ss_cold (a copy of `transfer` that saved it, run once and not kept). The low end is close to its sink's saturation. The shift left at tt (0.96 mV, 0.1 % of gain error) is mostly the auto-zero switch's charge that the dummy does not take back.

## Attempt 3: reference at vcm

The third attempt is the one in the channel. Its amplifier compares `s` with `vcm`, so the auto-zero leaves its output within a few millivolts of 0.9 V and it has room to swing by 0.49 V either way. The changes that this needed are in their own notes:
- The mirror and the second stage are low-threshold PMOS, because a regular PMOS put the input pair at the edge of triode at ss_cold (`icmfb-mirror-threshold.md`).
- The auto-zero gate is a low-threshold transmission gate of 3/0.15 and 9/0.35 um, 2.7 kOhm at 0.9 V at ss_cold and 3.6 kOhm at worst over 0.5 to 1.2 V (`switches`). Its far end is isolated from the amplifier's output by 1 kOhm and 0.3 pF, so that its dummies can take back its charge at every corner (`auto-zero-charge.md`).
- The input pair is 8/0.5 um and the Miller capacitor 0.6 pF with 13 kOhm, for a faster transfer-phase loop with at least 52.9 degrees in reset (`icmfb-settling.md`).

From `signoff sim signoff/saptca.toml` with each bench at each corner, on the schematic:

| Corner | Transfer error | Input common-mode shift | Supply current | Amplifier output in transfer | Phase margin in reset | Transfer-phase loop |
|---|---|---|---|---|---|---|
| tt | 0.18 % | 0.55 mV | 0.358 mA | 0.88 to 0.92 V | 57.7 deg | 90.3 deg at 1.74 MHz |
| ss_cold | 0.11 % | 0.89 mV | 0.252 mA | 0.87 to 1.27 V | 59.1 deg | 90.9 deg at 1.45 MHz |
| ss_hot | 0.13 % | 1.06 mV | 0.382 mA | 0.86 to 1.26 V | 57.2 deg | 90.9 deg at 1.47 MHz |
| ff_hot | 0.47 % | 0.92 mV | 0.531 mA | 0.44 to 0.91 V | 52.9 deg | 90.1 deg at 2.00 MHz |

The eight mismatch samples at tt read 0.16 % to 0.29 %, and the six crossing corners of `signoff/saptca_crossings.toml` 0.08 % to 0.47 %, with shifts up to 1.32 mV (ff, 1.62 V, 125 C, capacitors high) and the amplifier's output between 0.42 and 1.28 V. At ss_hot the shift is 6 % above the 1 mV that was allocated to it: about 0.35 mV is the gate's charge, which is a little over its 0.3 mV, and the rest is the loop's, which is over its 0.5 mV.
