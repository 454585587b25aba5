Generated from the output of `.ci/run` in a fresh clone of commit ba723ac on 2026-12-23, beside the shared lock, with an empty HOME, on this project's 8-core machine: the table is signoff run signoff/sahwo.toml's spec/table.md, copied unchanged, and the verdicts below are the lines that each signoff run printed. sahwo_core is its extracted netlist (capacitance only, parallel fingers merged); the other blocks are schematics, which is why signoff writes "met on the schematic".

Wall time of the whole of .ci/run: 2920 s (48:40). CPU time was not measured in this run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole macro oscillates into the load, wide range, VTUNE 0.6 V (typical) | at least 23.75, at most 24.35 | 24.108 | GHz | tt | 24.108 | 24.108 | met on the schematic |
| Whole macro oscillates into the load, wide range, VTUNE 0.6 V (every corner) | at least 22.5, at most 25.5 | 24.355 | GHz | slow | 23.797 | 24.355 | met on the schematic |
| Wide range, lowest frequency over VTUNE 0.1 to 1.1 V | at most 23.75 | 23.126 | GHz | slow | 22.631 | 23.126 | met on the schematic |
| Wide range, highest frequency over VTUNE 0.1 to 1.1 V | at least 24.35 | 24.957 | GHz | fast | 24.957 | 25.522 | met on the schematic |
| Wide range span over VTUNE 0.1 to 1.1 V | at least 1.6 | 2.3253 | GHz | fast | 2.3253 | 2.3957 | met on the schematic |
| Wide range, largest deviation from the least-squares line, nine points 0.2 to 1.0 V, in % of span | at most 3 | 2.1577 | % | slow | 1.7479 | 2.1577 | met on the schematic |
| Wide range, largest over smallest tuning gain, 0.2 to 1.0 V | at most 2.5 | 1.448 |  | slow | 1.2396 | 1.448 | met on the schematic |
| Wide range, gain ratio stretch goal | at most 1.8 | 1.448 |  | slow | 1.2396 | 1.448 | met on the schematic (stretch) |
| Wide range, smallest step gain along the overall slope, 0.1 to 1.1 V in 0.1 V steps | at least 1 | 1644 | MHz/V | slow | 1644 | 1869.8 | met on the schematic |
| Fine range span over VTUNE 0.1 to 1.1 V | at least 300 | 344.15 | MHz | tt | 344.15 | 356.22 | met on the schematic |
| Fine range, largest step gain magnitude, 0.1 to 1.1 V | at most 450 | 439.45 | MHz/V | slow | 405.38 | 439.45 | met on the schematic |
| Fine range, largest deviation from the least-squares line, nine points 0.2 to 1.0 V, in % of span | at most 3 | 2.4956 | % | slow | 1.5513 | 2.4956 | met on the schematic |
| Fine range, largest over smallest tuning gain, 0.2 to 1.0 V | at most 2.5 | 1.45 |  | slow | 1.2672 | 1.45 | met on the schematic |
| Fine range, gain ratio stretch goal | at most 1.8 | 1.45 |  | slow | 1.2672 | 1.45 | met on the schematic (stretch) |
| Fine range, smallest step gain along the overall slope, 0.1 to 1.1 V in 0.1 V steps | at least 1 | 238.69 | MHz/V | slow | 238.69 | 267.63 | met on the schematic |
| EN edge to 90% of final differential amplitude at the load, worst of three EN edges | at most 20 | 8.6265 | ns | slow temp=85 vdd=1.08 | 2.6956 | 8.6265 | met on the schematic |
| EN rising edges, of three, after which the oscillator reached 90% amplitude | at least 3 | 3 |  | tt temp=-40 vdd=1.08 | 3 | 3 | met on the schematic |
| Lowest frequency after any EN edge (fundamental quarter-wave mode) | at least 20 | 23.301 | GHz | fast temp=85 vdd=1.08 | 23.301 | 24 | met on the schematic |
| Highest frequency after any EN edge (fundamental quarter-wave mode) | at most 30 | 24.005 | GHz | slow temp=-40 vdd=1.08 | 23.304 | 24.005 | met on the schematic |
| Frequency reached from a third-mode initial state (fundamental mode wins) | at least 20 | 23.828 | GHz | fast | 23.828 | 24.379 | met on the schematic |
| Frequency reached from a third-mode initial state (fundamental mode wins) | at most 30 | 24.379 | GHz | slow | 23.828 | 24.379 | met on the schematic |
| Differential peak-to-peak swing at the load, worst of the steady points | at least 400 | 688.51 | mV | slow temp=85 | 688.51 | 1223.6 | met on the schematic |
| Power from VDD and IREF, bias and buffer included, 1.2 V, 27 C, typical transistors | at most 24 | 12.954 | mW | tt | 12.954 | 12.954 | met on the schematic |
| Start-up time over fixed-seed mismatch samples | at most 20 | 3.2927 | ns | tt sample 1 | 2.8774 | 3.2927 | met on the schematic |
| Wide range linearity over fixed-seed mismatch samples | at most 3 | 2.0745 | % | tt sample 3 | 1.7671 | 2.0745 | met on the schematic |
| Wide range gain ratio over fixed-seed mismatch samples | at most 2.5 | 1.3644 |  | tt sample 2 | 1.3163 | 1.3644 | met on the schematic |
| Fine range linearity over fixed-seed mismatch samples | at most 3 | 1.9568 | % | tt sample 3 | 1.3094 | 1.9568 | met on the schematic |
| Fine range gain ratio over fixed-seed mismatch samples | at most 2.5 | 1.305 |  | tt sample 3 | 1.2523 | 1.305 | met on the schematic |
| Leeson estimate at 1 MHz offset from .noise device noise and the line's Q (an estimate, not a periodic noise analysis) | at most -92 | -93.269 | dBc/Hz | fast | -94.691 | -93.269 | met on the schematic (stretch) |
| Verilog-A model against transistors, VTUNE 0.2, 0.6 and 1.0 V, both ranges, same corner | at most 0.5 | 0.12225 | % | slow | 0.093674 | 0.12225 | met on the schematic |
| Fine range top after the band-calibration search | at least 24.25 | 24.327 | GHz | fast | 24.327 | 24.341 | met on the schematic |
| Fine range bottom after the band-calibration search | at most 24 | 23.987 | GHz | tt | 23.978 | 23.987 | met on the schematic |
| Self-checking bench of the band-calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the logic bench | at least 16 | 50 |  | tt | 50 | 50 | met |
| Outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | 0.4397 | ns | tt | 0.4397 | 0.4397 | met |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.3682 | ns | tt | 0.3682 | 0.3682 | met |
| Worst setup slack, fast corner, 5% derate | at least 0 | 1.5828 | ns | tt | 1.5828 | 1.5828 | met |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.0959 | ns | tt | 0.0959 | 0.0959 | met |
| Routing DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| VSS-offset varactor groups, peak gate-to-channel voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.5306 | V | tt | 1.4798 | 1.5306 | met on the schematic |
| Varactor groups on the highest offset, peak gate-to-channel voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.1825 | V | tt | 1.1443 | 1.1825 | met on the schematic |
| Cross-coupled pairs, peak drain-source voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.4079 | V | tt | 1.362 | 1.4079 | met on the schematic |
| Cross-coupled pairs, peak gate-drain voltage, wide range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.2915 | V | tt | 1.2269 | 1.2915 | met on the schematic |
| VSS-offset varactor groups, peak gate-to-channel voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.5486 | V | tt | 1.503 | 1.5486 | met on the schematic |
| Varactor groups on the highest offset, peak gate-to-channel voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 0.96305 | V | tt | 0.92111 | 0.96305 | met on the schematic |
| Cross-coupled pairs, peak drain-source voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.3448 | V | fast | 1.2679 | 1.3448 | met on the schematic |
| Cross-coupled pairs, peak gate-drain voltage, fine range, VTUNE 0.1 and 1.1 V | at most 1.65 | 1.1858 | V | fast | 1.0449 | 1.1858 | met on the schematic |

```
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         45 of 45 items passed, 2247 s
PASS  faults       3 of 3 items passed, 552 s
SIGNOFF PASS sahwo: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 6 s
OPEN  spec         2 of 3 items passed, 89 s
PASS  faults       1 of 1 items passed, 3 s
SIGNOFF OPEN sahwo_core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
```
