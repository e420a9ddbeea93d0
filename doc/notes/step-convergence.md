# Time step of the transient benches

Every transient bench runs with gear integration and a relative tolerance of 1e-4 (`.options method=gear reltol=1e-4`), in place of ngspice's trapezoidal method at its default 1e-3. `core_ac` keeps its tighter reltol of 1e-5 and vntol of 1e-8, which its gain reading needs, and takes gear as well. With the defaults, the transfer bench at tt crosses the 1.4 ns around a `ph1` edge in 12 steps of up to 0.21 ns, and the power-up bench in 9 or 10 steps of up to 0.29 ns. The auto-zero's gate drive in the input common-mode feedback (`rstb`, `rstt`, `rstd`) switches in stages about 40 ps apart, and the routed sequencer's clock path (three clock buffers and a flop) in about 0.3 ns, so the default resolves them out of order in some steps. Two figures depended on it, the input common-mode residue that alternated between periods and the routed sequencer's miscount at ff_hot (notes "Input common-mode residue alternating between periods" and "Routed sequencer at ff_hot"). With the setting, the same 1.4 ns takes 52 to 77 steps, down to a few ps.

The transfer bench's two runs now last 11 us each, the preset period and ten transfer periods, so that the output common mode can be read once it has settled.

## Settings and run time

Run times are of ngspice alone on copies of the `signoff sim` run decks at tt, two at a time on a machine shared with other runs, so they carry about 10 % of noise. The "before" column is the deck of commit 9a9f723 (trapezoidal, default reltol), the "after" column the deck of commit 027457d. The power-up bench runs the flow's routed netlist in both.

| Bench | Setting | Before | After |
|---|---|---|---|
| `transfer` | gear, reltol 1e-4, two runs of 11 us (7 us before) | 26.8 s | 42.7 s |
| `offset` | gear, reltol 1e-4 | 13.5 s | 13.9 s |
| `powerup` | gear, reltol 1e-4 | 263 s (tt), 147 s (ff_hot) | 253 s (tt), 180 s (ff_hot) |
| `startup` | gear, reltol 1e-4 | 2.8 s | 3.0 s |
| `ota_slew` | gear, reltol 1e-4 | 4.4 s | 4.6 s |
| `core_ac` | gear, reltol 1e-5, vntol 1e-8 (trapezoidal before) | 7.9 s | 8.5 s |
| `model` (`tools/model_bench.py`) | from `benches/transfer.sp` | 35.6 s | 51.6 s |

Per microsecond of simulated time the transfer costs the same as before (1.91 against 1.94 s), and the rest of the transfer's and the model bench's increase is the longer run. The power-up times at tt come from three runs at once (trapezoidal, gear, and gear at reltol 1e-4, which took 263, 204 and 253 s), those at ff_hot from two. At ff_hot the setting costs 22 % more, where the trapezoidal run is also the one that miscounts. The model bench takes its transfer from `benches/transfer.sp` through its includes, so it and `make tempsweep` inherit the setting without a change of their own.

Other settings were measured on the transfer at tt and 30.7 C, in 7 us runs five at once: trapezoidal at the default reltol 31 s, gear alone 28 s, reltol 1e-4 alone 35 s, gear at reltol 1e-4 32 s, and a 25 ps step limit 428 s (gear at reltol 1e-5 took 34 s in a later batch). Gear alone left the residue moving by 0.15 mV between periods, and reltol 1e-4 alone by 0.02 mV, against 0.012 mV with both.

## Step check

Each figure was read from the committed deck (converged) and from a copy of the same `signoff sim` run deck with reltol ten times tighter (`.options method=gear reltol=1e-5`, for `core_ac` 1e-6), run with `ngspice -b run.sp` in a folder of its own. The transfer was also run with the step limit halved (`tran 0.25n 11u`). The margin is the figure's distance from its row's limit in `signoff/saptca.toml` and the locked limits, and a figure passes when the difference is within a tenth of it. OTA and CMFB are extracted, the other blocks schematic, as in every `signoff sim` run of `signoff/saptca.toml`.

