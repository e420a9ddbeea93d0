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
          outp                        outn            5 pF on-chip load each,
                                                      and 2 pF off-chip

     saptca_bias       beta multiplier and replicas: vbn, vbnc, vbpc, vbp, vicm
     saptca_switches   phase buffers, input reset to vicm, output short and
                       preset, exn to vcm in reset and down in transfer
     saptca_icmfb      senses inp and inn through 0.15 pF each against vcm and
                       drives them through 0.6 pF each, auto-zeroed in reset
     saptca_caps       Cf and Ccan pairs, and the sense and drive pairs of
                       saptca_icmfb
     saptca_loads      5 pF MIM load on each output
```

![The drawn channel, 256.2 by 233.8 um: the capacitor leaf at the lower left with the core to its right, the switches, the input common-mode feedback amplifier and the bias stacked above the capacitor leaf, and the output loads above the core](doc/saptca_channel.png)

The OTA's PMOS loads are high-swing cascode current sources whose gate bias comes from a replica with its load gate tied to the cascode drain. They are sized for gm7/gm1 near 0.65 against an input pair of 300/0.5 um a side, which keeps the loads' share of noise and offset small. The reset phase (`ph1`) returns the inputs to their own reference `vicm`, shorts the outputs together and returns `exn` to `vcm`. The transfer phase (`ph2`) pulls `exn` down through a resistor whose time constant matches the excitation's, starting on the edge of `xfer` itself, so both charges arrive together, and the input common-mode feedback returns the inputs' common mode to where the reset left it. The design's plan, its budgets and the faults found in it are in `doc/design_review.rst` and `doc/notes/`.

## Results

The extracted figures come from the CI run of `signoff run signoff/saptca.toml` at commit b2a3ad0, in which every leaf (the OTA, the CMFB, the bias, the switches, the input common-mode feedback amplifier and the capacitor leaf) is simulated from its extracted layout (capacitance only), with the channel's joins as the loads in `benches/channel_joins.spice`. The schematic figures come from one `signoff run` of a copy of that configuration without the layout keys and the planted faults, at commit 8ed457b, whose circuits b2a3ad0 keeps. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high) and ff_hot (1.98 V, 125 C, low). The noise rows run at 125 C at every corner, and the mismatch rows at tt. Every transient bench resolves its switch and clock edges (gear integration at a relative tolerance of 1e-4), and halving its step moves no figure by more than a tenth of its margin (`doc/notes/step-convergence.md`, last run on copies of the decks of the CI run at commit 1c2710e, every leaf extracted).

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| Transfer error, dC of +-0.5 pF | at most 1.0 % | 0.19 % | 0.47 % (ff_hot) | 0.16 % | 0.87 % (ff_hot) | met |
| Transfer error, eight mismatch samples | at most 1.0 % | 0.17 to 0.28 % | 0.28 % | 0.10 to 0.24 % | 0.24 % | met |
| Input common-mode shift in transfer | at most 30 mV | 0.32 mV | 1.10 mV (ss_hot) | 0.52 mV | 4.50 mV (ff_hot) | met |
| Input common-mode peak in transfer (project row) | at most 30 mV | 12.3 mV | 21.6 mV (ff_hot) | 12.4 mV | 21.7 mV (ff_hot) | met |
| Supply current | at most 0.40 mA | 0.339 mA | | 0.339 mA | | met |
| OTA DC gain | at least 64 dB | 75.1 dB | 73.7 dB (ff_hot) | 75.1 dB | 73.6 dB (ff_hot) | met, stretch 72 dB met |
| Differential-loop phase margin | at least 60 deg | 88.1 deg | 88.1 deg (tt) | 88.1 deg | 88.1 deg (tt) | met |
| Common-mode loop phase margin | at least 60 deg | 83.1 deg | 75.6 deg (ss_cold) | 83.1 deg | 75.3 deg (ss_cold) | met |
| Output noise, 100 Hz to 100 MHz at 125 C (estimate from .noise) | at most 400 uV | 296.5 uV | 318.1 uV (ff_hot) | 293.0 uV | 314.4 uV (ff_hot) | met, stretch 250 uV missed |
| Bias settling after a 10 us ramp | at most 5 us | 0 us | 0.42 us (ss_cold) | 0 us | 0.40 us (ss_cold) | met |
| Output common mode after preset, settled within 0.2 mV a period (project row) | within 10 mV | -0.3 mV | 1.6 mV (ff_hot) | 0.3 mV | 1.7 mV (ss_hot) | met |
| Input common-mode feedback output in transfer (project rows) | 0.25 to 1.55 V | 0.90 to 0.91 V | 0.51 to 1.21 V | 0.89 to 0.91 V | 0.57 to 1.17 V | met |
| Input common-mode feedback phase margin, transfer (project row) | at least 60 deg | 89.2 deg | 88.9 deg (ff_hot) | 96.8 deg | 96.0 deg (ss_hot) | met |
| Input common-mode feedback at unity gain in reset (project row) | at least 45 deg | 58.8 deg | 53.9 deg (ff_hot) | 56.4 deg | 51.7 deg (ff_hot) | met |
| Untrimmed output offset, sigma of 30 samples (project row) | at most 8 mV | 6.96 mV | | 6.00 mV | | met |
| Power-up, `ready` with `rst_n` at 10.25 us (project row) | 19 to 20 us | 19.00 us | 19.00 us | 19.00 us | 19.00 us | met |
| Power-up, transfers before `ready` (project row) | none | 0 | 0 | 0 | 0 | met |
| Power-up, first transfer after `ready`, dC of +0.5 pF, offset included (project row) | at most 1 % | 0.20 % | 0.40 % (ss_cold) | 0.11 % | 0.71 % (ff_hot) | met |
| Model against transistors, transfer error difference | at most 0.25 pp | 0.058 pp | 0.152 pp (ff_hot) | 0.106 pp | 0.113 pp (ss_cold) | met |
| Sequencer testbench around the model, failed checks | 0 | | | 0 | | met (logic, no corner) |
| Sequencer reset test, outputs unknown after reset | 0 | | | 0 | | met (logic, no corner) |
| Sequencer flow: violations, worst setup and hold slack, slow and fast corners with a 5 % derate | 0, at least 0 ns, at least 0 ns | | | 0, 17.36 ns, 0.20 ns | | met (routed) |

The drawn leaves' own rows, each on the leaf alone in its configuration of kind analog, in the same CI run:

| Leaf | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| `saptca_caps` | Cf pair mismatch, `cf_pair_mismatch` | at most 0.1 % | 0 % | 0 % | 0 % | 7,506 um2 |
| `saptca_bias` | settling after a 10 us ramp, `bias_leaf_settle` | at most 5 us | 0.16 us | 0.35 us | 0.06 us | 13,104 um2 |
| `saptca_switches` | worst on-resistance, `switch_leaf_resistance` | at most 5 kOhm | 0.90 kOhm | 3.61 kOhm | 0.56 kOhm | 1,680 um2 |
| `saptca_icmfb` | auto-zero phase margin, `icmfb_leaf_phase_margin` | at least 45 deg | 57.2 deg | 51.1 deg | 51.3 deg | 1,804 um2 |
| `saptca_core` | open-loop gain, `core_dc_gain` | at least 64 dB | 75.0 dB | 74.4 dB | 73.6 dB | 11,204 um2 |

The assembled channel, 256.23 by 233.80 um (59,907 um2), passes DRC in Magic and KLayout and LVS in netgen in `signoff/saptca_channel.toml`, and its transfer with the whole channel extracted flat reads -0.1646 % at tt, +0.2110 % at ss_cold and -0.8731 % at ff_hot (signed), against -0.1621 %, +0.2116 % and -0.8698 % with the leaves extracted one by one, so the two agree within 0.004 points and the joins carry nothing that the leaves and their estimated loads miss. `make pex` prints the two side by side at tt and ff_hot.

With the drawn channel the transfer error at the capacitor corners grows by 0.1 to 0.4 points, because the input common-mode feedback leaves 3.7 to 4.5 mV of the input common-mode step uncorrected. The amplifier's auto-zero gate couples its sense node `s` to its far end by 2.7 fF, 1.5 fF of it the gate's own source to drain capacitance, and the far end follows the amplifier's output, which moves by about 0.3 V to correct the step when the capacitors are low or high. The capacitor leaf's share of that coupling was cut from 2.2 to 0.5 fF. The rest stays, and the transfer holds at 0.87 % at worst (note "Input common-mode feedback sense coupling"). The transfer error otherwise comes mostly from the OTA's finite gain at the swing ends, about 0.22 % at ff_hot from the balanced gain of 73.6 dB and a feedback factor near 0.097 with the capacitors low. The untrimmed offset's Pelgrom estimate is 4.8 mV at the output (`doc/notes/offset-samples.md`). The sampled reset noise, about 231 uV rms on each output at 125 C by hand from sqrt(kT Ctot)/Cf with Ctot of 9.73 pF, does not appear in `.noise` and is not in the noise figure.

The blocks' own benches and the transfer also run at seven crossings of the specification's ranges in `signoff/saptca_crossings.toml`, every leaf extracted, where every row is met in the same CI run. The transfer error there is 0.16 % to 0.87 % (ff, 1.62 V, 125 C), the input common-mode shift 4.25 mV at worst, `icm_peak` up to 21.8 mV, and the tightest block figures are the DC gain, 72.6 dB at ff, 1.62 V, 125 C with passives low, M7's headroom, 57.9 mV at ss, 1.62 V, -40 C with passives low, and the input common-mode feedback's margin at unity gain, 49.0 deg there. That margin read 44.9 deg before the amplifier's Miller capacitor was widened (note "Zero resistor of the drawn amplifier").

The power-up bench (`benches/powerup.sp`) ramps the supply from 0 over 10 us, with the clocks, `vcm` and the excitation scaled by the ramp, and raises `rst_n` at 10.25 us. The sequencer's routed netlist from the flow, typed out as kit cells (`make seq-spice`), drives the channel's `rst`, `xfer` and `preset` from its transistor netlists. At every corner `preset` falls at 17.0 us, `ready` rises at 19.0 us with no transfer before it, and the first transfer, read 470 ns after `xfer` rises, lies within 0.02 to 0.71 % of -dC Vex / Cf, the offset included. The figures come from the CI run at commit b2a3ad0, with every leaf extracted, where each power-up run took 312 to 335 s. The output common mode of the first transfer after `ready` sits a few mV high, because the excitation keeps running through the held reset and lifts `vicm` in each `ph2` half, where the CMFB refreshes, and the third transfer after `ready` is back within 2 mV (`doc/notes/held-reset-common-mode.md`, with the OTA and the CMFB extracted and the earlier input pair).

The datasheet, with each of the OTA's measured entries beside its hand formula and the noise estimates side by side, is `doc/datasheet.rst`.

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints: the converter with its self-test, which is not built yet. The output noise's stretch row of 250 uV, which read 275.0 to 314.4 uV extracted after three recorded attempts (`doc/notes/noise-stretch.md`), reads 198.7 to 236.7 uV with the on-chip loads of 5 pF on each output (`doc/notes/output-load.md`). The five planted faults are a start-up injector left off the mirror in the bias's netlist and layout alike, caught by the bias settling row, a resistor of the `vbnc` replica drawn a tenth of its length, caught by the OTA's gain row, an input gate of the OTA's layout dropped onto the wrong input, caught by LVS of the core, a half plate of Cf left off `inp` in the capacitor leaf's layout, caught by its LVS, and a preset held for seven periods in place of six, caught by the sequencer's testbench.

## Model

`model/saptca_model.sv` is a real-number model of the channel for Verilator, which stands in for the transistors in logic simulation around the sequencer.

| Port | Direction | Description |
|---|---|---|
| `rst` | in | reset phase, the outputs shorted (vod is 0) |
| `xfer` | in | transfer phase |
| `preset` | in | acts as `rst` while high |
| `dc` | in, real | sensor imbalance in farads (+0.5e-12 gives about -0.45 V) |
| `vod` | out, real | outp less outn, in volts |

During a transfer vod moves towards

    Vod = -dC * (Vex - dVi) / Cf' / (1 + 1 / (A * beta))
    beta = Cf' / (Cf' + Cs + Ccan + Cp + Cin + Csense + Cdrive)
    Cf' = Cf + (C(inp,outn) + C(inn,outp) - C(inp,outp) - C(inn,outn)) / 2

as a single pole at the differential loop's crossover fc, with the time constant 1/(2 pi fc). Its rate is limited to Itail / (CL + Cf' (1 - beta)), with the whole tail current steered to one side, and it is clipped at the output range. Between the phases vod holds. The parameters are read from the file named by the plusarg `+params=PATH`, one `name value` pair a line in SI units. The model stops with `$fatal` when the plusarg, the file or a parameter is missing, or when a line is not a name and a number. Lines that begin with `#` are skipped. `model/saptca_tt.params` holds the parameters of one run of the model bench at tt, for logic simulation.

