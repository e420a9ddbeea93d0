# Capacitor leaf layout

`saptca_caps` (layout/saptca_caps.tcl) places its plates in two rows about one horizontal channel that carries both inputs:

    d  Ccn1 Cfn1 | Cfp1 Ccp1  d  Cip  Csp  d      row 1
       channel: inn | inp on the upper track, inp | inn on the lower
    d  Ccp2 Cfp2 | Cfn2 Ccn2  d  Cin  Csn  d      row 2

Each feedback and each cancellation pair is common-centroid about the centre of the array, and the array is mirror-symmetric, with inp and inn exchanged, about its vertical axis and the channel's axis. The drive and sense pairs stand in two columns east of the array, one plate above the channel and its partner below it. A ring of dummy plates on `vss` (2 um strips under and over every column, and three dummy columns) surrounds all of it, so every active plate has a plate on each side.

Every input plate taps on metal4 straight into the channel, and the sense plates reach it through their bottom-plate strips. The two tracks run between `vss` shields over a `vss` metal3 plane and cross once at the axis (inp on metal4, inn under it on metal3). At the east end they step down to metal2 pins at the heights of the OTA's input pins. At the west end both turn north in a 3.6 um strip along the west edge and reach the north edge on metal4 (inp at 1.1 um, inn at 1.9 um), where the switch leaf's reset gates sit in the channel. The bottom plates (`outp`, `outn`, `exn`, `o`) and `s` leave on metal2 under the plates, cross under the plane and join on metal1 under the north ring, so no output, `exn` or `s` wire lies beside or under an input track. The drive plates keep their `o` strips on their west side, away from the `s` riser (note "Input common-mode feedback sense coupling"). Each sense plate's top contact leaves from its outer end to a landing beyond the plate, and the riser that joins them runs under a `vss` metal3 line with a `vss` metal2 line on its west, so that `s` couples 0.054 fF to `o` (note "On-chip output loads").

The kit's MIM has 0.2 um of metal3 beyond its capm on three sides and 1.66 um on the side of its bottom-plate strip. Magic requires 1.34 um from a capm to any other metal3 (capm.11), so plates meet at 0.5 um where strip sides face each other and at 1.2 um elsewhere, and the `vss` metal3 line over the `s` riser, 0.42 um wide, stands 1.34 um from the capm of both the drive and the sense column, whose capm are 3.1 um apart. Every active plate keeps a 1.5 um stub of the generator's narrowest top contact (note "MIM top-plate contact in the extraction").

## Ports

The leaf is 128.93 by 58.22 um (7,506 um2). Coordinates are in um from its lower left corner.

| Port | Layer | Box | Edge |
|---|---|---|---|
| vss | metal1 | 0, 0 to 128.93, 1.0 | south |
| inp | metal2 | 128.53, 28.6 to 128.93, 29.0 | east |
| inn | metal2 | 128.53, 27.6 to 128.93, 28.0 | east |
| outp | metal2 | 45.04, 57.82 to 45.44, 58.22 | north |
| outn | metal2 | 47.86, 57.82 to 48.26, 58.22 | north |
| exn | metal2 | 9.22, 57.82 to 9.62, 58.22 | north |
| o | metal2 | 91.56, 57.82 to 91.96, 58.22 | north |
| s | metal2 | 110.8, 57.82 to 111.2, 58.22 | north |

The outer dummies' capm lies 0.5 um inside the west, south and north edges, so other metal3 must stay 0.84 um outside those edges. The east edge has no such limit.

## Results

From the CI run at commit 1c2710e, `signoff run signoff/saptca_caps.toml`, bench `caps_ratio` on the extracted leaf (the feedback mismatch is the row `cf_pair_mismatch`, at most 0.1 %):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cfp, Cfn (fF) | 999.69, 999.69 | 1128.72, 1128.72 | 878.59, 878.59 |
| Cf mismatch (%) | 0 | 0 | 0 |
| inp to outp, inn to outn (fF) | 0.007, 0.007 | 0.007, 0.007 | 0.007, 0.007 |
| Ccan p, n (fF) | 2001.34, 2001.34 | 2250.31, 2250.32 | 1766.26, 1766.26 |
| Ci p, n (fF) | 602.97, 602.97 | 679.57, 679.57 | 530.89, 530.89 |
| Cs p, n (fF) | 150.449, 150.446 | 171.388, 171.385 | 131.038, 131.034 |

On the schematic (`signoff sim signoff/saptca_caps.toml caps_ratio --corner tt --schematic`) the pairs read 998.15, 1999.9, 602.04 and 149.99 fF. With one half plate of Cfp removed from a copy of the netlist, the same bench reads a Cf mismatch of 50 % (`signoff sim` at tt on a copy of the configuration that names that netlist, schematic).

## Failed attempt

The first riser for `s` put its metal3 landing 0.3 um from the drive plate's bottom plate, which is wider than 3 um and needs 0.4 um (met3.3d in Magic's rules). The gap between the drive and sense columns was widened, and has since grown to 2.7 um for the `s` riser's distance from both capm edges.