The converged runs are `signoff sim signoff/saptca.toml BENCH --corner CORNER --samples 0` (offset `--samples 2`) and `signoff sim signoff/saptca_core.toml core_ac --corner CORNER --samples 0`, at commit 7e04363, whose decks are those of 027457d. The model bench's tightened run is `tools/model_bench.py` from a copy of the tree whose `benches/transfer.sp` carries reltol 1e-5, with `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` of the converged run.

### transfer, reltol 1e-5

`icm_peak_mv` has no row in this configuration, and its margin is taken against 30 mV. `supply_current` holds at tt only. `ocm_mv` is the bench's reading at this commit, in the first period within 2 mV of the one before, and `ocm_steady_mv` the reading in the first period within 0.2 mV of the one before.

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | error_pct | 0.20167 | 0.19924 | -0.00244 | 0.0798 | yes |
| tt | icm_shift_mv | 0.24783 | 0.26977 | 0.02195 | 2.975 | yes |
| tt | icm_peak_mv | 28.034 | 28.139 | 0.105 | 0.197 | yes |
| tt | idd_ma | 0.34100 | 0.34099 | -0.00001 | 0.0059 | yes |
| tt | ocm_mv | 3.9248 | 2.8582 | -1.0666 | 0.608 | no |
| tt | ocm_steady_mv | 2.0011 | 1.9540 | -0.0471 | 0.800 | yes |
| tt | exn_err_mv | 0.000722 | 0.000706 | -0.000015 | 0.0199 | yes |
| tt | icmfb_out_min_v | 0.88547 | 0.88538 | -0.00009 | 0.0636 | yes |
| tt | icmfb_out_max_v | 0.92165 | 0.92172 | 0.00008 | 0.0628 | yes |
| ff_hot | error_pct | 0.45664 | 0.45334 | -0.00330 | 0.0543 | yes |
| ff_hot | icm_shift_mv | 0.76171 | 0.72083 | -0.04087 | 2.924 | yes |
| ff_hot | icm_peak_mv | 24.374 | 24.531 | 0.157 | 0.563 | yes |
| ff_hot | idd_ma | 0.50556 | 0.50556 | 0.00000 | no row | |
| ff_hot | ocm_mv | 3.7861 | 3.7976 | 0.0115 | 0.621 | yes |
| ff_hot | ocm_steady_mv | 2.7296 | 2.7348 | 0.0052 | 0.727 | yes |
| ff_hot | exn_err_mv | 0.000496 | 0.000497 | 0.000001 | 0.0200 | yes |
| ff_hot | icmfb_out_min_v | 0.50897 | 0.50864 | -0.00032 | 0.0259 | yes |
| ff_hot | icmfb_out_max_v | 0.91719 | 0.91719 | 0.00000 | 0.0633 | yes |

The one figure that moves is `ocm_mv` at tt, and only because the 2 mV rule picks a different period. The common mode still falls by 1.0 mV a period when that rule is met, and the converged run reads period 2 of its negative run while the tightened one reads period 3. Each period's reading agrees within 0.05 mV between the two runs, and the reading on the 0.2 mV rule holds.

### transfer, step limit halved