| Parameter | Meaning | Source |
|---|---|---|
| `gain` | A, the OTA's DC gain at the balanced operating point | `ota_ac`, `dc_gain_db` |
| `cin` | Cin, the OTA's input capacitance | `ota_ac`, `cin_ff` |
| `tail_current` | Itail | `ota_ac`, `itail_ua` (the core's own supply current) |
| `output_range` | largest Vod, where a cascode's drain reaches its source, 2 min(Y - vcm, vcm - X) | `ota_ac`, `x_mv` and `y_mv` |
| `crossover` | fc | `loop`, `loop_ugf_mhz` |
| `icm_shift` | dVi, signed, the mean of the two runs, which is what the end-point slope sees | `transfer`, `icm_shift_mean_mv` |
| `cf`, `ccan`, `cicm_sense`, `cicm_drive` | the kit's MIM capacitors at the corner, 1, 2, 0.15 and 0.6 pF nominal, Cf and Ccan each as the capacitor leaf's two plates | `sw_cap_mim_ca` and `sw_cap_mim_dw`, as `cf_kit` in `channel_bench.spice` |
| `c_inp_outn`, `c_inp_outp`, `c_inn_outp`, `c_inn_outn` | the wiring capacitance from the inputs to the outputs in the OTA and the capacitor leaf | the extracted `saptca_ota` and `saptca_caps` in `$SIGNOFF_NETLIST` |
| `cs`, `cpad`, `vex` | 2 pF, 3 pF and 0.9 V | the transfer bench's sensor, pads and excitation |
| `cload` | the transfer bench's 2 pF and the on-chip load, 5 pF nominal | the bench, and `cl`, the kit's MIM at the corner as the loads leaf's four plates |

The `model` bench of `signoff/saptca.toml` (`tools/model_bench.py`) runs `ota_ac`, `loop` and `transfer` at the run's corner with every leaf extracted (its note names them), writes the parameters, builds the model with its testbench `model/saptca_model_tb.sv`, and compares the two transfer errors, each the end-point slope at dC of +-0.5 pF against -Vex/Cf of the kit. The testbench drives `rst`, `xfer` and `preset` with the transfer bench's phases and reads vod 10 ns before `xfer` falls in the first settled period. `agreement_pp` is the difference of the signed errors, and the row `model_agreement` holds it to 0.25 points. The bench exits non-zero when a simulation, the build or the model fails.

| Corner | Model error | Transistor error, extracted | agreement_pp | Bench time |
|---|---|---|---|---|
| tt | -0.268 % | -0.162 % | 0.106 pp | 122 s |
| ss_cold | +0.099 % | +0.212 % | 0.113 pp | 119 s |
| ss_hot | +0.093 % | +0.176 % | 0.084 pp | 116 s |
| ff_hot | -0.891 % | -0.870 % | 0.021 pp | 113 s |

These come from the CI run at commit b2a3ad0, each bench on one thread of a machine running eight. The model reads the error 0.02 to 0.11 points more negative than the transistors. It takes dVi, 0.5 to 4.5 mV, from the transfer bench, which carries the input common-mode feedback's residue at the capacitor corners into both. It takes the OTA's gain at the balanced operating point, while the transistors lose gain as the outputs swing 0.20 to 0.25 V each way, which is not modelled. The extracted coupling from the inputs to the outputs nets 1.54 fF on Cf, mostly the capacitor leaf's top-plate stubs over their own bottom plates, about 0.15 points, and the model and the transistors carry it alike. With the OTA and the CMFB alone extracted (CI run at commit f912cf5) the model read 0.04 to 0.16 points smaller than the transistors.

`make tempsweep` runs the model bench at tt and 1.8 V at fifteen temperatures from -40 to 125 C and writes the model's error at each to `doc/tempsweep.csv`, with the failure in place of `ok` where a run fails. At commit f912cf5 it reads -0.143 to -0.168 %, lowest near 40 C, and neighbouring temperatures differ by 0.010 points at most. The steps of up to 0.08 points that it once showed came from the default time step, which resolved the auto-zero's gate chain out of order in alternate periods (`doc/notes/icmfb-alternation.md`).

With the planted fault `tests/faults/vbnc_resistor_short.patch`, which draws the resistor under the `vbnc` replica a tenth of its length, the OTA's gain falls to 16.5 to 17.2 dB at every corner in the CI run at commit b2a3ad0, which `dc_gain` catches. With `tests/faults/no_startup.patch` the bias settles only after 6.0 to 30 us. At commit 2daa661, with the narrower input pair, the model bench read -89 % from the model and -54 % from the transistors at tt under it, so `model_agreement` fails as well, because a single pole at the 81 kHz crossover that `loop` then measures is far from settled when vod is read.

## Layout

Every leaf is drawn by a short Magic Tcl script in `layout/` from the kit's device generators, and the procedures that the scripts share (boxes, vias, taps, a generator device placed by its centre, multi-finger units, pins, and Magic's DRC count with the gds write that ends each script) are in `layout/draw.tcl`, with the single-finger transistors and inverter columns of the switch and amplifier scripts in `layout/fets.tcl`. `saptca_core.tcl` places the OTA and the CMFB and draws only their joins, and `saptca_channel.tcl` places the core and the five other leaves and draws only the joins between them. Each leaf is judged alone by a configuration of kind analog (DRC in Magic and KLayout, LVS in netgen, and one row on a bench that holds the leaf alone), and `signoff/saptca_channel.toml` judges the assembled channel.

