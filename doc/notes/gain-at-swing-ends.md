# OTA gain at the ends of the output swing

## Failure

At ff_hot the transfer error that was not due to the input common-mode shift came to -0.85 %, against -0.2 % to -0.4 % at the other corners. The OTA's DC gain in `ota_ac` was 68.3 dB there, at balanced outputs. A DC sweep of the differential input in a development copy of `ota_ac` (not kept) showed the incremental gain falling to 54 dB at a differential output of 0.5 V, which is where the transfer at dC = 0.5 pF ends, and to 57 dB at ss_hot.

## Cause

At the end of the transfer each output sits 0.25 V from 0.9 V. With X at 0.45 V at 125 C and M3's Vdsat at 0.175 V, the low output at 0.65 V left M3 no margin, and at ss_hot, 1.62 V, the high output left M5 only 32 mV. The cascodes' output resistance had collapsed before either device reached its Vdsat.

## Fix

M3 and M4 went from 50/1 to 150/1 um and M5 and M6 from 120/1 to 360/1 um, with their bias replicas scaled to keep the same current density. The same sweep now reads 65 dB at ff_hot and 67 dB at ss_hot at 0.5 V, and the error left at ff_hot without the shift is -0.41 %. The non-dominant pole fell from 342 to 443 MHz to 234 to 328 MHz (`ota_ac`), and the phase margin stays above 88 degrees. The area is larger, which the layout will have to carry.
