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
                       preset, exn to vcm in reset and down in transfer from
                       the edge of ph2, enabled by ready
     saptca_icmfb      senses inp and inn through 0.15 pF each against vcm and
                       drives them through 0.6 pF each, auto-zeroed in reset
                       through a series-shunt-series gate
     saptca_caps       Cf and Ccan pairs, and the sense and drive pairs of
                       saptca_icmfb
     saptca_loads      5 pF MIM load on each output
     saptca_seq        sequencer: holds the reset after power-up, then passes
                       ph1 and ph2 to rst and xfer and raises ready
```

![The drawn channel, 256.2 by 233.8 um: the capacitor leaf at the lower left with the core to its right, the switches, the input common-mode feedback amplifier and the bias stacked above the capacitor leaf, and the output loads above the core](doc/saptca_channel.png)

The reset phase (`ph1`) returns the inputs to their own reference `vicm`, shorts the outputs together and returns `exn` to `vcm`. The transfer phase (`ph2`) pulls `exn` down through a resistor whose time constant matches the excitation's, starting on the edge of `ph2` itself, so both charges arrive together, and the input common-mode feedback returns the inputs' common mode to where the reset left it. The datasheet (`doc/datasheet.rst`) describes the design, its hand formulas, the model, the sequencer and the layout, and the review table (`doc/design_review.rst`) and the notes (`doc/notes/`) keep the faults found and how each was fixed.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | analog | OTA inputs, where the sensor's stators connect |
| `outp`, `outn` | analog | outputs, 0.9 V common mode, 5 pF on-chip load each, 2 pF off-chip in the benches |
| `vcm` | analog in | 0.9 V output common-mode reference |
| `ph1`, `ph2` | in | non-overlapping 1 MHz phases, reset and transfer, each high for 480 ns, which run the CMFB and time `exn`'s fall |
| `rst`, `xfer` | in | reset and transfer of the input, output and `exn` switches and the input common-mode feedback's auto-zero, from the sequencer: `ph1` and `ph2` once `ready`, and held in reset before |
| `preset` | in | high after power-up until the bias has settled (six periods after `rst_n` in the sequencer), sets the outputs to `vcm` and the CMFB to its steady charge |
| `ready` | in | the sequencer's `ready`, which enables `exn`'s pull-down on `ph2` and changes only while `ph1` is high |

The sequencer `saptca_seq` takes `ph1`, `ph2` and `rst_n` (asynchronous, active low, released once the supply is final) and gives `rst`, `xfer`, `preset` and `ready`.

## Results

The extracted figures come from the CI run at commit d8a5bbd, in which every leaf (the OTA, the CMFB, the bias, the switches, the input common-mode feedback amplifier, the capacitor leaf and the loads) is simulated from its extracted layout (capacitance only), with the channel's joins as the loads in `benches/channel_joins.spice`, and `rst`, `xfer` and `ready` come through the routed sequencer's own kit cells as transistors. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high) and ff_hot (1.98 V, 125 C, low). The noise rows run at 125 C at every corner, and the mismatch rows at tt and ff_hot. signoff reports the rows of the benches that hold the kit's standard cells as met on the schematic, because those cells have no drawn layout here. Every transient bench resolves its switch and clock edges (gear integration at a relative tolerance of 1e-4), and halving its step moves no figure by more than a tenth of its margin (`doc/notes/step-convergence.md`).

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Transfer error, dC of +-0.5 pF | at most 1.0 % | 0.17 % | 0.36 % (ff_hot) | met |
| Transfer error, eight mismatch samples at tt and at ff_hot | at most 1.0 % | 0.14 to 0.27 % | 0.34 to 0.52 % (ff_hot) | met |
| Input common-mode shift in transfer | at most 30 mV | 0.49 mV | 0.60 mV (ss_hot) | met |
| Input common-mode residue, corners and crossings (project row) | at most 1.5 mV | 0.49 mV | 1.45 mV (ff, 1.62 V, 125 C, passives high) | met |
| Input common-mode peak in transfer, sequencer's cells in the path | at most 30 mV | 12.2 mV | 27.3 mV (ss_hot) | met |
| Input common-mode peak after `ready`, power-up bench (project row) | at most 30 mV | 12.7 mV | 27.5 mV (ss_hot) | met |
| Supply current | at most 0.40 mA | 0.340 mA | | met |
| OTA DC gain | at least 64 dB, stretch 72 dB | 75.1 dB | 73.6 dB (ff_hot) | met, stretch met |
| Differential-loop phase margin | at least 60 deg | 89.3 deg | 89.3 deg (tt) | met |
| Differential-loop crossover at ss_cold with 3.4 pF on each output (project row) | at least 3 MHz | | 3.23 MHz | met |
| Common-mode loop phase margin | at least 60 deg | 86.8 deg | 80.4 deg (ss_cold) | met |
| Input common-mode feedback phase margin, transfer | at least 60 deg | 90.1 deg | 89.9 deg (ff_hot) | met |
| Input common-mode feedback at unity gain in reset, auto-zero loop | at least 45 deg | 61.2 deg | 56.4 deg (ff_hot) | met |
| Output noise, 100 Hz to 100 MHz at 125 C (estimate from `.noise`) | at most 400 uV, stretch 250 uV | 216.1 uV | 236.7 uV (ff_hot) | met, stretch met |
| Bias settling after a 10 us ramp | at most 5 us | 0 us | 0.47 us (ss_cold) | met |
| Output common mode after preset (project row) | within 10 mV | -0.06 mV | 1.40 mV (ss_hot) | met |
| Output common mode, eight mismatch samples at tt and at ff_hot (project row) | within 10 mV | -4.12 to 4.49 mV | -4.21 to 4.56 mV (ff_hot) | met |
| Untrimmed output offset, sigma of 30 samples (project row) | at most 8 mV | 6.85 mV | | met |
| Power-up: `ready`, transfers before it, first transfer's error (project rows) | 19 to 20 us, none, at most 1 % | 19.00 us, 0, 0.14 % | 19.00 us, 0, 0.35 % (ss_cold) | met |
| Start-up branch's current after the ramp, schematic (project row) | at most 5 % of the reference | 0.51 % | 1.74 % (ff_hot) | met |
| Model against transistors, transfer error difference | at most 0.25 pp | 0.105 pp | 0.136 pp (ss_cold) | met |
| Sequencer testbench, reset test, flow violations and slack | 0, 0, 0, at least 0 ns | 0, 0, 0, 17.36 and 0.20 ns | | met |

The blocks' own benches and the transfer also run at seven crossings of the specification's ranges in `signoff/saptca_crossings.toml`, every leaf extracted, where every row is met: the transfer error reads 0.04 to 0.54 %, the input common-mode residue 1.45 mV at worst, the peak 23.0 mV, the DC gain 72.6 dB and the auto-zero loop's margin 51.3 deg at worst. The whole channel extracted flat (`signoff/saptca_channel.toml`) reads 0.167, 0.110 and 0.362 % at tt, ss_cold and ff_hot, within 0.005 points of the leaves extracted one by one.

The drawn leaves' own rows, each on the leaf alone in its configuration of kind analog, in the same CI run:

| Leaf | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| `saptca_caps` | Cf pair mismatch, `cf_pair_mismatch` | at most 0.1 % | 0 % | 0 % | 0 % | 7,506 um2 |
| `saptca_loads` | Cl pair mismatch, `load_pair_mismatch` | at most 0.1 % | 0.0003 % | 0.0003 % | 0.0004 % | 7,406 um2 |
| `saptca_bias` | settling after a 10 us ramp, `bias_leaf_settle` | at most 5 us | 0.16 us | 0.35 us | 0.06 us | 13,104 um2 |
| `saptca_switches` | worst on-resistance, `switch_leaf_resistance` | at most 5 kOhm | 0.90 kOhm | 3.61 kOhm | 0.56 kOhm | 1,680 um2 |
| `saptca_icmfb` | auto-zero phase margin, `icmfb_leaf_phase_margin` | at least 45 deg | 61.9 deg | 55.5 deg | 54.5 deg | 2,428 um2 |
| `saptca_core` | open-loop gain, `core_dc_gain` | at least 64 dB | 75.0 dB | 74.4 dB | 73.6 dB | 11,204 um2 |

Every row of the specification is met, the stretch rows too, and `signoff/pending` holds only the converter and the self-test, which are not built yet. The six planted faults are a start-up injector left off the bias's mirror, caught by `bias_settle`, a resistor of the `vbnc` replica drawn a tenth of its length, caught by `dc_gain`, the far-end shunt of the auto-zero gate driven with the wrong phase, caught by `icm_residue`, an input gate of the OTA on the wrong input and a half plate of Cf left off `inp`, both caught by LVS, and a preset held for seven periods in place of six, caught by the sequencer's testbench.

## Running it

Run the whole channel on transistors at one condition, and print its transfer figures:

    make sim CORNER=ss VDD=1.62 TEMP=-40

`CORNER` takes tt, ss or ff (ss and ff bring their high and low resistors and capacitors), `VDD` 1.62 to 1.98 and `TEMP` -40 to 125. The command exits non-zero when a row of the specification is missed at that condition. `make noise TEMP=125` prints the output noise, an estimate from `.noise`.

Compare the model with the transistors, and record the model's error over temperature:

    make model-check CORNER=ff
    make tempsweep

`make model-check` runs the configuration's corner (tt, ss_cold or ff_hot) as it stands, unless `VDD` or `TEMP` is given on the command line, prints the two transfer errors and their difference, and exits non-zero when `model_agreement` is missed. `make tempsweep` runs the model bench at tt and 1.8 V at fifteen temperatures from -40 to 125 C as one `signoff sim` sweep on `JOBS` cores (all of them unless given), and writes the model's error at each to `doc/tempsweep.csv`, with the failure in place of `ok` where a run fails.

Draw the channel, check every drawn cell and extract the channel:

    make layout drc lvs pex

`make layout` writes `build/gds/` for the seven leaves, the core and the channel. `make drc` and `make lvs` run those checks of every configuration of kind analog, and `make pex` extracts the whole channel flat and prints the transfer at tt and ff_hot with the flat channel beside the leaves extracted one by one (`tools/pex_compare.py`), failing when the two differ by more than 0.05 points. `make png` redraws `doc/saptca_core.png` and `doc/saptca_channel.png` with KLayout's Python module (`$PYTHON_EXE`).

Run the sequencer's testbench and reset test, or take it through the flow and name its gate netlist:

    make logic
    make flow

`make seq-spice` types the flow's routed netlist (`build/flow/results/sky130hd/saptca_seq/base/6_final.v`, running the flow first where it is missing) out as `build/seq/saptca_seq.spice`, which the power-up bench includes. `make seq-spice SEQ_NETLIST=build/seq/saptca_seq.v` takes the plain Yosys synthesis of `rtl/saptca_seq.sv` instead. The other channel benches drive `rst`, `xfer` and `ready` through `benches/sequencer_path.spice`, the routed netlist's own cells on those paths with their wiring loads from the flow's extraction. The benches instantiate the kit's cells by name, and `signoff` supplies their transistor netlists from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/`.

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
| `saptca.toml` | models | the specification's rows and the project's, with every leaf extracted, the sequencer's testbench, reset test and flow, and four planted faults |
| `saptca_crossings.toml` | models | the blocks' benches and the transfer at seven crossings of the specification's ranges, every leaf extracted |
| `saptca_schematic.toml` | models | figures that read device parameters by name (`ota_op`, the input pair's noise share, the start-up branch's current) and the noise on the schematic |
| `saptca_channel.toml` | analog | the assembled channel's DRC and LVS, and its transfer extracted flat at tt, ss_cold and ff_hot |
| `saptca_core.toml` | analog | the assembled core's DRC, LVS and gain, and the OTA's layout fault |
| `saptca_caps.toml`, `saptca_bias.toml`, `saptca_switches.toml`, `saptca_icmfb.toml`, `saptca_loads.toml` | analog | each leaf's DRC, LVS and one row on the leaf alone, and the capacitor leaf's layout fault |

