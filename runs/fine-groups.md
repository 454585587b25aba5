# Fine group sizes against the fine range at the searched code

Hand runs of the tune_fine command bench (band search, then eleven points at the code it picks), each on a copy of the working tree on top of commit f0a246d with only the three fine groups resized in layout/sahwo_core.tcl and xschem/sahwo_core.sch, extracted again (`make netlists extracted`) and started as

```
PYTHONPATH=$PWD signoff sim signoff/sahwo.toml tune_fine --corner slow --samples 0 --out build/signoff/fine-slow
```

with the corner changed as named, at most eight ngspice processes on the machine at once. The rows of the first table were written by bench/fine_groups.py from each run's command.log. Each coupler keeps its area per finger, about 18.5 um2 for a VSS or VOM finger and 22.4 um2 for a VOB finger. The fingers are given for the groups on VSS (line node 0), VOM (node 6) and VOB (node 10), each side; the first circuit has 7 / 2 / 9 and its figures are in runs/bandcal.md (469.5 MHz/V at slow, code 24, a 47.0 MHz step from 0.6 to 0.7 V). The steps are the frequency falls from each VTUNE point to the next, 0.1 V apart from 0.1 to 1.1 V. The specification asks for a span of at least 300 MHz, a largest gain of at most 450 MHz/V, a linearity of at most 3% and a gain ratio of at most 2.5.

| Fingers VSS / VOM / VOB | Corner | Code | Span MHz | Largest gain MHz/V | Linearity % | Gain ratio | Steps MHz | CPU |
|---|---|---|---|---|---|---|---|---|
| 5 / 5 / 9 | tt | 17 | 355.3 | 437.1 | 5.78 | 2.02 | 18.5 21.4 28.3 36.3 39.8 39.5 41.6 42.9 43.3 43.8 | 688 s |
| 5 / 5 / 9 | slow | 24 | 362.1 | 473.8 | 6.68 | 2.10 | 16.4 22.3 25.8 31.6 42.1 46.7 44.9 41.5 43.4 47.4 | 661 s |
| 6 / 4 / 9 | tt | 16 | 364.8 | 415.0 | 4.18 | 1.60 | 22.2 25.9 31.4 39.0 41.5 40.7 41.3 41.4 40.5 40.9 | 686 s |
| 6 / 4 / 9 | slow | 23 | 377.3 | 478.9 | 4.83 | 1.77 | 20.1 27.0 30.8 36.0 45.7 47.9 45.8 40.1 39.8 44.1 | 687 s |
| 6 / 2 / 9 | tt | 20 | 312.1 | 366.4 | 2.39 | 1.41 | 22.4 26.0 27.9 33.9 36.7 32.9 32.7 32.8 32.9 33.9 | 652 s |
| 6 / 2 / 9 | slow | 27 | 326.3 | 429.8 | 2.37 | 1.56 | 19.8 27.5 31.9 33.2 38.9 43.0 35.4 30.9 30.4 35.3 | 640 s |
| 6 / 2 / 9 | fast | 12 | 312.5 | 340.7 | 1.38 | 1.27 | 23.5 26.8 32.3 34.1 32.0 32.3 32.7 32.2 33.6 33.0 | 630 s |
| 6 / 2 / 11 | tt | 19 | 324.9 | 396.6 | 2.97 | 1.44 | 22.5 25.5 28.3 33.8 36.2 32.8 33.8 35.6 36.7 39.7 | 655 s |
| 6 / 2 / 11 | slow | 26 | 334.2 | 424.1 | 2.58 | 1.55 | 19.7 27.3 31.6 33.4 39.3 42.4 35.4 31.3 33.6 40.2 | 664 s |
| 6 / 2 / 12 | tt | 18 | 332.1 | 426.4 | 3.28 | 1.56 | 22.7 25.2 28.3 34.4 35.7 32.9 34.4 36.6 39.3 42.6 | 678 s |
| 6 / 2 / 12 | slow | 25 | 338.8 | 436.9 | 2.68 | 1.51 | 20.1 27.2 31.3 33.5 39.9 41.1 36.2 31.5 34.3 43.7 | 666 s |
| 7 / 1 / 11 | tt | 18 | 337.2 | 380.5 | 1.46 | 1.28 | 26.7 29.7 32.0 37.3 38.0 33.6 34.0 33.9 34.4 37.6 | 664 s |
| 7 / 1 / 11 | slow | 25 | 351.9 | 436.4 | 2.87 | 1.47 | 23.8 32.2 36.8 38.4 43.6 43.5 36.8 29.7 30.1 37.0 | 686 s |
| 7 / 1 / 11 | fast | 9 | 338.7 | 386.2 | 0.70 | 1.19 | 26.7 30.9 36.0 34.2 33.5 33.8 33.9 34.2 36.9 38.6 | 518 s |
| 7 / 1 / 12 | tt | 17 | 344.2 | 405.4 | 1.55 | 1.27 | 26.7 29.6 32.1 37.3 37.6 33.9 34.4 35.1 36.9 40.6 | 564 s |
| 7 / 1 / 12 | slow | 24 | 356.2 | 439.4 | 2.50 | 1.45 | 23.9 32.1 36.4 38.4 43.9 42.8 37.2 30.3 31.5 39.8 | 560 s |
| 7 / 1 / 12 | fast | 8 | 348.7 | 417.8 | 1.68 | 1.28 | 26.8 31.2 35.5 33.8 33.7 34.3 35.3 36.3 40.0 41.8 | 509 s |

