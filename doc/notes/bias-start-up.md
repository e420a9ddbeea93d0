# Start-up of the bias

Figures are from the schematic, in the bias block's development benches (not kept) unless a bench of the project is named.

## Pull-up left running

The first start-up pull-up had its gate on `vss` and left 0.54 uA in the start-up branch, 7 % of the 7.5 uA reference. Its gate now goes to `vbn`, so it weakens as soon as the multiplier runs. The `startup` bench reads 0.5 % at tt and 1.7 % at ff_hot.

## Start node pulled below ground

Two long pull-ups in series, tried next to cut that current further, left their middle node at -2.5 V and the start node at -0.35 V during the ramp at ss_cold. The model takes the channel charge of a long PMOS from whichever terminal floats, and the start node had almost no other capacitance, so start-up waited until the pull-up recovered. A single pull-up with a 0.2 pF MIM capacitor from `vdd` makes the start node follow the supply, and the injector acts as soon as the mirror can conduct.