| Leaf | Size, um | Matching | Row on the leaf alone |
|---|---|---|---|
| `saptca_ota` | 75.2 x 106.65 | tail halves interdigitated M0a M0b M0b M0a, the input pair a common-centroid row M1 M2 M2 M1, cascodes and loads interdigitated the same way, a one-finger dummy of the row's size at each end of every row, each row in its own ring of taps | with the CMFB in `saptca_core.toml` |
| `saptca_cmfb` | 25.85 x 36.0 | the four capacitors one column of equal plates with the sense pair in the middle, the switches a mirror-symmetric array | with the OTA in `saptca_core.toml` |
| `saptca_caps` | 128.93 x 58.22 | two rows `Ccn1 Cfn1 Cfp1 Ccp1` over `Ccp2 Cfp2 Cfn2 Ccn2`, so that the Cf pair and the Ccan pair share one centroid, the drive and sense pairs one plate above and one below the input channel, a ring of dummy plates on vss round it all, the inputs on metal4 between vss shields over a vss metal3 plane, crossed once at the axis, bottom plates on the outputs, `exn` and `o` | `cf_pair_mismatch`, Cf pair from the currents at 1 MHz |
| `saptca_bias` | 126.0 x 104.0 | the mirror units in one row with dummies, `xr1` the middle stripe of three with the outer two on vss, each replica in a group with the device it copies, in the same orientation | `bias_leaf_settle`, settling after a 10 us ramp with the channel's gate loads |
| `saptca_switches` | 70.0 x 24.0 | the input reset gates mirrored about the cell's axis with the output short on it and the preset gates mirrored outside them, the `exn` driver on the west flank and the phase buffers on the east | `switch_leaf_resistance`, worst on-resistance from 0.5 to 1.2 V |
| `saptca_icmfb` | 78.445 x 23.0 | the input pair interdigitated `xa1a xa2a xa2b xa1b` between dummies, the mirror and the bias units each in a row with end dummies, the auto-zero gate beside its dummy, the zero resistor folded under the Miller capacitor | `icmfb_leaf_phase_margin`, auto-zero loop at unity gain |
| `saptca_loads` | 104.46 x 71.2 | the two loads in a cross-quad of eight 21.2 by 29.1 um plates, `outp` upper west and lower east, in a ring of dummy plates on vss, the tracks crossed once at the axis | `load_pair_mismatch`, the two loads from the currents at 1 MHz |

