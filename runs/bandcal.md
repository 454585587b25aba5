# Band search on transistors

Hand runs of the bandcal and tune_fine command benches and of the probe_length record bench, on the working tree on top of commit 6185327, extracted core, no mismatch samples, one bench at one corner at a time with at most two ngspice processes of ours on a machine that was also running CI. Each run was started as

```
PYTHONPATH=$PWD signoff sim signoff/sahwo.toml bandcal --corner tt --out build/signoff/bandcal-tt
PYTHONPATH=$PWD signoff sim signoff/sahwo.toml tune_fine --corner tt --samples 0 --out build/signoff/bandcal-tune_fine-tt
PYTHONPATH=$PWD signoff sim build/records.toml probe_length --corner tt --out build/signoff/bandcal-probe_length
```

with the corner changed as named. The figures below are the six digits of each command.log. The threshold is 23.994 GHz.

## bandcal

| Corner | Probes, code at GHz | Band code | fine_low_ghz (VTUNE 1.1 V) | fine_high_ghz (VTUNE 0.1 V) | Probe less recount | CPU |
|---|---|---|---|---|---|---|
| tt | 15 at 24.0525, 23 at 23.8071, 19 at 23.9335, 17 at 23.9938, 16 at 24.0236 | 17 | 23.9938 | 24.3431 | +0.028 MHz | 188 s |
| slow | 15 at 24.2907, 23 at 24.0177, 27 at 23.8836, 25 at 23.9505, 24 at 23.9839 | 24 | 23.9841 | 24.3532 | -0.186 MHz | 188 s |
| fast | 15 at 23.7911, 7 at 24.0207, 11 at 23.9090, 9 at 23.9652, 8 at 23.9929 | 8 | 23.9929 | 24.3391 | +0.034 MHz | 172 s |

Both rows are met at every corner: fine_high_ghz at least 24.25 and fine_low_ghz at most 24.00 GHz. The codes are those of runs/bands.md (17, 24 and 8).

## tune_fine at the searched code

| Corner | Code | Span | Largest gain | Linearity | Gain ratio | Smallest gain | Largest step over average | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 17 | 349.3 MHz | 405.8 MHz/V | 1.84 % | 1.35 | 263.5 MHz/V | 1.16 | 521 s |
| slow | 24 | 369.1 MHz | 469.5 MHz/V | 2.48 % | 1.49 | 241.3 MHz/V | 1.27 | 517 s |
| fast | 8 | 346.2 MHz | 375.5 MHz/V | 0.87 % | 1.16 | 266.1 MHz/V | 1.09 | 547 s |

The probes and codes are those of bandcal at the same corner. At slow the step from VTUNE 0.6 to 0.7 V is 47.0 MHz, so fine_gain_max (450 MHz/V) is missed there; every other row of the bench is met at the three corners. The stress peaks were 1.549, 0.957, 1.329 and 1.170 V at tt, 1.503, 0.915, 1.267 and 1.046 V at slow and 1.547, 0.955, 1.345 and 1.187 V at fast (VSS group, high group, pair drain-source, pair gate-drain), against 1.65 V.

Before, the bench ran at code 16 only. Its tt run in the CI of the same machine took 429 s of wall time for eleven points. The three runs above took 529, 520 and 551 s, so the five probes add about 100 s a run.

## tune_fine in the six mismatch samples at tt

These runs were made without signoff, two at a time, by `python3 bench/tune_fine.py` with SIGNOFF_DIR set to a scratch folder, SIGNOFF_NETLIST set to the cells.spice of the tt run above, and SIGNOFF_HEADER set to the first eleven lines of the deck that signoff wrote for sample N of the code-16 tune_fine in a CI run of commit 6185327 on the same machine (mismatch model sections, `.option seed=N`). Frequencies are in GHz.

| Sample | Probes, code at GHz | Code | VTUNE 1.1 V | VTUNE 0.1 V | Span | Largest gain | Linearity | Gain ratio | Largest step over average | Probe less recount | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 15 at 24.0367, 23 at 23.7884, 19 at 23.9159, 17 at 23.9768, 16 at 24.0066 | 17 | 23.9768 | 24.3241 | 347.3 MHz | 406.1 MHz/V | 1.98 % | 1.39 | 1.17 | +0.034 MHz | 581 s |
| 2 | 15 at 24.0528, 23 at 23.8082, 19 at 23.9347, 17 at 23.9952, 18 at 23.9652 | 18 | 23.9651 | 24.3126 | 347.4 MHz | 409.2 MHz/V | 1.74 % | 1.36 | 1.18 | +0.034 MHz | 574 s |
| 3 | 15 at 24.0176, 23 at 23.7620, 19 at 23.8939, 17 at 23.9554, 16 at 23.9861 | 16 | 23.9861 | 24.3355 | 349.4 MHz | 402.7 MHz/V | 1.82 % | 1.35 | 1.15 | +0.032 MHz | 550 s |
| 4 | 15 at 24.0037, 23 at 23.7343, 19 at 23.8726, 17 at 23.9389, 16 at 23.9712 | 16 | 23.9711 | 24.3191 | 348.0 MHz | 411.0 MHz/V | 2.08 % | 1.40 | 1.18 | +0.043 MHz | 554 s |
| 5 | 15 at 24.0752, 23 at 23.8400, 19 at 23.9604, 17 at 24.0181, 18 at 23.9889 | 18 | 23.9889 | 24.3373 | 348.4 MHz | 406.2 MHz/V | 1.78 % | 1.36 | 1.17 | +0.038 MHz | 541 s |
| 6 | 15 at 24.0292, 23 at 23.7683, 19 at 23.9044, 17 at 23.9675, 16 at 23.9977 | 17 | 23.9674 | 24.3125 | 345.1 MHz | 405.7 MHz/V | 1.81 % | 1.37 | 1.18 | +0.040 MHz | 545 s |

Mismatch moves the searched code between 16 and 18, and every sample meets the mismatch rows (linearity 3%, gain ratio 2.5) and the other fine rows. Where a sample probed code 16, its 2 ns probe reads what the CI's own run of the same sample read at code 16 and VTUNE 1.1 V (3 ns): 24.0066 and 24.0066 GHz in sample 1, 23.9861 and 23.9861 in sample 3, 23.9712 and 23.9711 in sample 4, 23.9977 and 23.9977 in sample 6. The same seed therefore draws the same mismatch in a separate ngspice process.

## Probe length

probe_length at tt, each code's 2 ns probe (frequency over 1 to 2 ns, only the LO saved) against a 3 ns point (over 1 to 3 ns) in the same ngspice run:

| Code | Probe | Point | Probe less point |
|---|---|---|---|
| 0 | 24.4828 GHz | 24.4828 GHz | -0.051 MHz |
| 8 | 24.2587 GHz | 24.2587 GHz | +0.030 MHz |
| 16 | 24.0236 GHz | 24.0236 GHz | +0.019 MHz |
| 24 | 23.7746 GHz | 23.7747 GHz | -0.047 MHz |
| 31 | 23.5440 GHz | 23.5440 GHz | -0.004 MHz |

The largest difference is 0.051 MHz, well inside the 2 MHz that the search can take. The run took 273 CPU-s.
