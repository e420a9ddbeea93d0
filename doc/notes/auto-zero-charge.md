# Charge of the auto-zero gate

Figures are from the schematic. The transfer figures come from `signoff sim signoff/saptca.toml transfer --samples 0` at each corner. The charge steps come from development copies of `transfer` stopped after the first reset edge, run at the four corners with the dummy sizes as parameters (not kept). The charge step is the sense node's step from 479 to 484 ns less 0.9 times the inputs' common-mode step, which removes what the input switches put on the inputs.

## Failure

The auto-zero gate became a low-threshold transmission gate of 3/0.15 and 9/0.35 um, the size of the other mid-rail switches, with half-size dummies on `s` (1.5/0.15 and 4.5/0.35 um). At tt the sense node stepped by -3.1 mV as the gate opened, and the transfer read a shift of 4.44 mV and an error of 0.73 %, against 0.31 % with the old NMOS gate. The loop returns `s` to its stored level, so each femtocoulomb left on `s` moves the inputs by about 3.3 mV through the 0.3 pF of sense capacitance.

## Cause

Half-size dummies assume that the gate's channel charge splits evenly between its two ends. The gate's far end was the amplifier's output, loaded by the 1 pF of drive capacitors, against about 0.33 pF on `s`, so the split depended on how fast each device left conduction, which differs from corner to corner. A linear fit to runs over the dummy sizes found no pair that kept the sense node's step under 1.8 mV at all four corners.

## Fix

- 1 kOhm (`xri`) and 0.3 pF (`xcf1`, `xcf2`) now sit between the gate and the amplifier's output, so both ends of the gate see about the same capacitance for the length of the edge.
- The gate's drivers are four times larger, for edges of about 0.2 ns.
- Each dummy turns on after the device that it compensates has turned off, so the NMOS dummy takes its gate from a third inverter.
- The dummies were sized for the least charge step over the corners, 1.75/0.15 and 4.3/0.35 um.

The charge step is now +0.23, +0.25, +0.33 and -0.31 mV at tt, ss_cold, ss_hot and ff_hot, about 0.35 mV of input common mode at worst, which is just above its 0.3 mV allocation. The resistor cost about 6 degrees in `icmfb_ac`, and 2 kOhm cost 12 degrees for a match no better.
