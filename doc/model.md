# Verilog-A model

The model (model/sahwo_vco.va) stands for the whole oscillator as one parallel tank between P and N. It holds the tank inductance, a capacitance C = C_0 + C_fine(VTUNE) + C_coarse(V_coarse), the tank's loss and a tanh negative conductance that sets the amplitude. V_coarse is an internal node, the coarse bus after its filter. In the wide range it follows VTUNE through a 100 ps time constant (the transmission gate), and in the fine range it follows the band tap through the filter's measured time constant, so a band change settles as slowly on the model as on the transistors. The frequency is

f = 1 / (2 pi sqrt(L (C_0 + C_fine(VTUNE) + C_coarse(V_coarse))))

with both curves interpolated linearly between five points and held flat beyond their ends. The five BAND bits are decoded inside the model through a table of the 32 tap voltages, so a bench drives the model with the same control pins as the macro. It uses `ddt` only and compiles with OpenVAF. The benches compile it at run time into their own build folder and load it with `pre_osdi` and an absolute path.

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
| fine_v0 to fine_v4, fine_c0 to fine_c4 | V, F | C_fine against VTUNE |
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
- ten transistor frequency points give the curves: the wide range at 0.1 and 1.1 V and at the taps of codes 0, 16 and 31, and the fine range at code 16 at 0.1, 0.3, 0.5, 0.8 and 1.1 V.

Each point is 2 ns long, starts from the operating point with the fundamental kick of bench/harness.sp, and is measured over 1 to 2 ns from interpolated zero crossings. The capacitance of each point is 1 / ((2 pi f)^2 L). The wide points give C_0 + C_fine + C_coarse at V_coarse = VTUNE, and the fine points give C_0 + C_fine + C_coarse(tap 16), so C_coarse at each wide point is the wide capacitance less the fine curve interpolated there. Because the wide points sit on the taps of codes 0, 16 and 31, the fine range at those codes needs no interpolation of the coarse curve. C_coarse is set to zero at 0.1 V. The fit fails if either curve does not rise with its voltage.

`make model-curves` runs the same fit at tt, slow and fast and writes model/curves/CORNER.json. The band settling time in those files (`bus_settle_s`) is the time the model's frequency takes to come within 1 MHz of its end at VTUNE 1.1 V after the bus steps from 1.1 V to the farthest tap.

## Agreement with the transistors

The bench then simulates the model and the transistors at VTUNE 0.2, 0.6 and 1.0 V in the wide range and in the fine range at band codes 0, 16 and 31, none of which the fit used, and prints err_pct, the largest |f_model / f_transistor - 1|. The model points use a 0.05 ps step (doc/notes/model-integration-step.md).

Results of `signoff sim signoff/sahwo.toml model --corner CORNER`, extracted core, on the working tree on top of commits 6185327 and a181c99, which differ in records and documents only. The tt run was repeated with the final scripts and gave the same figures:

| Figure | tt | slow | fast |
|---|---|---|---|
| err_pct (specification: at most 0.5 %) | 0.106 | 0.126 | 0.092 |
| worst point | wide, 0.2 V | wide, 0.2 V | wide, 0.2 V |
| band taps, codes 0 and 31 | 0.340, 0.766 V | 0.345, 0.774 V | 0.330, 0.748 V |
| coarse-bus time constant | 35.9 us | 57.4 us | 21.3 us |
| band settling within 1 MHz | 265 us | 428 us | 157 us |
| CPU of the bench | 502 and 579 s | 541 s | 473 s |

The largest errors sit in the wide range between fit points, where the curve bends between 0.1 V and the tap of code 0. The model is low at every one of the 36 points, by 0.001 to 0.126 %.

In the sign-off run runs/signoff-ba723ac.md, with the fine groups resized to 7 / 1 / 12 fingers and the curves fitted again, err_pct is 0.100, 0.122 and 0.094% at tt, slow and fast. That run prints err_pct only, so the worst points and signs above are those of the earlier runs.

## Long runs on the model

`make chirps` sweeps VTUNE from 0.1 to 1.1 V in 200 ns in both ranges at each corner, with the fine range at the code that the band search picks on the model's curves, and writes runs/chirps.md and doc/sahwo_chirp.png. `make band-codes` runs the fine range of every band code at VTUNE 0.1 and 1.1 V at each corner and writes runs/band-codes.md. Both read model/curves, so `make model-curves` must have run first.

![Chirps on the model](sahwo_chirp.png)

Note that each curve of the model holds five points, so the chirps' linearity is that of the piecewise-linear curve through those points and not the transistors' own. In runs/chirps.md it is 2.21, 2.35 and 1.22 % in the wide range and 1.95, 2.22 and 1.53 % in the fine range at tt, slow and fast. The linearity rows stay on the transistor tune benches. The band search on the model's simulated points picks codes 17, 24 and 7 at tt, slow and fast (runs/band-codes.md), against 17, 24 and 8 in the transistor search of tune_fine (runs/fine-groups.md). Code 7 at fast reads 23.993 GHz, 1 MHz under the threshold, and the chirps, which take each code's frequency from the curves' own equation, pick code 8 there.

With the first fine group sizes (7 / 2 / 9 fingers, curves fitted at commit a181c99), the model's frequency of every band code at VTUNE 1.1 V lay within 0.114 % of the transistor record runs/bands.md of the same circuit (96 codes and corners, 0.044 % on average, worst at slow code 6), although the fit used only the taps of codes 0, 16 and 31. runs/bands.md has not been run again for the present sizes.

## Planted fault

tests/faults/model_coarse_from_vtune.patch drives the coarse bus from VTUNE in the fine range as well, so the band code no longer reaches the model. The `model_coarse_from_vtune` fault expects model_agreement to fail. With the patch applied to a scratch copy of the working tree, `signoff sim signoff/sahwo.toml model --corner tt` printed err_pct = 5.74 % (592 CPU-s). At slow and fast only the patched model was rerun, against the transistor points of the runs in the table above, and gave 5.90 and 5.76 %. At tt the worst point is the fine range at code 0 and VTUNE 1.0 V (23.112 GHz against 24.519 GHz), because the patched bus sits at 1.0 V instead of on tap 0.

The row and the fault each run the whole bench at the three corners, about 25 CPU-minutes each in a full sign-off run.
