# Saptca

Saptca is a fully differential switched-capacitor charge amplifier for a differential capacitive pressure or acceleration sensor, built at transistor level in SKY130 on one 1.8 V rail. The sensor's common plate is driven by the excitation `vex`, and its two stators sit on the inputs of a telescopic cascode OTA with 1 pF feedback capacitors. Two 2 pF cancellation capacitors, driven by the inverted excitation `exn`, remove the sensor's nominal charge, so only the imbalance dC reaches the feedback capacitors and the output after a transfer is Vod = -dC * Vex / Cf. An auto-zeroed input common-mode feedback holds the inputs' common mode through the transfer, because the cancellation capacitors are on-chip MIM, up to 11.5 % away from the sensor's 2 pF, and any shift of the inputs is a gain error.

```
               vex, 0 to 0.9 V through 1 kOhm
                          |
            +-------------+-------------+
            |                           |
       Cs - dC/2                   Cs + dC/2          sensor, 2 pF arms
            |                           |
           inp                         inn            3 pF to ground each,
            |                           |             Ccan 2 pF from each to exn
     +------+---------------------------+------+
     |  saptca_core                            |      Cf 1 pF: inp to outn,
     |  telescopic OTA, switched-cap CMFB      |               inn to outp
     +------+---------------------------+------+
            |                           |
          outp                        outn            2 pF load each

     saptca_bias       beta multiplier and replicas: vbn, vbnc, vbpc, vbp, vicm
     saptca_switches   phase buffers, input reset to vicm, output short and
                       preset, exn to vcm in reset and down in transfer
     saptca_icmfb      senses inp and inn through 0.15 pF each against vcm and
                       drives them through 0.5 pF each, auto-zeroed in reset
```

The OTA's PMOS loads are high-swing cascode current sources whose gate bias comes from a replica with its load gate tied to the cascode drain. They are sized for gm7/gm1 near 0.7, which keeps the loads' share of noise and offset small. The reset phase (`ph1`) returns the inputs to their own reference `vicm`, shorts the outputs together and returns `exn` to `vcm`. The transfer phase (`ph2`) pulls `exn` down through a resistor whose time constant matches the excitation's, so both charges arrive together, and the input common-mode feedback returns the inputs' common mode to where the reset left it. The design's plan, its budgets and the faults found in it are in `doc/design_review.rst` and `doc/notes/`.

## Results

The figures are from the schematic (no layout is drawn yet). The OTA's DC gain comes from `signoff run signoff/saptca.toml`, and the rest from `signoff sim signoff/saptca.toml` of each bench at each corner, run after the input common-mode feedback took `vcm` as its reference. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high) and ff_hot (1.98 V, 125 C, low). The noise rows run at 125 C at every corner, and the mismatch row runs eight fixed-seed samples at tt.

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| Transfer error, dC of +-0.5 pF | at most 1.0 % | 0.18 % | 0.47 % | ff_hot | met |
| Transfer error, eight mismatch samples | at most 1.0 % | 0.16 % to 0.29 % | 0.29 % | tt sample 3 | met |
| Input common-mode shift in transfer | at most 30 mV | 0.55 mV | 1.06 mV | ss_hot | met |
| Supply current | at most 0.40 mA | 0.358 mA | | | met |
| OTA DC gain | at least 64 dB | 73.3 dB | 71.7 dB | ff_hot | met (stretch 72 dB missed at ff_hot) |
| Differential-loop phase margin | at least 60 deg | 88.5 deg | 88.5 deg | tt | met |
| Common-mode loop phase margin | at least 60 deg | 83.9 deg | 76.4 deg | ss_cold | met |
| Output noise, 100 Hz to 100 MHz at 125 C (estimate from .noise) | at most 400 uV | 325 uV | 348 uV | ff_hot | met (stretch 250 uV missed) |
| Bias settling after a 10 us ramp | at most 5 us | 0 us | 0.53 us | ss_cold | met |
| Input common-mode feedback phase margin, transfer (project row) | at least 60 deg | 90.3 deg | 90.1 deg | ff_hot | met |
| Input common-mode feedback at unity gain in reset (project row) | at least 45 deg | 57.7 deg | 52.9 deg | ff_hot | met |
| Input common-mode feedback output in transfer, low (project row) | at least 0.25 V | 0.88 V | 0.44 V | ff_hot | met |
| Input common-mode feedback output in transfer, high (project row) | at most 1.55 V | 0.92 V | 1.27 V | ss_cold | met |
| Switch resistance, 0.5 to 1.2 V (project row) | at most 5 kOhm | 0.90 kOhm | 3.6 kOhm | ss_cold | met |

