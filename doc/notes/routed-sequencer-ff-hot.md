# Routed sequencer at ff_hot

## Failure

With the flow's routed netlist of the sequencer (41 cells, with three clkbuf_8 stages in the clock tree and twelve hold-fixing delay cells) in place of the plain Yosys synthesis, the power-up bench at ff_hot (ff, 1.98 V, 125 C) read `preset` falling at 14.0 us and `ready` rising at 15.0 us, against 17.0 and 19.0 us. The counter's lowest bit rose on falling edges of `ph1`, and later the count stepped by more than one in a period. tt, ss_cold and ss_hot read 19.0 us with the same netlist, and the plain synthesis (18 cells, no clock tree) read it at all four corners.

## Cause

The miscount came from the simulator's time step, not from the netlist. The bench ran `tran 0.5n 20.5u` with the trapezoidal method at its default tolerance, which crosses the 1.4 ns around a `ph1` edge in 9 or 10 steps of up to 0.29 ns. At ff and 125 C the routed clock path (three clkbuf_8 stages and the flop) switches in about 0.3 ns, within one such step, and in that step a flop whose clock had not yet moved jumped its output (design review, "Review after the core was drawn", R23). Every setting that shortens the steps over the edges counts correctly on the same deck at ff_hot:

| Setting | ready_us | preset_end_us | early_transfers | first_error_pct | Run time |
|---|---|---|---|---|---|
| trapezoidal, default reltol | 15.0005 | 14.0007 | 0 | 0.2359 | 147 s |
| gear | 19.0010 | 17.0010 | 0 | 0.2649 | 152 s |
| trapezoidal, reltol 1e-4 | 19.0010 | 17.0010 | 0 | 0.2566 | 204 s |
| gear, reltol 1e-4 | 19.0010 | 17.0010 | 0 | 0.2579 | 180 s |
| gear, reltol 1e-5 | 19.0010 | 17.0010 | 0 | 0.2563 | 216 s |

The first row is a copy of the run deck of `signoff sim signoff/saptca.toml powerup --corner ff_hot --samples 0` at commit 7e04363 with the `.options` line taken out, run beside the fourth. The others are copies of the run deck at commit 9a9f723 with the setting added, four at once. Over the same 1.4 ns gear at reltol 1e-4 takes 52 to 77 steps.

## Fix

The power-up bench runs with `.options method=gear reltol=1e-4` (note "Time step of the transient benches"), and `make seq-spice` types out the flow's routed netlist by default, which is what would be taped out. The plain synthesis stays reachable as `make seq-spice SEQ_NETLIST=build/seq/saptca_seq.v`, and the spice is typed out again whenever `SEQ_NETLIST` changes. `make signoff` builds the routed netlist from a clean clone through `tools/flow.sh` (47 s), and the flow bench inside `signoff` runs the flow a second time and leaves the same netlist.

## Runs

`signoff sim signoff/saptca.toml powerup --corner CORNER --samples 0` at commit 7e04363, the routed netlist, OTA and CMFB extracted, the other blocks schematic, each run on a machine shared with other runs:

| Corner | ready_us | preset_end_us | early_transfers | first_error_pct | first_ocm_mv | Run time |
|---|---|---|---|---|---|---|
| tt | 19.0012 | 17.0012 | 0 | 0.182 | 10.8 | 186 s |
| ss_cold | 19.0016 | 17.0016 | 0 | 0.423 | 12.3 | 165 s |
| ss_hot | 19.0016 | 17.0016 | 0 | 0.235 | 9.7 | 195 s |
| ff_hot | 19.0010 | 17.0010 | 0 | 0.258 | 11.6 | 231 s |

With the plain synthesis (`make seq-spice SEQ_NETLIST=build/seq/saptca_seq.v`) the same command at ff_hot reads `ready` at 19.0007 us, no early transfer and a first error of 0.263 %, in 87 s.