The last size, 7 / 1 / 12, is the one taken. Its tune_fine in the six mismatch samples at tt and its tune_wide at the three corners were run on the working tree with the same sizes:

```
PYTHONPATH=$PWD signoff sim signoff/sahwo.toml tune_fine --corner tt -j 5 --out build/signoff/g712-fine-mm
PYTHONPATH=$PWD signoff sim signoff/sahwo.toml tune_wide --corner slow,tt,fast -j 3 --out build/signoff/g712-wide
```

The second was stopped once the three corners had ended, because `--corner` had also started its mismatch samples at slow. The two tables below were copied from the command.log and post.log of these runs by a one-off script that was not kept.

| Run | Code | Span MHz | Largest gain MHz/V | Linearity % | Gain ratio | Smallest gain MHz/V |
|---|---|---|---|---|---|---|
| tune_fine tt | 17 | 344.2 | 405.4 | 1.55 | 1.27 | 266.6 |
| tune_fine tt sample 1 | 18 | 342.7 | 400.1 | 1.46 | 1.29 | 270.7 |
| tune_fine tt sample 2 | 17 | 341.4 | 402.6 | 1.81 | 1.30 | 262.6 |
| tune_fine tt sample 3 | 16 | 342.9 | 404.2 | 1.96 | 1.30 | 263.8 |
| tune_fine tt sample 4 | 17 | 345.7 | 409.0 | 1.31 | 1.25 | 267.0 |
| tune_fine tt sample 5 | 19 | 344.9 | 406.2 | 1.69 | 1.29 | 267.7 |
| tune_fine tt sample 6 | 17 | 343.1 | 405.3 | 1.42 | 1.27 | 266.5 |

| Run | Lowest GHz | Highest GHz | Span MHz | Linearity % | Gain ratio | Smallest gain MHz/V |
|---|---|---|---|---|---|---|
| tune_wide tt | 22.890 | 25.224 | 2334 | 1.86 | 1.34 | 1722 |
| tune_wide slow | 23.126 | 25.522 | 2396 | 2.16 | 1.45 | 1644 |
| tune_wide fast | 22.631 | 24.957 | 2325 | 1.75 | 1.24 | 1870 |

Every row of both benches is met in these runs. The mismatch samples move the searched code between 16 and 19.