Every MIM plate of the capacitor leaf keeps only a 1.5 um stub of the generator's narrowest top contact, because Magic counts metal4 over the bottom plate as wiring between the plate's own terminals (note "MIM top-plate contact in the extraction"). Cf and Ccan are each two plates, so that each pair can share a centroid.

In the channel the capacitor leaf's input pins face the OTA's across a 12 um gap at the same heights, so the two input nets are straight metal2 lines of equal length with nothing beside them. Both inputs also turn north in a strip along the capacitor leaf's west edge to the switches' reset gates, and reach the channel's own input pins on the south edge in the gap. The outputs, the CMFB's phases and `vcm` cross over the OTA in one metal4 bundle at 59 to 68 um, above its cascode rows and clear of its input rows, with a vss line between the outputs and the phases. The bias lines come down the gap to the OTA's west pins on metal3, `vbn` goes down the core's own gap to its riser, and no clock, `exn` or excitation line runs beside an input. The output loads stand above the core, and their joins come down the core's east side on metal3 to the output lines. The input common-mode feedback's `o` crosses its `s` once, on metal4 over a `vss` metal3 plate that covers the whole `s` line (note "On-chip output loads"). Two joins failed LVS in the first drawing (note "Joins of the drawn channel").

The channel's own estimated loads for the joins stand in `benches/channel_joins.spice`: each net's capacitance in the flat extraction of the drawn channel less the leaves' own extractions, plus the 0.03 fF from `sense` to `icmo`, which the input common-mode feedback feeds straight back. The benches of `signoff/saptca.toml` add them to the leaves extracted one by one, and the flat channel's bench (`benches/transfer_flat.sp`) sets them to zero.

