# Verilog-A model

The model (model/sahwo_vco.va) stands for the whole oscillator as one parallel tank between P and N. It holds the tank inductance, a capacitance C = C_0 + C_fine(VTUNE) + C_coarse(V_coarse), the tank's loss and a tanh negative conductance that sets the amplitude. V_coarse is an internal node, the coarse bus after its filter. In the wide range it follows VTUNE through a 100 ps time constant (the transmission gate), and in the fine range it follows the band tap through the filter's measured time constant, so a band change settles as slowly on the model as on the transistors. The frequency is

f = 1 / (2 pi sqrt(L (C_0 + C_fine(VTUNE) + C_coarse(V_coarse))))

with C_fine interpolated linearly between four points and C_coarse between five, both held flat beyond their ends. The five BAND bits are decoded inside the model through a table of the 32 tap voltages, so a bench drives the model with the same control pins as the macro. It uses `ddt` only and compiles with OpenVAF. The benches compile it at run time into their own build folder and load it with `pre_osdi` and an absolute path.

## Ports

| Port | Direction | Notes |
|---|---|---|
| p, n | inout | differential tank, the open end of the line |
| vtune | in | VTUNE, 0.1 to 1.1 V, draws no current |
| rng | in | above `v_threshold`: wide range |
| band4 to band0 | in | BAND[4:0], each above `v_threshold` counts as 1 |

The tank has no DC path to ground, so a bench must give p and n one (the benches use 100 kohm to ground on each side).

## Parameters

Every parameter goes on the `.model` line. `model_card` in bench/model_fit.py writes that line from a curve file.

| Parameter | Unit | Meaning |
|---|---|---|
| inductance | H | differential tank inductance, 8 L_line / pi^2 of the line's 182.8 pH |
| c0 | F | C_0, the wide range's capacitance at VTUNE 0.1 V |
| fine_v0 to fine_v3, fine_c0 to fine_c3 | V, F | C_fine against VTUNE |
| coarse_v0 to coarse_v4, coarse_c0 to coarse_c4 | V, F | C_coarse against the coarse bus |
| tap0 to tap31 | V | band tap of each code |
| bus_tau | s | coarse-bus filter, fine range |
| wide_tau | s | coarse bus in the wide range (default 100 ps) |
| r_tank | ohm | parallel loss, Q of 15 at 24 GHz |
| g_neg, v_sat | S, V | negative conductance g_neg v_sat tanh(V/v_sat), twice the loss |
| v_threshold | V | logic threshold of rng and BAND (default 0.6 V) |

## Fit

The model bench (`model` in signoff/sahwo.toml, bench/model.py) fits the curves at its own corner in the same run, from the extracted core and the other blocks' schematics:

- an operating point of the macro gives the 32 band taps;
- the ladder and tune blocks alone, with BAND stepped from 31 to 0 in the fine range, give the filter's time constant from a single-pole fit of the coarse bus;
- nine transistor frequency points give the curves: the wide range at 0.1 and 1.1 V, midway between 0.2 V and tap 0, and at the taps of codes 8 and 24, and the fine range at code 8 at VTUNE 0.1, 0.4, 0.8 and 1.1 V.

Each point is 1.5 ns long, starts from the operating point with the fundamental kick of bench/harness.sp, and is measured over 0.75 to 1.5 ns from interpolated zero crossings. The capacitance of each point is 1 / ((2 pi f)^2 L). The wide points give C_0 + C_fine + C_coarse at V_coarse = VTUNE, and the fine points give C_0 + C_fine + C_coarse(tap 8), so C_coarse at each wide point is the wide capacitance less the fine curve interpolated there. Because the tap of code 8 is a wide point, the fine curve needs no interpolation of the coarse one. C_coarse is set to zero at 0.1 V. The fit fails if either curve does not rise with its voltage.

The fit's knots lie between the compared points (next section), so that model_agreement measures the model between its knots. Every compared coarse-bus voltage (VTUNE 0.2, 0.6 and 1.0 V and the taps of codes 0, 16 and 31) must lie between two knots and at least 10 mV from both, and so must the compared VTUNE against the fine knots. When a ladder knot falls within 10 mV of a compared voltage, the next code outward that clears it is used instead, and the fine points move with the lower one. The fit fails if no code clears. The curve file keeps the fine points' code as `fit_code` (doc/notes/model-fit-between-compared-points.md).

`make model-curves` (bench/model_curves.py) runs the same fit at all five corners and writes model/curves/CORNER.json. A corner whose fit fails keeps its old file and the script exits non-zero. The band settling time in those files (`bus_settle_s`) is the time the model's frequency takes to come within 1 MHz of its end at VTUNE 1.1 V after the bus steps from 1.1 V to the farthest tap.

## Agreement with the transistors

The bench then simulates the model and the transistors at VTUNE 0.2, 0.6 and 1.0 V in the wide range and in the fine range at band codes 0, 16 and 31, and prints err_pct, the largest |f_model / f_transistor - 1|. The model points use a 0.05 ps step (doc/notes/model-integration-step.md). The same twelve model points are run a second time with the committed curves of the corner, model/curves/CORNER.json, and their largest error against the same transistor points is curves_err_pct. A missing or garbled curve file fails the bench before any point is run.

The bench also reads SETTLE_CYCLES from rtl/sahwo_bandcal.sv and prints settle_margin_us, the settle wait of the band search with CLK_REF 50 ppm fast less its own bus_settle_s. A missing or garbled parameter fails the bench.

