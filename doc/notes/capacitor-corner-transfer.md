# Transfer error at the capacitor corners

## Failure

The transfer row is met at tt (0.24 %) but missed at ss_cold (2.49 %), ss_hot (2.38 %) and ff_hot (3.70 %), all from `signoff run signoff/saptca.toml` on the schematic. The error is negative at ff_hot and positive at the ss corners.

## Cause

The cancellation capacitors are MIM, 11.5 % above their nominal 2 pF at the ss corners and 11.5 % below at ff_hot, while the sensor's arms are exactly 2 pF. The charge `Ccan * 0.9 V` then no longer matches the sensor's, and the input common mode moves by dVi during the transfer (24 to 26 mV, `icm_shift_mv`). Each arm sees `Vex - dVi`, so the output is `-dC * (Vex - dVi) / Cf`, a gain error of dVi/Vex that the end-point slope keeps because it has the same sign at both ends of dC. From the measured shifts, dVi/Vex alone is +2.7 % at the ss corners and -2.9 % at ff_hot. The remaining -0.3 % to -0.8 % is mostly the OTA's finite gain, and has not been split further.

## Fix

None yet. An input common-mode feedback must hold the transfer-phase shift within about 1 mV at every corner, for example an auxiliary amplifier that drives a small capacitor on each input and is auto-zeroed in reset so that its own offset does not appear as dVi. That changes the architecture and is listed in `signoff/pending` until it is built and reviewed.