The figures below come from the CI run at commit b2a3ad0 and from `signoff extract` of each configuration at that commit, except the loads leaf's, the joins' loads and the coupling from `s` to `o`, which come from `signoff extract` with the output loads in place (note "On-chip output loads").

| Figure | Value | Source |
|---|---|---|
| channel area | 256.23 by 233.80 um, 59,907 um2 | `signoff/saptca_channel.toml` |
| leaf areas | core 11,204, capacitor leaf 7,506, bias 13,104, switches 1,680, amplifier 1,804, loads 7,406 um2 | each leaf's configuration |
| wiring capacitance | channel 3049 fF, core 1098 fF, capacitor leaf 318 fF, bias 931 fF, switches 217 fF, amplifier 187 fF | `wiring_fF` of each configuration |
| added by the channel's joins | 60.0 fF on outp, 49.4 fF on outn, 6.5 and 6.6 fF on the inputs, 26.8 fF on `vbn`, 33 fF on each CMFB phase | flat channel less the leaves, `benches/channel_joins.spice` |
| Cf pair, extracted, at tt | 999.7 fF each against 998.2 fF on the schematic | `caps_ratio` |
| inputs to the wrong output, capacitor leaf | 0.007 fF each | `caps_ratio` |
| `s` to `o`, and `s` to the auto-zero gate's far end | 0.11 fF and 2.68 fF | `build/extracted/saptca_channel.spice` |