| Row | Figure | Limit |
|---|---|---|
| model_agreement | model.err_pct | at most 0.5 % |
| model_curves_current | model.curves_err_pct | at most 0.5 % |
| bandcal_settle_margin | model.settle_margin_us | at least 0 us |

Results of `signoff sim signoff/sahwo.toml model --corner CORNER --samples 0`, extracted core, on the working tree on top of commit ce34b7f, which differed from it in documents only, with the curves that `python3 bench/model_curves.py --out model/curves` (the script of `make model-curves`) fitted on commit ebb58fc, which has the same bench and model:

| Figure | tt | slow | fast | slow_high | fast_low |
|---|---|---|---|---|---|
| err_pct | 0.104 | 0.109 | 0.099 | 0.114 | 0.137 |
| worst point | code 16, 0.2 V | code 0, 1.0 V | code 16, 0.2 V | wide, 1.0 V | code 31, 1.0 V |
| curves_err_pct | 0.104 | 0.109 | 0.099 | 0.114 | 0.137 |
| band taps, codes 0 and 31 | 0.340, 0.766 V | 0.345, 0.774 V | 0.330, 0.748 V | 0.301, 0.698 V | 0.370, 0.814 V |
| ladder knots (codes) | 8, 24 | 8, 24 | 8, 24 | 8, 25 | 8, 24 |
| coarse-bus time constant | 35.9 us | 57.4 us | 21.3 us | 28.2 us | 43.0 us |
| band settling within 1 MHz | 262.0 us | 421.1 us | 156.0 us | 202.5 us | 321.3 us |
| settle_margin_us (wait 449.98 us) | 188.0 | 28.9 | 294.0 | 247.5 | 128.7 |
| ngspice CPU of the bench | 432 s | 424 s | 348 s | 432 s | 322 s |

curves_err_pct equals err_pct because the committed curves were fitted from the same circuit at the same corner and the runs are deterministic. Any change to the core, ladder or tune blocks moves the transistor points and leaves the committed curves behind, which this row catches.

Before the knots were moved, the fit took the wide points on the taps of codes 0, 16 and 31 and the fine points at code 16, so the fine-range comparison read the fit's own knots in the coarse bus. That fit gave 0.100, 0.122 and 0.094 % at tt, slow and fast in runs/signoff-ba723ac.md. A 2 ns run of the earlier bench with a CPU figure added (scratch copy of commit 5ada5c1, `signoff sim signoff/sahwo.toml model --corner tt --samples 0`) took 509 ngspice CPU-s at tt, against 432 s now. The 1.5 ns points, the nine fit points and saving only the LO vectors make the difference. The machine was shared with other runs, so these figures move by about 10 % between repeats: two runs of the same fit at tt took 159 and 173 CPU-s.

## Long runs on the model

`make chirps` sweeps VTUNE from 0.1 to 1.1 V in 200 ns in both ranges at each corner, with the fine range at the code that the band search picks on the model's curves, and writes runs/chirps.md and doc/sahwo_chirp.png. `make band-codes` runs the fine range of every band code at VTUNE 0.1 and 1.1 V at each corner and writes runs/band-codes.md. Both read model/curves, so `make model-curves` must have run first.

![Chirps on the model](sahwo_chirp.png)

Note that the curves of the model hold four and five points, so the chirps' linearity is that of the piecewise-linear curve through those points and not the transistors' own. Both records were made with the earlier curves, fitted on the working tree on top of commit f0a246d before the knots moved between the compared points, and have not been run again since. In runs/chirps.md it is 2.21, 2.35 and 1.22 % in the wide range and 1.95, 2.22 and 1.53 % in the fine range at tt, slow and fast. The linearity rows stay on the transistor tune benches. The band search on the model's simulated points picks codes 17, 24 and 7 at tt, slow and fast (runs/band-codes.md), against 17, 24 and 8 in the transistor search of tune_fine (runs/fine-groups.md). Code 7 at fast reads 23.993 GHz, 1 MHz under the threshold, and the chirps, which take each code's frequency from the curves' own equation, pick code 8 there.

With the first fine group sizes (7 / 2 / 9 fingers, curves fitted at commit a181c99), the model's frequency of every band code at VTUNE 1.1 V lay within 0.114 % of the transistor record runs/bands.md of the same circuit (96 codes and corners, 0.044 % on average, worst at slow code 6), although the fit used only the taps of codes 0, 16 and 31. runs/bands.md has not been run again for the present sizes.

## Planted fault

tests/faults/model_coarse_from_vtune.patch drives the coarse bus from VTUNE in the fine range as well, so the band code no longer reaches the model. The `model_coarse_from_vtune` fault expects model_agreement to fail. With the patch applied to a copy of commit ce34b7f, `signoff sim signoff/sahwo.toml model --corner CORNER --samples 0` printed err_pct = 5.71, 5.87 and 5.75 % at tt, slow and fast, and model_curves_current failed with the same figures. At every corner the worst point is the fine range at code 0 and VTUNE 1.0 V (23.116 GHz against 24.516 GHz at tt), because the patched bus sits at 1.0 V instead of on tap 0. The patch was not run at slow_high and fast_low.

The row and the fault each run the whole bench at all five corners, about 33 CPU-minutes each in a full sign-off run.
