# Bias replica levels

Figures are from the schematic, in the bias block's development benches (not kept), which loaded the bias with the OTA.

## vicm moved by the reset charge

Each reset moves up to 0.5 pC from the inputs into `vicm`. With a 15 uA replica branch this raised `vicm` by 9 to 11 mV. The branch now carries 22.5 uA on a 8.8 kOhm tail resistor, and the shift is 6 to 8 mV, which the transfer bench's reset-to-transfer reading removes.

## Highest output and input-pair headroom at ss_hot

With the `vbpc` resistor at 29 kOhm, M7's VSD left the highest output at 1.159 V at ss_hot, below the 1.18 V the swing budget needs. At 27 kOhm it is 1.180 V. With the `vbnc` resistor 6 % shorter, X sat at 0.414 V at ss_hot and M1 kept only 44 mV out of triode with the input common mode 27 mV high. X is now 0.44 V there. Both levels are a replica current times a `res_high_po` resistor, so they rise with absolute temperature like the Vdsat they protect and do not move with the resistor corner.

## Longer sinks skewed the currents

The `vbp` and `vbpc` branches' current sinks were lengthened to 10/2 to cut mismatch, but they then carried 25 % more current than the 5/1 diode that they copy, because the model's length dependence does not scale. The CMFB then had to hold `vcmfb` 46 to 73 mV away from `vbn`. The sinks are exact copies of the diode again, and the PMOS mirror was lengthened instead (16/4), which cut the reference current's mismatch sigma from 2.75 % to 1.8 %.