`signoff/saptca_core.toml` judges the assembled core and holds the planted layout fault `tests/faults/ota_input_gate.patch`, which puts one unit of M1 on the `inn` track and is caught by LVS. `signoff/saptca_caps.toml` holds `tests/faults/caps_half_open.patch`, which leaves one half plate of Cfp off `inp` and is caught by the capacitor leaf's LVS.

## Sequencer

`rtl/saptca_seq.sv` gates the channel's reset and transfer phases after power-up. It counts ph1 periods from the release of `rst_n`, holds `rst` high and `xfer` low for eight of them with `preset` high over the first six, and then passes `ph1` to `rst` and `ph2` to `xfer` and raises `ready`. While `rst_n` is low, `rst` and `preset` are high and `ready` is low. `rst_n` must rise only once the supply is at its final value, because the six preset periods are what covers the bias settling (5 us at most). `ready` changes only on a rising edge of ph1, while ph1 is high and ph2 low, so neither gated phase can glitch.

| Port | Direction | Description |
|---|---|---|
| `ph1`, `ph2` | in | the channel's phases, ph1 being the only register clock |
| `rst_n` | in | asynchronous reset, active low |
| `rst` | out | the channel's reset phase, high through the hold, then ph1 |
| `xfer` | out | the channel's transfer phase, low through the hold, then ph2 |
| `preset` | out | high while `rst_n` is low and over the first six periods after it rises |
| `ready` | out | high once the phases are passed |

The testbench `tb/saptca_seq_tb.sv` runs the sequencer around the real-number model `model/saptca_model.sv` in Verilator (`tools/logic_bench.sh`, row `logic_bench`). It releases `rst_n` twice, once during ph2 and once during ph1 after a reset in mid-transfer, and counts the preset and hold periods after each release. It checks every edge of `rst`, `xfer` and `ready` against the phases, and reads the model's output 470 ns into each reset and transfer at dC of -0.5, -0.2, 0, +0.3, +0.5, +0.1 and -0.05 pF, where it must lie within 1 % of -dC Vex / Cf or 2 mV, whichever is larger. The model's parameters come from `model/saptca_tt.params`, the model bench's parameters from one run at tt, unless `SAPTCA_MODEL_PARAMS` names another file. The reset test `tb/saptca_seq_reset_tb.sv` runs in Icarus (`tools/reset_test.sh`, row `logic_reset`). It starts the phases and `rst_n` unknown, pulls `rst_n` low with the phases running, and counts the outputs that are unknown or floating at any phase edge from then on.

`tools/flow.sh` (`make flow`) takes the sequencer through the stock OpenROAD-flow-scripts flow on sky130hd in `build/flow`, with the configuration and constraints in `flow/`, and prints the violations and the worst slack over its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries with a 5 % derate. The constraints give every output 20 ns from the phase edge that moves it, which is the phases' gap. `rst_n` is not timed, because after its release only the count's lowest bit has a next value unlike its reset value, so a release on a ph1 edge delays the count by one period at most and a metastable bit has a whole period to settle. The stock flow redefines the clock without its 480 ns high time after global routing, so `flow/constraints.tcl` reads the constraints again there, after the clock tree and before the final timing. The flow leaves the sequencer's gate netlist of kit cells in `build/flow/results/sky130hd/saptca_seq/base/6_final.v`.

| Figure | Value | Source |
|---|---|---|
| outputs unknown after reset | 0 | `signoff sim signoff/saptca.toml reset_test` |
| cells of the gate netlist | 41, of them 6 flip-flops | `build/flow/.../6_final.v` |
| routing, antenna, slew, capacitance and fanout violations | 0 | `signoff sim signoff/saptca.toml flow` |
| worst setup slack, slow and fast | 17.36 and 18.98 ns | same run |
| worst hold slack, slow and fast | 1.06 and 0.20 ns | same run |