| Corner | Figure | Converged | Halved step | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | error_pct | 0.20167 | 0.20143 | -0.00024 | 0.0798 | yes |
| tt | icm_shift_mv | 0.24783 | 0.25539 | 0.00756 | 2.975 | yes |
| tt | icm_peak_mv | 28.034 | 27.966 | -0.069 | 0.197 | yes |
| tt | idd_ma | 0.34100 | 0.34099 | -0.00001 | 0.0059 | yes |
| tt | ocm_mv | 3.9248 | 3.9214 | -0.0034 | 0.608 | yes |
| tt | ocm_steady_mv | 2.0011 | 2.0057 | 0.0046 | 0.800 | yes |
| tt | exn_err_mv | 0.000722 | 0.000722 | 0.000001 | 0.0199 | yes |
| tt | icmfb_out_min_v | 0.88547 | 0.88552 | 0.00005 | 0.0636 | yes |
| tt | icmfb_out_max_v | 0.92165 | 0.92161 | -0.00004 | 0.0628 | yes |
| ff_hot | error_pct | 0.45664 | 0.45769 | 0.00105 | 0.0543 | yes |
| ff_hot | icm_shift_mv | 0.76171 | 0.75924 | -0.00247 | 2.924 | yes |
| ff_hot | icm_peak_mv | 24.374 | 24.404 | 0.030 | 0.563 | yes |
| ff_hot | idd_ma | 0.50556 | 0.50556 | 0.00000 | no row | |
| ff_hot | ocm_mv | 3.7861 | 3.7822 | -0.0039 | 0.621 | yes |
| ff_hot | ocm_steady_mv | 2.7296 | 2.7117 | -0.0179 | 0.727 | yes |
| ff_hot | exn_err_mv | 0.000496 | 0.000497 | 0.000001 | 0.0200 | yes |
| ff_hot | icmfb_out_min_v | 0.50897 | 0.50930 | 0.00033 | 0.0259 | yes |
| ff_hot | icmfb_out_max_v | 0.91719 | 0.91720 | 0.00001 | 0.0633 | yes |

### offset, reltol 1e-5

Two mismatch samples at tt. The row holds the sigma of 30 samples to 8 mV, and the margin is taken from the extracted sigma of 6.18 mV.

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt, sample 1 | out_offset_mv | -6.1787 | -6.1786 | 0.0001 | 0.182 | yes |
| tt, sample 2 | out_offset_mv | -5.1936 | -5.1937 | -0.0001 | 0.182 | yes |

### powerup, reltol 1e-5

`ready_us` lies 1.0 to 1.2 ns after the `ph1` edge at 19 us, and that is its margin. A count of transfers has no margin and must not change.

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | ready_us | 19.00119 | 19.00119 | -0.000002 | 0.000119 | yes |
| tt | early_transfers | 0 | 0 | 0 | 0 | yes |
| tt | first_error_pct | 0.18182 | 0.18143 | -0.00040 | 0.0818 | yes |
| ff_hot | ready_us | 19.00101 | 19.00101 | -0.000002 | 0.000101 | yes |
| ff_hot | early_transfers | 0 | 0 | 0 | 0 | yes |
| ff_hot | first_error_pct | 0.25789 | 0.25632 | -0.00158 | 0.0742 | yes |

### startup, reltol 1e-5

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | settle_us | 0 | 0 | 0 | 0.5 | yes |
| ff_hot | settle_us | 0 | 0 | 0 | 0.5 | yes |
| ss_cold | settle_us | 0.52335 | 0.52339 | 0.00004 | 0.448 | yes |

The bias settles before the ramp ends at tt and ff_hot, so ss_cold, where it does not, was added.

### model, reltol 1e-5 in its transfer

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | agreement_pp | 0.03800 | 0.03807 | 0.00007 | 0.0212 | yes |
| ff_hot | agreement_pp | 0.12289 | 0.12284 | -0.00005 | 0.0127 | yes |

### core_ac, reltol 1e-6

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | core_dc_gain_db | 73.6436 | 73.6436 | 0.0000 | 0.964 | yes |
| tt | ocm_mv | 4.0726 | 4.0944 | 0.0218 | 1.593 | yes |
| ff_hot | core_dc_gain_db | 71.9865 | 71.9867 | 0.0002 | 0.799 | yes |
| ff_hot | ocm_mv | 2.9752 | 3.0268 | 0.0517 | 1.703 | yes |

### ota_slew, reltol 1e-5

