# MIM top-plate contact in the extraction

The first drawing of `saptca_caps` used the kit generator's MIM as it comes, with metal4 and its contact over the whole capm. Signoff's extraction then read every feedback and cancellation plate 4.4 to 4.8 % above the schematic (Cf 1044.1 fF against 998.15 fF at tt), the same on both sides, so the row `cf_pair_mismatch` still read 0. In the channel that is a 4.5 % gain error against the kit's Cf.

The cause is the extraction, not the plates. Magic places capm on a plane of its own and counts the metal4 over the bottom plate, and the fringe of its edges, as wiring between the two terminals (84 aF/um2 of overlap), although the capm between them shields the metal3 from the metal4. A lone 11.01 x 22.21 um plate extracted in Magic gained 22.8 fF with the full contact, 3.8 fF with the generator's narrowest stripe (`ccov 1`), and 0.36 fF with that stripe cut down to 1.5 um.

The active plates therefore keep the narrowest stripe, cut to 1.5 um at each end where a tap meets it (the sense plates keep 1.5 um in the middle, where `s` enters). Plates of one size share one generated cell, so the cut is made once for each cell. `signoff run signoff/saptca_caps.toml` then reads Cfp 999.69 fF at tt against 998.15 fF on the schematic (+0.15 %), and Ccan 2001.3 fF against 1999.9 fF. The dummies keep the generator's full contact, which only joins vss to vss.