The table's figures come from the runs that landed the sequencer. Its RTL and flow have not changed since, and the CI run at commit f912cf5 reads the same worst figures: no violation, 17.36 ns of setup slack and 0.20 ns of hold slack.

## Tools

The project needs ngspice, Magic, netgen, KLayout, Yosys (with its built-in `read_slang`), Verilator 5.046, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with pytest and matplotlib, GNU make, and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Every configuration now ends in SIGNOFF PASS, and `signoff/pending` holds the parts not built yet, which CI prints.

Run the whole channel on transistors at one condition, and print its transfer figures:

    make sim CORNER=ss VDD=1.62 TEMP=-40

`CORNER` takes tt, ss or ff (ss and ff bring their high and low resistors and capacitors), `VDD` 1.62 to 1.98 and `TEMP` -40 to 125. The command exits non-zero when a row of the specification is missed at that condition. `make noise TEMP=125` prints the output noise, an estimate from `.noise`.

Compare the model with the transistors, and record the model's error over temperature:

    make model-check CORNER=ff
    make tempsweep

`make model-check` runs the configuration's corner (tt, ss_cold or ff_hot) as it stands, unless `VDD` or `TEMP` is given on the command line, prints the two transfer errors and their difference, and exits non-zero when `model_agreement` is missed.

Draw the channel, check every drawn cell and extract the channel:

    make layout drc lvs pex

`make layout` writes `build/gds/` for the seven leaves, the core and the channel. `make drc` and `make lvs` run those checks of every configuration of kind analog (the five new leaves, the core and the channel), and `make pex` extracts the whole channel flat and prints the transfer at tt and ff_hot with the flat channel beside the leaves extracted one by one (`tools/pex_compare.py`), failing when the two differ by more than 0.05 points. `make png` redraws `doc/saptca_core.png` and `doc/saptca_channel.png` with KLayout's Python module (`$PYTHON_EXE`).

Run the sequencer's testbench and reset test, or take it through the flow and name its gate netlist:

    make logic
    make flow

