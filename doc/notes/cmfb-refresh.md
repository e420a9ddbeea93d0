# Slow CMFB convergence after preset

Figures are from the `transfer` bench on the schematic, whose tables give the output common mode of each period, unless a run is named.

With refresh capacitors of half the sense size, each period removes a third of the CMFB's error. After preset the output common mode was still moving by more than 2 mV a period until the sixth transfer at ss_cold, and until the fifth at ff_hot, so the transfer bench had to read its last allowed period. The refresh capacitors are now equal to the sense capacitors (100 fF), and each period halves the error. The bench then read the fifth period at ss_cold and the fourth at ff_hot, as it still does with the input common-mode feedback in the channel.

The error that remained after preset was four to five times the steady output common-mode offset that the CMFB leaves. Its cause, a tail that did not copy the bias unit's current, and its fix are in `cmfb-preset-residue.md`.

## Start from an empty CMFB

A copy of the `transfer` bench with `preset` held low and twelve periods, run once at tt, ss_cold and ff_hot and not kept, shows what the preset saves. The outputs start at a rail (output common mode 770 mV low at tt, 976 mV high at ff_hot), and the error halves each period, so the common mode moves by less than 2 mV a period only from the tenth transfer at ss_cold and the eleventh at tt and ff_hot. `Vod` comes within 1 % of its final value by the fourth transfer at ss_cold, the fifth at tt and the sixth at ff_hot.
