# Band search on the model at slow_high and fast_low

## What happened
Once the logic testbench read the model's curves of all five corners, it failed 14 checks, 6 at slow_high and 8 at fast_low, and none at tt, slow or fast. At slow_high every search from the curves as fitted ends in CAL_ERROR on code 31, whose recount reads 5130 counts against the threshold of 5098. At fast_low every search ends on code 0 in CAL_ERROR. The model agrees with the transistors at both corners (0.114 and 0.137 %, doc/model.md), so these are the circuit's own failures and not the model's.

| Corner | Code 0 at VTUNE 1.1 V | Code 31 at VTUNE 1.1 V | Taps of codes 0 and 31 |
|---|---|---|---|
| slow_high | 24.887 GHz | 24.140 GHz | 0.301, 0.698 V |
| fast_low | 23.954 GHz | 22.881 GHz | 0.370, 0.814 V |

## Cause
The band taps are IREF times rppd, so they move with the passives against the transistors. At slow_high (bcs passives, 1.32 V) the taps sit 44 mV lower than at slow, and no code brings the fine range down to f_threshold (23.994 GHz). At fast_low (wcs passives, 1.08 V) they sit 40 mV higher than at fast, and code 0 is already below it. This is the case that signoff/pending lists as crossing_band_reach_passives.

## Fix
None in the logic, which does what it must. The band taps are being redesigned for these corners. Until then the logic_bench row fails, and the planted fault bandcal_settle_dropped is caught at tt, slow and fast as well (30 of its 47 failures).

## Runs
`python3 bench/model_curves.py --out model/curves` on commit ebb58fc, then `python3 bench/logic.py logic --curves model/curves --work build/logic/logic` on commit 7b2bbd9, which holds those curves. The frequencies in the table come from the model's equation on the committed curves.