`.ci/run` installs pytest, runs the first command above (`make sim CORNER=ss VDD=1.62 TEMP=-40`) as a new user would on a fresh clone, and then `make check`, which runs the ten configurations side by side and prints `signoff/pending` at its end. The CI run at commit 45221b8, in a clean clone with an empty home and nothing else running, ended in SIGNOFF PASS for every configuration in 2299 s on 8 cores, which is over the 30 minutes that CI aims at. Of that, `signoff run signoff/saptca.toml` took 1769 s for its rows and 302 s for its four faults. Its slowest runs are the power-up bench's, 564 to 582 s each, then the transfer's two 11 us transients, 201 to 236 s each (683 to 723 s for those that ran while the crossings and the flat channel ran beside them), and the model bench, 211 to 238 s at each corner. The sequencer's kit cells in `rst` and `xfer` take about a third of each transient's time (176 s against 119 s for one transfer deck at tt and a copy of it with the cells replaced by the phases, the two run side by side), and the mismatch row now runs sixteen transfers. The figures in the tables above come from the CI run at commit d8a5bbd, whose circuits and benches 45221b8 keeps and which read the same.

## Tools

The project needs ngspice, Magic, netgen, KLayout, Yosys (with its built-in `read_slang`), Verilator 5.046, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with pytest and matplotlib, GNU make, and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off.

