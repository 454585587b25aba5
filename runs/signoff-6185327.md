Generated from the output of `.ci/run` in a fresh clone of commit 6185327 on 2026-12-23, beside the shared lock, with an empty HOME, on this project's 8-core machine, while three other jobs began work on the same machine: the table is signoff run signoff/sahwo.toml's spec/table.md, copied unchanged, and the verdicts below are the lines that each signoff run printed. sahwo_core is its extracted netlist (capacitance only, parallel fingers merged); the other blocks are schematics, which is why signoff writes "met on the schematic".

Wall time of the whole of .ci/run: 2023 s (34 min); CPU: 12,889 s user (215 CPU-minutes). The spec check of signoff/sahwo.toml took 1870 s, its fault 33 s, and signoff/sahwo_core.toml about 115 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole macro oscillates into the load, wide range, VTUNE 0.6 V (typical) | at least 23.75, at most 24.35 | 24.114 | GHz | tt | 24.114 | 24.114 | met on the schematic |
| Whole macro oscillates into the load, wide range, VTUNE 0.6 V (every corner) | at least 22.5, at most 25.5 | 24.364 | GHz | slow | 23.799 | 24.364 | met on the schematic |
| Wide range, lowest frequency over VTUNE 0.1 to 1.1 V | at most 23.75 | 23.124 | GHz | slow | 22.643 | 23.124 | met on the schematic |
| Wide range, highest frequency over VTUNE 0.1 to 1.1 V | at least 24.35 | 24.97 | GHz | fast | 24.97 | 25.535 | met on the schematic |
| Wide range span over VTUNE 0.1 to 1.1 V | at least 1.6 | 2.3277 | GHz | fast | 2.3277 | 2.4111 | met on the schematic |
| Wide range, largest deviation from the least-squares line, nine points 0.2 to 1.0 V, in % of span | at most 3 | 2.1844 | % | slow | 1.8654 | 2.1844 | met on the schematic |
| Wide range, largest over smallest tuning gain, 0.2 to 1.0 V | at most 2.5 | 1.4528 |  | slow | 1.2624 | 1.4528 | met on the schematic |
| Wide range, gain ratio stretch goal | at most 1.8 | 1.4528 |  | slow | 1.2624 | 1.4528 | met on the schematic (stretch) |
| Wide range, smallest step gain along the overall slope, 0.1 to 1.1 V in 0.1 V steps | at least 1 | 1642.6 | MHz/V | slow | 1642.6 | 1882.7 | met on the schematic |
| Fine range span over VTUNE 0.1 to 1.1 V | at least 300 | 339.16 | MHz | fast | 339.16 | 368.25 | met on the schematic |
| Fine range, largest step gain magnitude, 0.1 to 1.1 V | at most 450 | 443.24 | MHz/V | slow | 400.42 | 443.24 | met on the schematic |
| Fine range, largest deviation from the least-squares line, nine points 0.2 to 1.0 V, in % of span | at most 3 | 2.5506 | % | slow | 1.2647 | 2.5506 | met on the schematic |
| Fine range, largest over smallest tuning gain, 0.2 to 1.0 V | at most 2.5 | 1.451 |  | slow | 1.3192 | 1.451 | met on the schematic |
| Fine range, gain ratio stretch goal | at most 1.8 | 1.451 |  | slow | 1.3192 | 1.451 | met on the schematic (stretch) |
| Fine range, smallest step gain along the overall slope, 0.1 to 1.1 V in 0.1 V steps | at least 1 | 249.58 | MHz/V | slow | 249.58 | 277.3 | met on the schematic |
| EN edge to 90% of final differential amplitude at the load, worst of three EN edges | at most 20 | 8.6475 | ns | slow temp=85 vdd=1.08 | 2.6931 | 8.6475 | met on the schematic |
| EN rising edges, of three, after which the oscillator reached 90% amplitude | at least 3 | 3 |  | tt temp=-40 vdd=1.08 | 3 | 3 | met on the schematic |
| Lowest frequency after any EN edge (fundamental quarter-wave mode) | at least 20 | 23.302 | GHz | fast temp=85 vdd=1.08 | 23.302 | 24.008 | met on the schematic |
| Highest frequency after any EN edge (fundamental quarter-wave mode) | at most 30 | 24.015 | GHz | slow temp=-40 vdd=1.08 | 23.305 | 24.015 | met on the schematic |
| Frequency reached from a third-mode initial state (fundamental mode wins) | at least 20 | 23.83 | GHz | fast | 23.83 | 24.389 | met on the schematic |
| Frequency reached from a third-mode initial state (fundamental mode wins) | at most 30 | 24.389 | GHz | slow | 23.83 | 24.389 | met on the schematic |
| Differential peak-to-peak swing at the load, worst of the steady points | at least 400 | 688.07 | mV | slow temp=85 | 688.07 | 1223.9 | met on the schematic |
| Power from VDD and IREF, bias and buffer included, 1.2 V, 27 C, typical transistors | at most 24 | 12.954 | mW | tt | 12.954 | 12.954 | met on the schematic |
| Start-up time over fixed-seed mismatch samples | at most 20 | 3.4134 | ns | tt sample 5 | 2.9118 | 3.4134 | met on the schematic |
| Wide range linearity over fixed-seed mismatch samples | at most 3 | 2.1584 | % | tt sample 4 | 1.816 | 2.1584 | met on the schematic |
| Wide range gain ratio over fixed-seed mismatch samples | at most 2.5 | 1.3792 |  | tt sample 4 | 1.3299 | 1.3792 | met on the schematic |
| Fine range linearity over fixed-seed mismatch samples | at most 3 | 2.0847 | % | tt sample 4 | 1.7591 | 2.0847 | met on the schematic |
| Fine range gain ratio over fixed-seed mismatch samples | at most 2.5 | 1.4009 |  | tt sample 4 | 1.3363 | 1.4009 | met on the schematic |
| Leeson estimate at 1 MHz offset from .noise device noise and the line's Q (an estimate, not a periodic noise analysis) | at most -92 | -93.188 | dBc/Hz | fast | -94.598 | -93.188 | met on the schematic (stretch) |
| Verilog-A model against transistors, VTUNE 0.2, 0.6 and 1.0 V, both ranges, same corner | at most 0.5 |  | % |  |  |  | not measured |
| Fine range top after the band-calibration search | at least 24.25 |  | GHz |  |  |  | not measured |
| Fine range bottom after the band-calibration search | at most 24 |  | GHz |  |  |  | not measured |
| Self-checking bench of the band-calibration logic around the model | at most 0 |  |  |  |  |  | not measured |
| Checks made by the logic bench | at least 16 |  |  |  |  |  | not measured |
| Outputs still unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing DRC and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| VSS-offset varactor groups, peak gate-to-channel voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.5305 | V | tt | 1.4796 | 1.5305 | met on the schematic |
| Varactor groups on the highest offset, peak gate-to-channel voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.1823 | V | tt | 1.1439 | 1.1823 | met on the schematic |
| Cross-coupled pairs, peak drain-source voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.4074 | V | tt | 1.3613 | 1.4074 | met on the schematic |
| Cross-coupled pairs, peak gate-drain voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.2922 | V | tt | 1.2281 | 1.2922 | met on the schematic |
| VSS-offset varactor groups, peak gate-to-channel voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.5489 | V | tt | 1.508 | 1.5489 | met on the schematic |
| Varactor groups on the highest offset, peak gate-to-channel voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 0.9575 | V | tt | 0.92739 | 0.9575 | met on the schematic |
| Cross-coupled pairs, peak drain-source voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.3352 | V | fast | 1.2741 | 1.3352 | met on the schematic |
| Cross-coupled pairs, peak gate-drain voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.1728 | V | tt | 1.0733 | 1.1728 | met on the schematic |

```
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         34 of 45 items passed, 1870 s
PASS  faults       1 of 1 items passed, 33 s
SIGNOFF OPEN sahwo (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 8 s
OPEN  spec         2 of 3 items passed, 102 s
PASS  faults       1 of 1 items passed, 3 s
SIGNOFF OPEN sahwo_core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
```

## Figures from the post logs of the same run

The table above gives each row's worst, least and greatest. The README also quotes these per-corner figures, copied from the post logs (build/signoff/sahwo/spec/BENCH/CORNER/post.log) of the same run:

| Corner | pn_1mhz_dbc | pn_device_dbc | pn_bias_dbc | pn_ladder_dbc | pn_coarse_dbc | tune_fine gain_max_mhz_v |
|---|---|---|---|---|---|---|
| tt | -94.2602 | -111.337 | -97.4156 | -97.4327 | -112.455 | 400.418 |
| slow | -94.5976 | -111.926 | -97.6511 | -97.8602 | -112.934 | 443.24 |
| fast | -93.1884 | -110.574 | -96.4964 | -96.2152 | -110.947 | 402.621 |