The blocks' own benches and the transfer also run at six crossings of the specification's ranges (`signoff/saptca_crossings.toml`, schematic), where every row is met. There the transfer error is 0.08 % to 0.47 % and the phase margin in reset at least 49.9 degrees, at ss, 1.62 V, 125 C with resistors and capacitors low (`signoff sim`). The tightest OTA figures, from `signoff run`, are the DC gain, 70.6 dB at ss, 1.62 V, 125 C with resistors and capacitors low, and M7's headroom, 52 mV at ss, 1.62 V, -40 C with them low.

The transfer error comes mostly from the OTA's finite gain, about 0.2 % by hand at tt from the 73 dB gain and a feedback factor of 0.11, and from the input common-mode shift that the feedback leaves, about 0.06 % at tt. Without the feedback the shift was 24 to 26 mV at the capacitor corners and the error 2.5 % to 3.3 % (`doc/notes/capacitor-corner-transfer.md`). The sampled reset noise, about 225 uV rms on each output at 125 C by hand from sqrt(kT Ctot)/Cf with Ctot of 9.2 pF, does not appear in `.noise` and is not in the noise figure.

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints: the independent review of the input common-mode feedback, the drawn and extracted core, the real-number model, the sequencer and its flow, the datasheet and three of the four planted faults. The fourth, a start-up held off, is planted by `signoff run` and caught by the bias settling row.

## Tools

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with pytest, GNU make, and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the items in `signoff/pending` are still open.

Run the whole channel on transistors at one condition, and print its transfer figures:

    make sim CORNER=ss VDD=1.62 TEMP=-40

`CORNER` takes tt, ss or ff (ss and ff bring their high and low resistors and capacitors), `VDD` 1.62 to 1.98 and `TEMP` -40 to 125. The command exits non-zero when a row of the specification is missed at that condition. `make noise TEMP=125` prints the output noise, an estimate from `.noise`.

Run the tests (measurement unit tests, then `signoff run` on every configuration in `signoff/`: `saptca.toml` for the specification's rows and `saptca_crossings.toml` for the blocks' benches at the crossings of the specification's ranges):

    make check

`.ci/run` installs pytest and runs `make check`. The whole run took 97 s on 8 cores, and the slowest bench run, one `transfer` run of two 7 us transients, 29 s at tt.

## Files

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `saptca_ota`, `saptca_cmfb`, `saptca_core` (the two joined), `saptca_bias`, `saptca_switches`, `saptca_icmfb`, and the top level `saptca_channel` |
| `benches/` | ngspice decks: `transfer`, `ota_ac`, `loop`, `noise`, `startup`, `switches`, `icmfb_ac`, and `channel_open.spice`, the channel opened for loop breaking |
| `tools/measure.py` | The figures of every bench, from the tables that the decks write |
| `signoff/` | `saptca.toml`, the locked limits `saptca.limits.toml`, the crossing corners `saptca_crossings.toml`, and `pending` |
| `tests/` | Unit tests of the measurements and the make conditions, and their written inputs in `tests/cases/` |
| `doc/` | The review table and the notes on design failures |

## Channel ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | analog | OTA inputs, where the sensor's stators connect |
| `outp`, `outn` | analog | outputs, 0.9 V common mode, 2 pF load each |
| `vcm` | analog in | 0.9 V output common-mode reference |
| `ph1`, `ph2` | in | non-overlapping 1 MHz phases, reset and transfer, each high for 480 ns |
| `preset` | in | high for the first period after power-up, sets the outputs to `vcm` and the CMFB to its steady charge |