No row reads it. At tt 62.2248 and 62.2240 V/us, at ff_hot 92.1815 and 92.1835 V/us.

## What the default had read

Against the converged runs, the trapezoidal default read the transfer at tt 0.234 % against 0.202 %, `icm_shift_signed_mv` +0.04 against -0.25 mV, and `icm_peak_mv` 20.8 against 28.0 mV, because the peak lies on the edges that it stepped over. The power-up bench's first transfer at tt read 0.260 % against 0.182 %.

## The same check on the channel as signed off

The tables above were run at commit 7e04363, before the input pair was doubled and `exn`'s drive was changed. The transfer and offset checks were run again on copies of the decks of the CI run of commit f912cf5, each in a folder of its own with signoff's `.spiceinit` (`set ngbehavior=hsa` and the rest), with only the `.options` line or the `tran` step changed. Without that `.spiceinit` ngspice reads the kit's mismatch differently and a sample's offset moves by 13 mV, so a copy is only comparable with it. `ocm_mv` is read on the 0.2 mV rule here. Each tightened or halved transfer took 81 to 112 s on a machine running two other jobs.
### transfer, reltol 1e-5, commit f912cf5

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | error_pct | 0.20649 | 0.20474 | -0.0017 | 0.0794 | yes |
| tt | icm_shift_mv | 0.26465 | 0.27849 | +0.014 | 2.97 | yes |
| tt | icm_peak_mv | 12.274 | 12.353 | +0.079 | 1.77 | yes |
| tt | idd_ma | 0.33913 | 0.33913 | -1e-06 | 0.00609 | yes |
| tt | ocm_mv | 0.90943 | 0.82569 | -0.084 | 0.909 | yes |
| tt | exn_err_mv | 0.00054157 | 0.00054647 | +4.9e-06 | 0.0199 | yes |
| tt | icmfb_out_min_v | 0.89194 | 0.8917 | -0.00024 | 0.0642 | yes |
| tt | icmfb_out_max_v | 0.90831 | 0.90833 | +2.2e-05 | 0.0642 | yes |
| ff_hot | error_pct | 0.46248 | 0.45766 | -0.0048 | 0.0538 | yes |
| ff_hot | icm_shift_mv | 0.75081 | 0.70304 | -0.048 | 2.92 | yes |
| ff_hot | icm_peak_mv | 21.326 | 21.287 | -0.04 | 0.867 | yes |
| ff_hot | idd_ma | 0.50329 | 0.50329 | -5e-06 | no row | |
| ff_hot | ocm_mv | 1.2627 | 1.287 | +0.024 | 0.874 | yes |
| ff_hot | exn_err_mv | 0.00031165 | 0.00031102 | -6.2e-07 | 0.02 | yes |
| ff_hot | icmfb_out_min_v | 0.51067 | 0.51001 | -0.00067 | 0.0261 | yes |
| ff_hot | icmfb_out_max_v | 0.90755 | 0.90721 | -0.00033 | 0.0642 | yes |

### transfer, step limit halved, commit f912cf5

