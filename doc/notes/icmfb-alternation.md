# Input common-mode residue alternating between periods

## Failure

At tt and 30.7 C the transfer bench read an input common-mode shift of +0.04 mV in transfer periods 1, 3 and 5 and -0.57 mV in periods 2, 4 and 6, with Vod 0.31 mV apart between the two states. The bench reads the first period whose output common mode has settled, so its figure landed on one state or the other. Over `make tempsweep` at commit 2daa661 the transistors' transfer error read -0.23 % at 18.9 C, -0.17 % at 30.7 C, -0.16 % at 42.5 C and -0.24 % at 54.3 C, and stepped the same way at 101.4 C, and the model followed, because it takes the residue from the same run.

## Cause

The alternation came from the simulator's time step, not from the circuit. The auto-zero switch's gate drive in `saptca_icmfb` (`rstb`, `rstt`, `rstd`) switches in stages about 40 ps apart, and ngspice's trapezoidal default crossed `ph1`'s edge in steps of up to 0.21 ns. In alternate periods it resolved `rstt` falling before `rstb` rose, which the chain cannot do, and `s` kept a different charge (design review, "Review after the core was drawn", R22). With a 25 ps step limit, trapezoidal as before, every period at 30.7 C reads -0.29 mV (periods 2 to 6 within 0.0012 mV), and with `.options reltol=1e-4` alone -0.27 to -0.29 mV.

## Fix

Every transient bench runs with `.options method=gear reltol=1e-4`, which resolves those edges at about the same run time (note "Time step of the transient benches"). The auto-zero's gate drive is unchanged.

## Runs

The per-period readings below are taken with `measure.at` from `tools/measure.py` on the bench's tables, at the instants that `transfer_run` reads, the reset level 470 ns into each period and the shift 970 ns into it. OTA and CMFB are extracted, the other blocks schematic.

Twelve periods at tt and 30.7 C, from a copy of the run deck of `signoff sim signoff/saptca.toml transfer --corner tt --samples 0 --at temp=30.7` at commit 7e04363 with `tran 0.5n 13u`:

| Period | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Shift, dC +0.5 pF (mV) | -0.264 | -0.256 | -0.248 | -0.258 | -0.260 | -0.259 | -0.245 | -0.256 | -0.256 | -0.248 | -0.256 | -0.245 |
| Shift, dC -0.5 pF (mV) | -0.255 | -0.252 | -0.251 | -0.258 | -0.257 | -0.257 | -0.255 | -0.255 | -0.257 | -0.255 | -0.255 | -0.252 |
| Vod, dC +0.5 pF (mV) | -449.126 | -449.122 | -449.117 | -449.121 | -449.122 | -449.122 | -449.115 | -449.120 | -449.120 | -449.116 | -449.120 | -449.114 |

The shift stays within 0.019 mV over the twelve periods, against 0.62 mV before. The remaining wobble is the tolerance's: at reltol 1e-5 periods 2 to 10 at tt and 27 C agree within 0.0022 mV.

At the tempsweep's fifteen temperatures, from `signoff sim signoff/saptca.toml transfer --corner tt --samples 0 --at temp=-40,-28.2,-16.4,-4.6,7.1,18.9,30.7,42.5,54.3,66.1,77.9,89.6,101.4,113.2,125` at commit 7e04363 (ten transfer periods a run, both runs), no temperature alternates:

| Temperature (C) | Shift, periods 2 to 10 (mV) | Largest spread in one run (mV) | Vod spread, periods 3 to 10 (uV) | error_pct |
|---|---|---|---|---|
| -40 | -0.248 to -0.224 | 0.019 | 6 | 0.2043 |
| -28.2 | -0.242 to -0.234 | 0.008 | 1 | 0.2031 |
| -16.4 | -0.240 to -0.234 | 0.006 | 2 | 0.2020 |
| -4.6 | -0.243 to -0.226 | 0.014 | 8 | 0.2010 |
| 7.1 | -0.247 to -0.231 | 0.014 | 8 | 0.2005 |
| 18.9 | -0.252 to -0.240 | 0.009 | 6 | 0.2007 |
| 30.7 | -0.260 to -0.245 | 0.015 | 8 | 0.2020 |
| 42.5 | -0.264 to -0.241 | 0.023 | 13 | 0.2033 |
| 54.3 | -0.278 to -0.257 | 0.021 | 8 | 0.2061 |
| 66.1 | -0.284 to -0.266 | 0.014 | 9 | 0.2094 |
| 77.9 | -0.286 to -0.271 | 0.015 | 9 | 0.2142 |
| 89.6 | -0.294 to -0.271 | 0.021 | 11 | 0.2208 |
| 101.4 | -0.291 to -0.276 | 0.015 | 8 | 0.2300 |
| 113.2 | -0.282 to -0.262 | 0.019 | 8 | 0.2440 |
| 125 | -0.243 to -0.225 | 0.017 | 8 | 0.2614 |

`make tempsweep` at commit 7e04363 (`doc/tempsweep.csv`) reads the model's error at -0.1687 % at -40 C, falling in magnitude to -0.1633 % at 18.9 C and rising again to -0.1921 % at 125 C. Neighbouring temperatures now differ by 0.0001 to 0.0093 points, where they differed by up to 0.08 points before.

## Gate timing

The cause lay in the gate chain's timing, so the residue's sensitivity to that timing was measured as well, with 2 and 5 fF added on `rstd` and `rstt` inside a copy of `saptca_icmfb` (not kept), in 7 us copies of the transfer's run deck at commit 7e04363, with gear at reltol 1e-5.

| Corner | Added | Shift, periods 2 to 6 (mV) | error_pct |
|---|---|---|---|
| tt | none | -0.271 to -0.269 | 0.1992 |
| tt | 2 fF | -0.266 to -0.264 | 0.1998 |
| tt | 5 fF | -0.260 to -0.259 | 0.2004 |
| ff_hot | none | +0.719 to +0.722 | 0.4533 |
| ff_hot | 2 fF | +0.744 to +0.746 | 0.4560 |
| ff_hot | 5 fF | +0.777 to +0.780 | 0.4600 |
| ss_cold | none | -0.652 to -0.649 | 0.1398 |
| ss_cold | 5 fF | -0.653 to -0.650 | 0.1397 |

At tt the same pair with a 25 ps step limit (trapezoidal) reads -0.282 and -0.278 mV. The largest move is 0.058 mV at ff_hot with 5 fF, well under the 0.5 mV at which the gate drive would have to be re-timed, and every period reads the same with the loads added, so the gate drive stays as drawn.
