# Model agreement read at the fit's own knots

## What happened
model_agreement compares the model with the transistors at VTUNE 0.2, 0.6 and 1.0 V in the wide range and at band codes 0, 16 and 31 in the fine range. The fit took its wide points on the taps of codes 0, 16 and 31 and its fine points at code 16. In the fine range every compared point therefore had its coarse bus exactly on a knot of C_coarse, and at code 16 it was the fit's own code. Only the interpolation along VTUNE was measured there. The 0.100 % at tt (runs/signoff-ba723ac.md) said little about the model between its coarse knots, which is where the band codes, the chirps and the logic testbench use it.

## Cause
The knots had been put on the compared taps so that the fine range at those codes needed no interpolation of the coarse curve. That same choice made the comparison read back the fit.

## Fix
The fit now uses knots that lie between the compared points:

- wide points at 0.1 V, midway between 0.2 V and tap 0, on the taps of codes 8 and 24, and at 1.1 V;
- fine points at code 8 and VTUNE 0.1, 0.4, 0.8 and 1.1 V.

The tap of code 8 stays a wide point, so the fine curve needs no interpolation of the coarse one. `check_knots` in bench/model_fit.py fails the fit when a compared voltage is not strictly between two knots or lies within 10 mV of one, and tests/test_model_fit.py holds the two sets apart. C_fine now has four points, and the Verilog-A model writes each table as its first value plus the rise of every segment times the share of it that the input has passed.

The first `python3 bench/model_curves.py --out model/curves` on commit c7c1c6b failed at slow_high, because tap 24 sat at 0.609 V, 9 mV from VTUNE 0.6 V. Each ladder knot now takes the code nearest to 8 or 24 whose tap clears every compared voltage by 10 mV (code 25 at slow_high), and the fine points follow the lower one. The curve files record it as `fit_code`.

## Choice of the knots
We ran 56 transistor points of 3 ns at tt and fitted candidate sets from them with the model's equation. The worst errors at the twelve compared points, over 1 to 2 ns:

| Wide points | Fine points (code 8) | Points | Worst error |
|---|---|---|---|
| 0.1, 0.27, tap 8, tap 24, 1.1 V | 0.1, 0.4, 0.8, 1.1 V | 9 | 0.105 % |
| 0.1, 0.27, tap 8, tap 24, 1.1 V | 0.1, 0.3, 0.5, 0.8, 1.1 V | 10 | 0.109 % |
| 0.1, 0.27, tap 8, tap 24, 0.88, 1.1 V | the same six voltages | 12 | 0.077 % |
| 0.1, tap 8, tap 24, 0.88, 1.1 V | 0.1, 0.4, 0.8, 1.1 V | 9 | 0.171 % |
| 0.1, tap 8, tap 24, 1.1 V | 0.1, 0.4, 0.8, 1.1 V | 8 | 0.171 % |

The first set is as close as the old ten-point fit and needs one point fewer. The knot between 0.2 V and tap 0 matters most, because the wide curve bends most below tap 0.

## Shorter points
The points were cut from 2 ns (1 ns settling, 1 ns window) to 1.5 ns (0.75 ns settling, 0.75 ns window). At the bench's own 21 points, run for 3 ns, the two windows agree within these bounds:

| Corner | 0.75 to 1.5 ns against 1 to 2 ns | 1 to 2 ns against 1 to 3 ns | Worst error, fit and comparison at 0.75 to 1.5 ns | the same at 1 to 2 ns |
|---|---|---|---|---|
| tt | -0.55 to +0.81 MHz | -0.15 to +0.23 MHz | 0.106 % | 0.105 % |
| slow | -1.80 to +0.88 MHz | -0.24 to +0.19 MHz | 0.097 % | 0.096 % |
| fast | -0.34 to +0.63 MHz | 0.00 to +0.24 MHz | 0.087 % | 0.087 % |

The worst errors here come from the model's equation and leave out the model run's own 0.012 % (doc/notes/model-integration-step.md). A fit from the short points, compared with the 1 to 3 ns frequencies, gives the same worst error within 0.002 % at each corner.

## CPU
At tt the earlier bench (22 points of 2 ns) took 509 ngspice CPU-s, and the new one (21 points of 1.5 ns) takes 432 s. The fit alone (`model_fit`, nine points) took 144 to 178 CPU-s a corner in `python3 bench/model_curves.py --out model/curves`. The machine was shared with other runs, and two runs of the same fit at tt took 159 and 173 CPU-s.

## Runs
- The 56-point and 21-point runs at 3 ns came from a scratch script under build/ that wrote the transistor decks of bench/model.py with the header, cells and taps of a model bench run at the same corner. The script was not kept.
- The 509 CPU-s came from `signoff sim signoff/sahwo.toml model --corner tt --samples 0` on a scratch copy of commit 5ada5c1 with only a CPU figure added.
- The new bench's figures are those of doc/model.md.