## Files

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: `saptca_ota` and `saptca_cmfb` (split into their drawn units), `saptca_core` (the two joined), `saptca_bias`, `saptca_switches`, `saptca_icmfb`, `saptca_caps`, `saptca_loads`, and the top level `saptca_channel`, which holds leaves only |
| `layout/` | Magic Tcl scripts of every leaf, the core and the channel, and the procedures they share (`draw.tcl`, `fets.tcl`) |
| `rtl/` | The sequencer `saptca_seq` |
| `tb/` | The sequencer's Verilator testbench around the model and its Icarus reset test |
| `flow/` | The sequencer's OpenROAD-flow-scripts configuration, constraints and step scripts |
| `model/` | The real-number model `saptca_model.sv`, the testbench that reads its transfer error, and the parameters of a tt run |
| `benches/` | ngspice decks: `transfer`, `transfer_flat`, `offset`, `ota_ac`, `ota_op`, `ota_range`, `ota_slew`, `loop`, `loop_array` (the loop with the later converter's array on the outputs), `noise`, `noise_pair`, `startup`, `startup_current`, `switches`, `icmfb_ac`, `core_ac`, `powerup`, the leaves' own `caps_ratio`, `bias_settle`, `switches_leaf`, `icmfb_leaf` and `loads_ratio`, and the shared circuits they include (`channel_bench.spice`, `channel_joins.spice`, `sequencer_path.spice`, `transfer_run.spice`, `startup_bench.spice`, `ota_bench.spice`, `noise_bench.spice`, and `channel_open.spice`, the channel opened for loop breaking) |
| `tools/` | `measure.py`, the figures of every bench from the tables that the decks write, `model_bench.py`, the model bench, `tempsweep.py`, the model over temperature, `layout_png.py`, the core's and the channel's pictures, `pex_compare.py`, the flat channel against the leaves, `netlist_spice.py`, which types a gate netlist of kit cells out as SPICE, `plots.py`, the datasheet's plots, the sequencer's bench scripts `logic_bench.sh`, `reset_test.sh` and `flow.sh`, and `flow_figures.py`, the flow's figures from its reports |
| `signoff/` | the ten configurations, the locked limits `saptca.limits.toml`, and `pending` |
| `tests/` | Unit tests of the measurements, the make conditions, the plots and the sequencer's scripts, their written inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet, the review table, the notes on design failures, the model's error over temperature (`tempsweep.csv`), the core's and the channel's pictures, and the datasheet's plots with their captions |
