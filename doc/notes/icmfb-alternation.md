# Input common-mode residue alternating between periods

Figures are from the transfer runs inside the model bench, with the OTA and the CMFB extracted and the input common-mode feedback on its schematic: `make tempsweep` at commit 2daa661, and `make model-check CORNER=tt` and `signoff sim signoff/saptca.toml model --corner tt --samples 0 --at temp=30.7` at commit 257bf46. The per-period readings come from those runs' `transfer_pos.dat` and `transfer_neg.dat`, read with `tools/measure.py`.

## Failure

Over `make tempsweep` the transistors' transfer error at tt read -0.23 % at 18.9 C, -0.17 % at 30.7 C, -0.16 % at 42.5 C and -0.24 % again at 54.3 C, and stepped the same way at 101.4 C. The model followed within 0.04 points, because it takes dVi from the same transfer run.

## Cause

At 30.7 C the input common-mode shift alternates from period to period. It reads +0.04 mV in periods 1, 3 and 5 and -0.57 mV in periods 2, 4 and 6, where the feedback's output `icmo` ends the transfer near 0.895 V and 0.883 to 0.886 V in turn, and Vod alternates by 0.31 mV with it. At 27 C every period reads +0.04 mV. The per-period readings were taken at these two temperatures only, and the tempsweep's -0.63 and -0.72 mV at 42.5 and 101.4 C suggest the same alternation there. The transfer bench reads the first period whose output common mode has settled, period 3 at 27 C and period 2 at 30.7 C, so its figure lands on one state or the other. What carries a two-period memory through the auto-zeroed feedback has not been traced.

## Fix

None yet. The alternation is 0.6 mV, within the 1 mV that the transfer budget gives the residue, and every row holds. It is listed as `icmfb_alternation` in `signoff/pending`.