| Corner | Figure | Converged | Halved step | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | error_pct | 0.20649 | 0.20691 | +0.00041 | 0.0794 | yes |
| tt | icm_shift_mv | 0.26465 | 0.26298 | -0.0017 | 2.97 | yes |
| tt | icm_peak_mv | 12.274 | 12.262 | -0.012 | 1.77 | yes |
| tt | idd_ma | 0.33913 | 0.33913 | +1e-06 | 0.00609 | yes |
| tt | ocm_mv | 0.90943 | 1.0244 | +0.12 | 0.909 | yes |
| tt | exn_err_mv | 0.00054157 | 0.00052117 | -2e-05 | 0.0199 | yes |
| tt | icmfb_out_min_v | 0.89194 | 0.89213 | +0.00019 | 0.0642 | yes |
| tt | icmfb_out_max_v | 0.90831 | 0.9083 | -4e-06 | 0.0642 | yes |
| ff_hot | error_pct | 0.46248 | 0.4612 | -0.0013 | 0.0538 | yes |
| ff_hot | icm_shift_mv | 0.75081 | 0.73412 | -0.017 | 2.92 | yes |
| ff_hot | icm_peak_mv | 21.326 | 21.296 | -0.03 | 0.867 | yes |
| ff_hot | idd_ma | 0.50329 | 0.50329 | -3e-06 | no row | |
| ff_hot | ocm_mv | 1.2627 | 1.2803 | +0.018 | 0.874 | yes |
| ff_hot | exn_err_mv | 0.00031165 | 0.00031187 | +2.3e-07 | 0.02 | yes |
| ff_hot | icmfb_out_min_v | 0.51067 | 0.51055 | -0.00012 | 0.0261 | yes |
| ff_hot | icmfb_out_max_v | 0.90755 | 0.90745 | -9.3e-05 | 0.0642 | yes |

### offset, reltol 1e-5, commit f912cf5

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt, sample 1 | out_offset_mv | 2.35256 | 2.35253 | -0.00003 | 0.200 | yes |
| tt, sample 2 | out_offset_mv | -10.3778 | -10.3776 | 0.0002 | 0.200 | yes |

The margin of the offset is taken from the CI run's sigma of 30 samples, 6.00 mV against 8 mV.

The transfer and offset benches take the setting from `benches/channel_bench.spice`, which both include, so it stands once for the two.

### powerup, startup, model and core_ac at commit f912cf5

The same copies of the CI run's decks, with reltol tightened tenfold (1e-6 for `core_ac`). The model bench ran `tools/model_bench.py` from a copy of the tree at f912cf5 whose transfer carries reltol 1e-5, with the CI run's `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`. `ready_us` is printed to 0.1 ns, and both runs print the same value.

| Corner | Figure | Converged | Tightened | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt | ready_us | 19.0012 | 19.0012 | 0 | 0.00012 | yes |
| tt | early_transfers | 0 | 0 | 0 | 0 | yes |
| tt | first_error_pct | 0.19565 | 0.19519 | -0.00046 | 0.0804 | yes |
| ff_hot | ready_us | 19.0010 | 19.0010 | 0 | 0.00010 | yes |
| ff_hot | early_transfers | 0 | 0 | 0 | 0 | yes |
| ff_hot | first_error_pct | 0.27847 | 0.27709 | -0.00138 | 0.0722 | yes |
| ss_cold | settle_us | 0.491686 | 0.491699 | 0.000013 | 0.451 | yes |
| tt | agreement_pp | 0.063237 | 0.063225 | -0.000012 | 0.0187 | yes |
| ff_hot | agreement_pp | 0.160081 | 0.160040 | -0.000041 | 0.0090 | yes |
| tt | core_dc_gain_db | 75.00263 | 75.00266 | 0.00003 | 1.10 | yes |
| tt | core ocm_mv | 2.902 | 2.942 | 0.040 | 1.71 | yes |
| ff_hot | core_dc_gain_db | 73.57196 | 73.57228 | 0.00032 | 0.957 | yes |
| ff_hot | core ocm_mv | 1.507 | 1.583 | 0.076 | 1.85 | yes |

### Step halved on the other transient benches, commit c5e280c

The checks above halved the step of the transfer only and tightened reltol on the rest. Here the step limit of every other transient bench was halved as well, on copies of the decks of the CI run of commit c5e280c, each in a folder of its own with that run's `.spiceinit` and only the `tran` line changed: `offset` and `powerup` from 0.5 to 0.25 ns, `startup` from 10 to 5 ns, `core_ac` from 20 to 10 ns. The model bench ran `tools/model_bench.py` from a copy of the tree at c5e280c whose `benches/transfer.sp` steps at 0.25 ns, with the CI run's `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`. The halved offset run holds 29,642 points against 15,766. Each figure is printed by `tools/measure.py` (`core_ac` and the model bench print their own) on the CI run's folder and on the copy. The halved power-up runs took 500 and 519 s, the halved model benches 153 and 158 s, six to eleven runs at once.

