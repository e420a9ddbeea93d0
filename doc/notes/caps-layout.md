# Capacitor leaf layout

`saptca_caps` (layout/saptca_caps.tcl) places its plates in two rows about one horizontal channel that carries both inputs:

    d  Ccn1 Cfn1 | Cfp1 Ccp1  d  Cip  Csp  d      row 1
       channel: inn | inp on the upper track, inp | inn on the lower
    d  Ccp2 Cfp2 | Cfn2 Ccn2  d  Cin  Csn  d      row 2

Each feedback and each cancellation pair is common-centroid about the centre of the array, and the array is mirror-symmetric, with inp and inn exchanged, about both its vertical axis and the channel's axis. The sense and drive pairs stand in two columns east of the array, one plate above the channel and its partner mirrored below it. A ring of dummy plates on `vss` (2 um strips under and over every column, and three dummy columns) surrounds all of it, so every active plate has a plate on each side.

Every input plate taps on metal4 straight into the channel, and the sense plates reach it through their bottom-plate strips. The two tracks run between `vss` shields over a `vss` metal3 plane, cross once at the axis (inp on metal4, inn under it on metal3), step down near the east edge and end in metal2 pins at the heights of the OTA's input pins, so the leaf abuts the core's west edge. The bottom plates (`outp`, `outn`, `exn`, `o`) and `s` leave on metal2 under the plates, cross under the plane and join on metal1 under the north ring, so no output, `exn` or `s` wire lies beside or under an input track. This arrangement was chosen over a third row of sense and drive plates in the north, because that row would need the inputs carried past row 1 on risers and along a second channel.

The kit's MIM has 0.2 um of metal3 beyond its capm on three sides and 1.66 um on the side of its bottom-plate strip. Magic requires 1.34 um from a capm to any other metal3 (capm.11), so plates meet at 0.5 um where strip sides face each other and at 1.2 um elsewhere. The plates are flipped so that the feedback halves face each other with their strips at the axis, and no input capm edge faces a plate of the wrong output.

## Ports

The leaf is 124.63 by 58.22 um (7,256 um2). Coordinates are in um from its lower left corner.

| Port | Layer | Box | Edge |
|---|---|---|---|
| vss | metal1 | 0, 0 to 124.63, 1.0 | south |
| inp | metal2 | 124.23, 28.6 to 124.63, 29.0 | east |
| inn | metal2 | 124.23, 27.6 to 124.63, 28.0 | east |
| outp | metal2 | 41.44, 57.82 to 41.84, 58.22 | north |
| outn | metal2 | 44.26, 57.82 to 44.66, 58.22 | north |
| exn | metal2 | 5.62, 57.82 to 6.02, 58.22 | north |
| s | metal2 | 106.46, 57.82 to 106.86, 58.22 | north |
| o | metal2 | 104.7, 57.82 to 105.1, 58.22 | north |

The outer dummies' capm lies 0.5 um inside the west, south and north edges, so other metal3 must stay 0.84 um outside those edges. The east edge has no such limit.

## Results

From `signoff run signoff/saptca_caps.toml`, bench `caps_ratio` on the extracted leaf (the feedback mismatch is the row `cf_pair_mismatch`, at most 0.1 %):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cfp, Cfn (fF) | 1044.10, 1044.10 | 1173.13, 1173.13 | 922.99, 922.99 |
| Cf mismatch (%) | 0 | 0 | 0 |
| inp to outp, inn to outn (fF) | 0.017, 0.017 | 0.017, 0.017 | 0.017, 0.017 |
| Ccan p, n (fF) | 2088.05, 2088.05 | 2337.02, 2337.02 | 1852.97, 1852.97 |
| Ci p, n (fF) | 629.18, 629.18 | 705.79, 705.79 | 557.10, 557.10 |
| Cs p, n (fF) | 157.219, 157.216 | 178.158, 178.155 | 137.808, 137.805 |

On the schematic (`signoff sim signoff/saptca_caps.toml caps_ratio --corner tt --schematic`) the pairs read 998.15, 1999.9, 602.04 and 149.99 fF. With one half plate of Cfp removed from a copy of the netlist, the same bench reads a Cf mismatch of 50 % (`signoff sim` at tt on a copy of the configuration that names that netlist, schematic).

Magic's extraction puts capm on a plane of its own above every metal, so it counts the metal4 top plate over the metal3 bottom plate as wiring capacitance (84 aF/um2). Extracted alone in Magic (`extract all` and `ext2spice` on one generated plate), a kit MIM gains 22.8 fF as an 11.01 by 22.21 um half plate and 43.9 fF as a 22.21 um square, about 4.5 % of each plate. That term is the same on both sides of every pair and leaves the mismatch unchanged, but the extracted pairs read 4.4 % (Ccan) to 4.8 % (Cs) above the schematic. Beyond that term, the extraction couples each input to `exn` by 0.3 fF more than its two cancellation plates do alone, the same on both sides.

## Failed attempt

The first riser for `s` put its metal3 landing 0.3 um from the drive plate's bottom plate, which is wider than 3 um and needs 0.4 um (met3.3d in Magic's rules). The gap between the drive and sense columns was widened from 1.9 to 2.0 um and the landing moved 0.1 um east, which keeps it 1.4 um from the sense plate's capm.
