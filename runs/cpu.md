# CPU time of one frequency point and one start-up run

Measured on this project's 8-core machine, one ngspice process with `set num_threads=1`, schematic netlists with the kit's models, on 2026-12-22.

| Run | Simulated | Time points | CPU | Architecture budget |
|---|---|---|---|---|
| One frequency point (steady deck at slow, reltol 1e-4, 0.5 ps maximum step) | 3 ns | about 7,200 | 37 s | 15 s |
| One start-up run (startup deck at tt, 1.08 V, reltol 1e-3, 2 ps maximum step) | 91 ns | about 76,000 (from a 6 ns slice) | 354 s (two runs, 709 s) | 450 s |

The frequency point is more than twice its budget. Its steps are set by the truncation error at reltol 1e-4, not by the 0.5 ps limit, and about 370 device instances are evaluated at each step, of which the band tree, the ladder and the control inverters do nothing during a point. What was cut first, as planned:
- benches save only the nodes that a figure needs;
- the start-up and mode benches use reltol 1e-3, which halved their steps (a 6 ns start-up slice took 8,741 points and 39 s at 1e-4, and 5,031 points and 18 s at 1e-3);
- the start-up noise source samples every 10 ps, because each sample is a breakpoint.

No bench was shortened below the length its rows need. With 11 points a tuning run, a full sign-off run took 207 CPU-minutes at commit c94b601 and the whole of .ci/run 199 CPU-minutes at commit 5023672, against the plan's 190. The wall time of CI is recorded in the README.

## Extracted core (2026-12-23)

The steady deck at tt, as `signoff sim` wrote it, was run by hand with each netlist of the drawn core, both at once while four other ngspice runs shared the machine (doc/notes/extracted-core-cpu.md):

| Run | Core netlist | CPU |
|---|---|---|
| One frequency point (steady deck at tt, reltol 1e-4, 0.5 ps maximum step) | Magic's extraction, 404 transistor instances | 84.5 s |
| Same | the same extraction with each set of parallel fingers as one instance, 78 instances | 34.2 s |

Both gave 24.1139 GHz, 1022.93 mVpp and 12.9536 mW. Every bench now uses the merged netlist. The whole sign-off run of signoff/sahwo.toml on it, on a working tree whose sources landed in commit 6185327, with `make settling`, `make varactor` and `make bands` running beside it for most of its length, took 4201 s of wall time and 16,516 CPU-s (275 CPU-minutes).