`make seq-spice` types the flow's routed netlist (`build/flow/results/sky130hd/saptca_seq/base/6_final.v`, running the flow first where it is missing) out as `build/seq/saptca_seq.spice`, which the power-up bench includes. `make seq-spice SEQ_NETLIST=build/seq/saptca_seq.v` takes the plain Yosys synthesis of `rtl/saptca_seq.sv` into sky130_fd_sc_hd cells instead, and the spice is typed out again whenever `SEQ_NETLIST` changes. Both read `ready` at 19.0 us at ff_hot in `signoff sim signoff/saptca.toml powerup --corner ff_hot` at commit 7e04363, OTA and CMFB extracted (note "Routed sequencer at ff_hot"). The bench instantiates the kit's cells by name, and `signoff` supplies their transistor netlists from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/`, so they are neither listed in the configuration nor included in the deck.

`make plots` draws the datasheet's plots into `doc/` from recorded runs, and installs matplotlib with pip where it is missing. Each plot has a caption beside it (the `.txt` of the same name) that names the run and its conditions.

| Plot | Target | Source |
|---|---|---|
| `doc/output_noise.png` | `plot-noise` | `noise.dat` of a noise run (`NOISE_RUN`, by default `signoff sim signoff/saptca.toml noise --corner ff_hot`) |
| `doc/loop_gain.png` | `plot-loop` | `loop_dm.dat` of a loop run (`LOOP_RUN`, by default `signoff sim signoff/saptca.toml loop --corner tt`) |
| `doc/transfer_temperature.png` | `plot-temperature` | `doc/tempsweep.csv` from the model and the rows `transfer_error` of a run's `spec/values.csv` (`TRANSFER_VALUES`) |

Run the tests (unit tests of the measurements, plots and netlist conversion, the layouts and the sequencer's netlist, then `signoff run` on every configuration in `signoff/`):

    make check

| Configuration | Kind | What it judges |
|---|---|---|
| `saptca.toml` | models | the specification's rows and the project's, with every leaf extracted, and the sequencer's testbench, reset test and flow |
| `saptca_crossings.toml` | models | the blocks' benches and the transfer at seven crossings of the specification's ranges, every leaf extracted |
| `saptca_schematic.toml` | models | figures that read device parameters by name (`ota_op`, the input pair's noise share, and `startup_current`, the start-up branch's current, which no row reads and which runs only by `signoff sim`), and the noise on the schematic |
| `saptca_channel.toml` | analog | the assembled channel's DRC and LVS, and its transfer extracted flat at tt, ss_cold and ff_hot |
| `saptca_core.toml` | analog | the assembled core's DRC, LVS and gain, and the OTA's layout fault |
| `saptca_caps.toml`, `saptca_bias.toml`, `saptca_switches.toml`, `saptca_icmfb.toml`, `saptca_loads.toml` | analog | each new leaf's DRC, LVS and one row on the leaf alone, and the capacitor leaf's layout fault |

`.ci/run` installs pytest, runs the first command above (`make sim CORNER=ss VDD=1.62 TEMP=-40`) as a new user would on a fresh clone, and then `make check`. The whole run at commit b2a3ad0 took 1198 s on 8 cores, in a clean clone with an empty home, and ended in SIGNOFF PASS for every configuration, of which `signoff run signoff/saptca.toml` took 713 s for its rows and 27 s for its faults. The slowest bench runs are the power-up bench's, 312 to 335 s each, then the model bench, 113 to 122 s at each corner, and the transfer's two 11 us transients, about 99 s with every leaf extracted, the flat channel's as long. Every transient bench runs with gear integration at a relative tolerance of 1e-4, which resolves the switch and clock edges (note "Time step of the transient benches"). The sequencer's flow takes about 50 s on two threads, and runs twice, once for the power-up bench's netlist and once as the `flow` bench.

## Files

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `saptca_ota` and `saptca_cmfb` (split into their drawn units), `saptca_core` (the two joined), `saptca_bias`, `saptca_switches`, `saptca_icmfb`, `saptca_caps`, `saptca_loads`, and the top level `saptca_channel`, which holds leaves only |
| `layout/` | Magic Tcl scripts of every leaf, the core and the channel, and the procedures they share (`draw.tcl`, `fets.tcl`) |
| `rtl/` | The sequencer `saptca_seq` |
| `tb/` | The sequencer's Verilator testbench around the model and its Icarus reset test |
| `flow/` | The sequencer's OpenROAD-flow-scripts configuration, constraints and step scripts |
| `model/` | The real-number model `saptca_model.sv`, the testbench that reads its transfer error, and the parameters of a tt run |
| `benches/` | ngspice decks: `transfer`, `transfer_flat`, `offset`, `ota_ac`, `ota_op`, `loop`, `loop_array` (the loop with the later converter's array on the outputs), `noise`, `noise_pair`, `startup`, `startup_current`, `switches`, `icmfb_ac`, `core_ac`, `powerup`, the leaves' own `caps_ratio`, `bias_settle`, `switches_leaf`, `icmfb_leaf` and `loads_ratio`, and the shared circuits they include (`channel_bench.spice`, `channel_joins.spice`, `transfer_run.spice`, `startup_bench.spice`, `ota_bench.spice`, `noise_bench.spice`, and `channel_open.spice`, the channel opened for loop breaking) |
| `tools/` | `measure.py`, the figures of every bench from the tables that the decks write, `model_bench.py`, the model bench, `tempsweep.py`, the model over temperature, `layout_png.py`, the core's and the channel's pictures, `pex_compare.py`, the flat channel against the leaves, `netlist_spice.py`, which types a gate netlist of kit cells out as SPICE, `plots.py`, the datasheet's plots, the sequencer's bench scripts `logic_bench.sh`, `reset_test.sh` and `flow.sh`, and `flow_figures.py`, the flow's figures from its reports |
| `signoff/` | the ten configurations, the locked limits `saptca.limits.toml`, and `pending` |
| `tests/` | Unit tests of the measurements, the make conditions, the plots and the sequencer's scripts, their written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The review table, the notes on design failures, the model's error over temperature (`tempsweep.csv`), the core's and the channel's pictures, and the datasheet's plots with their captions |

## Channel ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | analog | OTA inputs, where the sensor's stators connect |
| `outp`, `outn` | analog | outputs, 0.9 V common mode, 5 pF on-chip load each, 2 pF off-chip in the benches |
| `vcm` | analog in | 0.9 V output common-mode reference |
| `ph1`, `ph2` | in | non-overlapping 1 MHz phases, reset and transfer, each high for 480 ns, which run the CMFB |
| `rst`, `xfer` | in | reset and transfer of the input, output and `exn` switches and the input common-mode feedback's auto-zero, from the sequencer: `ph1` and `ph2` once `ready`, and held in reset before |
| `preset` | in | high after power-up until the bias has settled (six periods after `rst_n` in the sequencer), sets the outputs to `vcm` and the CMFB to its steady charge |
