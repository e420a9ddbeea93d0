# Input common-mode feedback settling at the slow corners

Figures are from the schematic, in `signoff sim signoff/saptca.toml` with the bench and corner named, and from development copies of `icmfb_ac`, `loop` and `transfer` with the sizes changed (not kept).

## Failure

Once the auto-zero gate had its isolating resistor (2 kOhm at the time) and the Miller capacitor had gone from 0.5 to 0.6 pF to win back the phase margin in reset, the transfer read an input common-mode shift of 1.42 mV at ss_cold and 1.82 mV at ss_hot (`transfer --samples 0`), against 1 mV for the whole residue. The transfer-phase loop crossed over at 1.07 MHz at ss_hot (`loop`).

## Cause

The sense node was still settling when the transfer was read, 470 ns after the excitation's edge. The disturbance at the edge is about 20 mV, and the loop's time constant at ss_hot was about 150 ns. The crossover is the amplifier's gain-bandwidth times the loop's feedback factor of about 0.047, which the drive and sense capacitors fix, so only the amplifier's gain-bandwidth could move. A further 0.35 mV comes from the amplifier's DC gain of 64 to 66 dB, which leaves about 1/80 of the 27 mV shift at the capacitor corners.

## Fix

The input pair went from 4/1 to 8/0.5 um, which raises gm1 at the same 15 uA. The isolating resistor went down to 1 kOhm and the Miller zero resistor up to 13 kOhm, which keep the auto-zero loop's phase margin at 52.9 degrees or more (`icmfb_ac`). The loop now crosses over at 1.45 to 2.0 MHz (`loop`), and the shift is 0.89 mV at ss_cold and 1.06 mV at ss_hot (`transfer`).

Two changes for more DC gain were tried and dropped. A second stage of 32/1 um beside an 8/1 um mirror gave 0.92 mV at ss_hot but left 41 degrees in reset at ff_hot. A mirror and second stage of L = 2 um gave 5 dB more gain and 16 to 29 degrees in reset.
