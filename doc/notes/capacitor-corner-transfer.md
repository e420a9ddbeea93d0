# Transfer error at the capacitor corners

## Failure

The transfer row is met at tt (0.20 %) but missed at ss_cold (2.48 %), ss_hot (2.50 %) and ff_hot (3.27 %), all from `signoff run signoff/saptca.toml` on the schematic. The error is negative at ff_hot and positive at the ss corners.

## Cause

The cancellation capacitors are MIM, 11.5 % above their nominal 2 pF at the ss corners and 11.5 % below at ff_hot, while the sensor's arms are exactly 2 pF. The charge `Ccan * 0.9 V` then no longer matches the sensor's, and the input common mode moves by dVi during the transfer (24 to 26 mV, `icm_shift_mv`). Each arm sees `Vex - dVi`, so the output is `-dC * (Vex - dVi) / Cf`, a gain error of dVi/Vex that the end-point slope keeps because it has the same sign at both ends of dC. From the measured shifts, dVi/Vex alone is +2.7 % at the ss corners and -2.9 % at ff_hot. The remaining -0.2 % to -0.4 % is mostly the OTA's finite gain, and has not been split further.

## Fix

None yet. An input common-mode feedback must hold the transfer-phase shift within about 1 mV at every corner, for example an auxiliary amplifier that drives a small capacitor on each input and is auto-zeroed in reset so that its own offset does not appear as dVi. That changes the architecture and is listed in `signoff/pending` until it is built and reviewed.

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
