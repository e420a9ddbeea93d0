# Landing beside the far-end capacitors

The first drawn amplifier passed Magic's rules but failed the kit's KLayout deck in `signoff run signoff/saptca_icmfb.toml` with capm.2b_a: a MIM bottom plate needs 1.2 um to any other metal3. The via stack that takes the two far-end capacitors' bottom plates (`xcf1`, `xcf2`) down to the vss rail had its metal3 landing 0.42 um below the lower plate. The landing now sits over the rail and both capacitors moved up by 0.3 um, which leaves 1.42 um. The two capacitors also stand 1.2 um apart, since Magic's capm.11 wants 1.34 um between one capacitor's plate and the other's bottom metal3.