| Corner | Figure | Converged | Halved step | Difference | Tenth of margin | Within |
|---|---|---|---|---|---|---|
| tt, sample 1 | out_offset_mv | 2.35256 | 2.35256 | 0 | 0.200 | yes |
| tt, sample 2 | out_offset_mv | -10.3778 | -10.3778 | 0 | 0.200 | yes |
| tt | ready_us | 19.0012 | 19.0012 | 0 | 0.00012 | yes |
| tt | early_transfers | 0 | 0 | 0 | 0 | yes |
| tt | first_error_pct | 0.19565 | 0.195559 | -0.00009 | 0.0804 | yes |
| ff_hot | ready_us | 19.0010 | 19.0010 | 0 | 0.00010 | yes |
| ff_hot | early_transfers | 0 | 0 | 0 | 0 | yes |
| ff_hot | first_error_pct | 0.278471 | 0.278558 | +0.00009 | 0.0722 | yes |
| tt | settle_us | 0 | 0 | 0 | 0.500 | yes |
| ff_hot | settle_us | 0 | 0 | 0 | 0.500 | yes |
| ss_cold | settle_us | 0.491686 | 0.491742 | +0.00006 | 0.451 | yes |
| tt | agreement_pp | 0.063237 | 0.063257 | +0.00002 | 0.0187 | yes |
| ff_hot | agreement_pp | 0.160081 | 0.160114 | +0.00003 | 0.0090 | yes |
| tt | core_dc_gain_db | 75.00263 | 75.00256 | -0.00007 | 1.10 | yes |
| tt | core ocm_mv | 2.902 | 2.899 | -0.002 | 1.71 | yes |
| ff_hot | core_dc_gain_db | 73.57196 | 73.57200 | +0.00004 | 0.957 | yes |
| ff_hot | core ocm_mv | 1.507 | 1.527 | +0.020 | 1.85 | yes |

`ready_us` is printed to 0.1 ns, and both runs print the same value. The power-up's `first_ocm_mv`, which no row holds, moves by 0.003 mV at tt and 0.019 mV at ff_hot. `ota_slew` has no row and was not run with the halved step. With these, halving the step moves no row figure of any transient bench by more than a tenth of its margin at tt and ff_hot.

## The drawn channel, step halved, commit 1c2710e

