# Switch resistance at ss_cold

The first figure is from the switch block's development bench on the schematic (not kept), the rest from the project's `switches` bench.

The first transmission gates, 2/2 um, measured 12.1 kOhm passing 0.9 V at ss_cold. There the low-threshold NMOS has 0.72 V of gate drive against a threshold raised by 0.9 V of source-to-bulk voltage, so it is nearly off and the PMOS has to carry the signal. A sweep of the passed voltage also showed a dead zone from 0.75 to 0.85 V where both devices are weak, and a 2/8 um gate still reached 4.8 kOhm there. Every gate is now an NMOS of 3/0.15 um beside a PMOS of 9/0.35 um, which stays under 3.7 kOhm from 0.5 to 1.2 V at every corner (the `switches` bench and the row `switch_resistance`).

# Opening order of the reset switches

With one gate net for every reset switch, the switches passing 0.9 V (the output short and `exn` to `vcm`) crossed their threshold before the input switches passing 0.65 V. The OTA could then slew the unshorted outputs onto `Cf` while its inputs were still held. The short and the `exn` switch now take their gates four inverter stages later, two of them long-channel, so they open 0.5 to 0.9 ns after the inputs float.
