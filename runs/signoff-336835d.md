Generated from the output of `.ci/run` in a fresh clone of commit 336835d on 2026-12-23, beside the shared lock, with an empty HOME, on this project's 8-core machine: the table is signoff run signoff/sahwo.toml's spec/table.md, copied unchanged, and the verdicts below are the lines that each signoff run printed. sahwo_core is its extracted netlist (capacitance only, parallel fingers merged); the other blocks are schematics, which is why signoff writes "met on the schematic".

Wall time of the whole of .ci/run: 58:27.65 (h:mm:ss or m:ss); CPU: 23,270 s user (388 CPU-minutes).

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
| Fine range span over VTUNE 0.1 to 1.1 V | at least 300 | 346.18 | MHz | fast | 346.18 | 369.09 | met on the schematic |
| Fine range, largest step gain magnitude, 0.1 to 1.1 V | at most 450 | 469.51 | MHz/V | slow | 375.54 | 469.51 | missed on the schematic |
| Fine range, largest deviation from the least-squares line, nine points 0.2 to 1.0 V, in % of span | at most 3 | 2.4825 | % | slow | 0.87218 | 2.4825 | met on the schematic |
| Fine range, largest over smallest tuning gain, 0.2 to 1.0 V | at most 2.5 | 1.4867 |  | slow | 1.1602 | 1.4867 | met on the schematic |
| Fine range, gain ratio stretch goal | at most 1.8 | 1.4867 |  | slow | 1.1602 | 1.4867 | met on the schematic (stretch) |
| Fine range, smallest step gain along the overall slope, 0.1 to 1.1 V in 0.1 V steps | at least 1 | 241.35 | MHz/V | slow | 241.35 | 266.11 | met on the schematic |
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
| Fine range linearity over fixed-seed mismatch samples | at most 3 | 2.0847 | % | tt sample 4 | 1.7437 | 2.0847 | met on the schematic |
| Fine range gain ratio over fixed-seed mismatch samples | at most 2.5 | 1.4009 |  | tt sample 4 | 1.35 | 1.4009 | met on the schematic |
| Leeson estimate at 1 MHz offset from .noise device noise and the line's Q (an estimate, not a periodic noise analysis) | at most -92 | -93.188 | dBc/Hz | fast | -94.598 | -93.188 | met on the schematic (stretch) |
| Verilog-A model against transistors, VTUNE 0.2, 0.6 and 1.0 V, both ranges, same corner | at most 0.5 | 0.12579 | % | slow | 0.092428 | 0.12579 | met on the schematic |
| Fine range top after the band-calibration search | at least 24.25 | 24.339 | GHz | fast | 24.339 | 24.353 | met on the schematic |
| Fine range bottom after the band-calibration search | at most 24 | 23.994 | GHz | tt | 23.984 | 23.994 | met on the schematic |
| Self-checking bench of the band-calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the logic bench | at least 16 | 50 |  | tt | 50 | 50 | met |
| Outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | 0.4394 | ns | tt | 0.4394 | 0.4394 | met |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.3534 | ns | tt | 0.3534 | 0.3534 | met |
| Worst setup slack, fast corner, 5% derate | at least 0 | 1.5856 | ns | tt | 1.5856 | 1.5856 | met |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.0891 | ns | tt | 0.0891 | 0.0891 | met |
| Routing DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| VSS-offset varactor groups, peak gate-to-channel voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.5305 | V | tt | 1.4796 | 1.5305 | met on the schematic |
| Varactor groups on the highest offset, peak gate-to-channel voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.1823 | V | tt | 1.1439 | 1.1823 | met on the schematic |
| Cross-coupled pairs, peak drain-source voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.4074 | V | tt | 1.3613 | 1.4074 | met on the schematic |
| Cross-coupled pairs, peak gate-drain voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.2922 | V | tt | 1.2281 | 1.2922 | met on the schematic |
| VSS-offset varactor groups, peak gate-to-channel voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.5486 | V | tt | 1.5032 | 1.5486 | met on the schematic |
| Varactor groups on the highest offset, peak gate-to-channel voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 0.95664 | V | tt | 0.91542 | 0.95664 | met on the schematic |
| Cross-coupled pairs, peak drain-source voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.345 | V | fast | 1.2674 | 1.345 | met on the schematic |
| Cross-coupled pairs, peak gate-drain voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.1865 | V | fast | 1.0459 | 1.1865 | met on the schematic |

```
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         44 of 45 items passed, 2648 s
PASS  faults       3 of 3 items passed, 726 s
SIGNOFF OPEN sahwo (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 7 s
OPEN  spec         2 of 3 items passed, 106 s
PASS  faults       1 of 1 items passed, 4 s
SIGNOFF OPEN sahwo_core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
```