With every leaf extracted the transient figures changed, so the step was halved once more on copies of the decks of the CI run at commit 1c2710e (each `tran` step and its limit halved, every copy in a folder of its own with signoff's `.spiceinit`, one ngspice thread each, the figures read by `tools/measure.py` from both). `transfer_flat` is the channel extracted flat in `signoff/saptca_channel.toml`, and `bias_settle` the bias leaf alone in `signoff/saptca_bias.toml`. No figure moved by more than a tenth of its margin.

| Bench | Corner | Figure | Converged | Halved step | Difference | Tenth of margin |
|---|---|---|---|---|---|---|
| transfer | tt | error_pct | 0.162051 | 0.162047 | -0.000004 | 0.0838 |
| transfer | tt | icm_shift_mv | 0.5197 | 0.5192 | -0.0006 | 2.95 |
| transfer | tt | icm_peak_mv | 12.416 | 12.417 | +0.001 | 1.76 |
| transfer | tt | idd_ma | 0.339398 | 0.339398 | 0 | 0.00606 |
| transfer | tt | ocm_mv | 0.2717 | 0.2692 | -0.0025 | 0.973 |
| transfer | ss_cold | error_pct | 0.211635 | 0.211582 | -0.000053 | 0.0788 |
| transfer | ss_cold | icm_shift_mv | 3.6802 | 3.6805 | +0.0003 | 2.63 |
| transfer | ss_cold | icm_peak_mv | 21.312 | 21.298 | -0.014 | 0.869 |
| transfer | ss_cold | icmfb_out_max_v | 1.17456 | 1.17458 | +0.00002 | 0.0375 |
| transfer | ff_hot | error_pct | 0.869832 | 0.869521 | -0.000311 | 0.0130 |
| transfer | ff_hot | icm_shift_mv | 4.4965 | 4.4930 | -0.0035 | 2.55 |
| transfer | ff_hot | icm_peak_mv | 21.674 | 21.655 | -0.019 | 0.833 |
| transfer | ff_hot | ocm_mv | 0.2948 | 0.2999 | +0.0051 | 0.971 |
| transfer | ff_hot | icmfb_out_min_v | 0.56970 | 0.56966 | -0.00004 | 0.0320 |
| transfer_flat | tt | error_pct | 0.164594 | 0.164280 | -0.000314 | 0.0835 |
| transfer_flat | ff_hot | error_pct | 0.873146 | 0.874345 | +0.001199 | 0.0127 |
| transfer_flat | ff_hot | icm_shift_mv | 4.5224 | 4.5387 | +0.0163 | 2.55 |
| offset | tt, sample 1 | out_offset_mv | 3.41217 | 3.41219 | +0.00002 | 0.200 |
| offset | tt, sample 2 | out_offset_mv | -10.2472 | -10.2472 | 0 | 0.200 |
| startup | ss_cold | settle_us | 0.39829 | 0.39842 | +0.00013 | 0.460 |
| bias_settle | tt | settle_us | 0.16250 | 0.16375 | +0.00125 | 0.484 |
| bias_settle | ss_cold | settle_us | 0.34750 | 0.34875 | +0.00125 | 0.465 |
| powerup | tt | ready_us | 19.0012 | 19.0012 | 0 | 0.00012 |
| powerup | tt | early_transfers | 0 | 0 | 0 | 0 |
| powerup | tt | first_error_pct | 0.112811 | 0.112768 | -0.000043 | 0.0887 |
| powerup | ff_hot | ready_us | 19.0010 | 19.0010 | 0 | 0.00010 |
| powerup | ff_hot | early_transfers | 0 | 0 | 0 | 0 |
| powerup | ff_hot | first_error_pct | 0.711078 | 0.711051 | -0.000027 | 0.0289 |

The `exn_err_mv` and the other figures of the transfer benches moved by less than a hundredth of their margins. `bias_settle` reads the settling time on its own output grid of 5 ns, which is what its difference is.

## The channel driven through the sequencer's cells, step halved, commit abf8cfc

The sequencer's cells in the benches' `rst` and `xfer` paths, the held far end of the auto-zero gate, the output loads and the new tail split changed every transient bench of the channel, so the step was halved once more, in the same way (the `tran` step, and with it the default step limit, or the stated limit where a deck gives one), on copies of the decks of `signoff run signoff/saptca.toml` at commit abf8cfc and of the flat channel's decks in the CI run at commit d8a5bbd (whose circuits and transient benches are those of abf8cfc). The margins are taken from the rows' limits, `icm_residue`'s 1.5 mV for the input common-mode shift. No figure moved by more than a tenth of its margin.

| Bench | Corner | Figure | Converged | Halved step | Difference | Tenth of margin |
|---|---|---|---|---|---|---|
| transfer | tt | error_pct | 0.166204 | 0.166254 | +0.000050 | 0.0834 |
| transfer | tt | icm_shift_mv | 0.4880 | 0.4923 | +0.0043 | 0.101 |
| transfer | tt | icm_peak_mv | 12.210 | 12.202 | -0.008 | 1.78 |
| transfer | tt | idd_ma | 0.340204 | 0.340203 | -0.000001 | 0.00598 |
| transfer | tt | ocm_mv | -0.0645 | -0.0640 | +0.0005 | 0.994 |
| transfer | ff_hot | error_pct | 0.357228 | 0.357190 | -0.000038 | 0.0643 |
| transfer | ff_hot | icm_shift_mv | 0.1330 | 0.1337 | +0.0007 | 0.137 |
| transfer | ff_hot | icm_peak_mv | 20.931 | 20.912 | -0.019 | 0.907 |
| transfer | ff_hot | ocm_mv | 0.0500 | 0.0517 | +0.0017 | 0.995 |
| transfer | ff_hot | icmfb_out_min_v | 0.491133 | 0.491116 | -0.000017 | 0.0241 |
| transfer_flat | tt | error_pct | 0.167302 | 0.165326 | -0.001976 | 0.0833 |
| transfer_flat | tt | icm_shift_mv | 0.4872 | 0.5047 | +0.0175 | 0.101 |
| transfer_flat | ff_hot | error_pct | 0.361599 | 0.362352 | +0.000753 | 0.0638 |
| transfer_flat | ff_hot | icm_shift_mv | 0.1088 | 0.0973 | -0.0115 | 0.139 |
| offset | tt, sample 1 | out_offset_mv | 8.20054 | 8.2006 | +0.00006 | 0.115 |
| offset | tt, sample 2 | out_offset_mv | -4.88139 | -4.8814 | -0.00001 | 0.115 |
| powerup | tt | ready_us | 19.0013 | 19.0013 | 0 | 0.00013 |
| powerup | tt | early_transfers | 0 | 0 | 0 | 0 |
| powerup | tt | first_error_pct | 0.140702 | 0.14055 | -0.00015 | 0.0859 |
| powerup | tt | icm_peak_mv | 12.675 | 12.664 | -0.011 | 1.73 |
| powerup | ff_hot | ready_us | 19.0011 | 19.0011 | 0 | 0.00011 |
| powerup | ff_hot | early_transfers | 0 | 0 | 0 | 0 |
| powerup | ff_hot | first_error_pct | 0.296822 | 0.29691 | +0.00009 | 0.0703 |
| powerup | ff_hot | icm_peak_mv | 21.035 | 21.014 | -0.021 | 0.897 |
| startup | tt | settle_us | 0 | 0 | 0 | 0.500 |
| startup | ss_cold | settle_us | 0.466662 | 0.466584 | -0.000078 | 0.453 |

The margin of the offset is taken from the run's sigma of 30 samples, 6.85 mV against 8 mV. The `exn_err_mv` figures moved by under 2e-6 mV.

## Excitation edge and timing, step halved, commit 61097d4

The datasheet's input common-mode peaks with a 0.1 ns excitation edge, and with the 1 ns edge 0.5 ns ahead of `ph2` or 1 ns behind it, come from the transfer bench with only its `vex` source changed, on copies of commit 61097d4 with every leaf extracted (`signoff sim signoff/saptca.toml transfer --samples 0`). The same copies were run again with `tran 0.25n 11u`. The margin is the distance from the 30 mV limit that the peaks exceed, and no peak moved by more than a tenth of it.

| Excitation | Corner | Converged | Halved step | Difference | Tenth of margin |
|---|---|---|---|---|---|
| 0.1 ns edge | tt | 46.717 | 46.758 | +0.041 | 1.67 |
| 0.1 ns edge | ss_cold | 53.154 | 53.158 | +0.004 | 2.32 |
| 0.1 ns edge | ss_hot | 56.513 | 56.482 | -0.031 | 2.65 |
| 0.1 ns edge | ff_hot | 41.725 | 41.749 | +0.024 | 1.17 |
| 0.5 ns ahead | ss_hot | 58.630 | 58.492 | -0.138 | 2.86 |
| 1 ns behind | ss_hot | 41.425 | 41.428 | +0.003 | 1.14 |
